# S sat tens of mV below VSREF

## Failure

In the gain bench, the converters' shared source S sat 62 mV below VSREF at tt, 91 mV at ss_cold and 108 mV at the ss_cold_rlow crossing. The tails ran 29 mV into triode at ss_cold and 98 mV at ss_cold_rlow, where the supply current fell from 4.8 to 2.8 mA. These figures come from the gain bench with its two new prints run on the cells before the fix (schematic, `signoff sim signoff/okavi.toml gain --corner CORNER --samples 0` and the same with crossings/okavi_crossings.toml).

## Cause

The old CMFB pair fed two diodes, and the sinks copied the VSREF-side diode. The sinks must carry the folding current less the input pair's, which at tt was 121.8 - 83.8 = 38.0 uA a side. Through the sink mirror (5.22 in the circuit, 5 by width) that fixes the VSREF-side current at 7.3 uA, while the 18.3 uA CMFB tail splits evenly only with S at VSREF. So the pair had to be steered by 1.9 uA, and with its 70 uS that takes about 60 mV at S. The high gain at the output node does not help, because the diode loads map S to sink current with a fixed ratio. The error is the current mismatch over the pair's transconductance, and the mismatch moves with the corner (N = 19 uA at ss_cold, 64 uA at ff_hot). Raising the pair's transconductance or the mirror ratio moves the common-mode crossover up by the same factor, which the note "Common-mode loop margin near the limit" had already ruled out.

Measured at tt before the fix, in a plain ngspice deck (not committed) of the gain bench's fixture with the baseband held at VDD/2, operating-point values averaged over 150 to 250 ns:

| device | current (uA) | Vds - Vdsat (mV) |
|---|---|---|
| xcs (S side) | 11.06 | 178 |
| xcr (VSREF side) | 7.28 | 263 |
| xpct (CMFB tail) | 18.34 | 333 |
| xns1 (sink) | 38.0 | 92 |
| xp1 (folding source) | 121.8 | 153 |
| xm1 (input) | 83.8 | 972 |
| core tail xu1.xmt | 474 | 4 |

Every device of amplifier A was in saturation. Only the converter tails were at the edge, because S was low.

The loop bench at tt, with two extra measures added to a copy, gave the old common-mode loop 31.6 dB of gain at 100 kHz and 27.7 dB at 1 MHz, so the loop gain was not what was missing. The error sits at the pair's input and no loop gain removes it.

## Fix

The CMFB pair now has a mirror load (xnd1, xnd2), so VCM is a high-impedance node and the pair is the first stage of a two-stage loop. Two 290 fF MIM capacitors from GP and GN to VCM split the poles around the sinks. The pair's split is then fixed by the mirror alone, and the sinks' need only moves VCM. S - VSREF is now under 1 mV at every corner and crossing, and the common-mode loop has 44.8 dB of gain at 100 kHz at tt (the same copy of the loop bench).

With the old pair size (W = 1, L = 0.15), eight mismatch samples at tt spread S - VSREF by about 18 mV sigma, because the pair's offset goes straight to S. The pair is now W = 16, L = 0.3 on one VBP unit, which gave about 4 mV sigma over twelve samples (the plain deck above at tt with the kit's mismatch switched on, seeds 1 to 12). Its higher transconductance is why the capacitors are 290 fF and not 200 fF.

The tail margin also needed VSREF itself to follow the tail VDSAT, which the note "VSREF followed the resistor corner" covers.

## Result

Every figure below is from the schematic. "Before" is the branch point of this work with the gain bench's two new prints added, and "after" is the fixed cells. Each comes from `signoff sim signoff/okavi.toml BENCH --corner CORNER --samples 0`, with BENCH the bench in the second column (powerdown at ff_hot only).

| figure | bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| gain (dB) | gain | -6.17 | -6.18 | -7.03 | -7.03 | -5.13 | -5.13 |
| IM3 (dBc) | twotone | -81.6 | -81.5 | -82.3 | -83.7 | -79.5 | -79.1 |
| op1db (dBm) | compression | -8.84 | -8.70 | -8.17 | -8.20 | -9.31 | -9.39 |
| active power (mW) | gain | 8.66 | 9.20 | 7.11 | 8.11 | 10.00 | 10.39 |
| bias start-up (ns) | bias | 143 | 143 | 157 | 157 | 131 | 131 |
| loop phase margin (deg) | loop | 67.7 | 72.3 | 62.6 | 68.5 | 72.1 | 75.4 |
| CMFB phase margin (deg) | loop | 75.6 | 72.6 | 76.7 | 73.6 | 76.7 | 69.9 |
| loop gain at 6 MHz (dB) | loop | 24.3 | 22.1 | 24.0 | 21.6 | 24.2 | 22.4 |
| S - VSREF (mV) | gain | -61.9 | 0.2 | -90.8 | -0.3 | -30.4 | 0.7 |
| tail margin (mV) | gain | 1 | 80 | -29 | 49 | 25 | 105 |
| power-down current at ff_hot (uA) | powerdown | | | | | 0.181 | 0.181 |

The tail margin is the least Vds - Vdsat of a main unit's tail over 150 to 350 ns, and S - VSREF the mean over the same window. The active power rises by 0.4 to 1.0 mW, because the tails now carry their full 25 times IBIAS and the bias block draws about 50 uA more. The replica loop loses about 2.3 dB of gain at 6 MHz to the Miller capacitors, which load GP and GN, and gains 3 to 6 degrees of phase margin. IM3 and op1db move by under 1.5 dB.

At the crossings, `signoff sim crossings/okavi_crossings.toml gain --corner CORNER --samples 0` gives:

| crossing | S - VSREF before (mV) | S - VSREF after (mV) | tail margin before (mV) | tail margin after (mV) | gain after (dB) | power after (mW) |
|---|---|---|---|---|---|---|
| ss_hi_cold | | -0.1 | | 66 | -7.02 | 10.15 |
| ss_lo_hot | | 0.3 | | 82 | -7.53 | 8.42 |
| ff_lo_hot | | 0.6 | | 84 | -5.21 | 8.29 |
| ff_hi_cold | | 0.0 | | 64 | -4.62 | 9.87 |
| ss_cold_rlow | -108.4 | -0.2 | -98 | 49 | -4.57 | 8.31 |
| ff_hot_rhigh | | 0.7 | | 105 | -7.59 | 9.99 |
| tt_rhigh | | 0.2 | | 80 | -7.29 | 9.08 |
| tt_rlow | -71.1 | 0.2 | -43 | 80 | -4.83 | 9.38 |

The loop bench gives at least 66.7 degrees of replica loop margin and 68.3 degrees of common-mode margin at every crossing (`signoff sim crossings/okavi_crossings.toml loop --corner CORNER --samples 0`). At ss_cold_rlow, IM3 went from -64.3 to -79.8 dBc and op1db from -10.3 to -8.4 dBm (`signoff sim crossings/okavi_crossings.toml twotone` and `compression` at that corner). The gain at ss_lo_hot and ff_hot_rhigh is below -7.5 dB both before (-7.52, -7.58 dB) and after. That is the high resistor corner, which this change does not touch.
