# Amplifier A (okavi_amp)

Amplifier A closes the replica loop. It senses the summing nodes XP and XN and drives the gates GP and GN of the replica unit and of the eight main units. It is a fully differential folded cascode with an NMOS input pair, and its common-mode loop sets the output common mode so that the converters' shared source S sits on VSREF from the bias block. S is a source follower of GP and GN through the converter pairs, so the loop closes through the core.

## Ports

| pin | use |
|---|---|
| XP, XN | inputs, the summing nodes of the feedback network (about 1.26 V) |
| GP, GN | outputs, the converter gates (about 1.14 V at tt) |
| S | the converters' shared source, sensed by the common-mode loop |
| VSREF | target for S from okavi_bias |
| VBN, VBP | 10 uA unit bias from okavi_bias |
| AMPON | high while the amplifier must run; low pulls GP and GN to VSS |

## Differential path

The input pair (W = 20, L = 0.3) runs at 84 uA a side from 15 VBN units. The PMOS folding sources take their gate from a local diode fed by two VBN units and carry 122 uA each, so each folded branch carries 38 uA. PMOS and NMOS cascodes (xpc, xnc) give the output its resistance, and the sinks xns1 and xns2 return the branch current to VSS. The output nodes carry the converter gates, which set the dominant pole of the replica loop.

## Common-mode loop

The CMFB amplifier is a PMOS pair (W = 16, L = 0.3) on one VBP unit of tail current. Its S side feeds the diode xnd1, which xnd2 mirrors to VCM, so VCM is a high-impedance node and the pair's split does not depend on what the sinks must carry. VCM drives the sinks' gates. Two 290 fF MIM capacitors from GP and GN to VCM act as Miller capacitors around the sinks and make VCM the dominant node of the common-mode loop.

If S rises, the S-side device carries less, VCM rises, the sinks pull harder, GP and GN fall and S follows them down. At tt the loop has 44.8 dB of gain at 100 kHz and crosses over at 15 MHz with 72.6 degrees of margin (loop bench, with two extra measures in a copy for the 100 kHz figure). The capacitors also load GP and GN differentially, which is why they are no larger: the replica loop's gain at 6 MHz is 22.1 dB at tt with them, against 24.3 dB with the earlier diode-loaded CMFB (loop bench).

A diode-loaded pair, used before, leaves S off VSREF by the pair's current imbalance over its transconductance (see the note "S sat tens of mV below VSREF"). With the mirror load only the mirror's own error remains, under 1 mV at every corner and crossing in the schematic. The pair's random offset goes straight to S, which is why the pair is W = 16, L = 0.3: twelve mismatch samples at tt spread S - VSREF by about 4 mV sigma, and eight at ss_cold left the tails 38 to 63 mV of margin (the plain deck described below, kit mismatch on).

## Operating point at tt

Schematic, a plain ngspice deck (not committed) of the gain bench's fixture with the baseband held at VDD/2, mean over 150 to 250 ns. S sits at 0.264 V and VSREF at 0.264 V.

| device | current (uA) | Vds - Vdsat (mV) |
|---|---|---|
| xm1 (input) | 83.8 | 987 |
| xmt (input tail) | 167.6 | 262 |
| xp1 (folding source) | 121.6 | 143 |
| xpc1 (PMOS cascode) | 37.8 | 293 |
| xnc1 (NMOS cascode) | 37.8 | 794 |
| xns1 (sink) | 37.8 | 94 |
| xpct (CMFB tail) | 10.1 | 246 |
| xcs, xcr (CMFB pair) | 5.06, 5.06 | 480, 473 |
| xnd1, xnd2 (CMFB load) | 5.06, 5.06 | 578, 585 |

The amplifier draws about 0.3 mA from VDD. This table was taken with the PMOS cascode bias diode xpbd at W = 1. It is now W = 2, which moves about 45 mV of margin at tt from the folding sources to the cascodes, so that both keep about 50 mV at 1.62 V and 85 C, where the outputs sit highest (see the note "Amplifier A's PMOS cascodes at the edge of saturation at 1.62 V and 85 C").

## Power-down

When AMPON falls, xpd1 and xpd2 pull GP and GN to VSS, so the converters carry nothing. VBN and VBP go to their off rails in okavi_bias, which turns off every current source here.

## Figures

Schematic, `make schematic` on 2026-12-20 (`signoff sim signoff/okavi.toml BENCH --schematic`, nominal runs), with the cascode bias diode at W = 2:

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| s_vsref_mv | gain | 0.09 | -0.32 | 0.59 |
| tail_margin_mv | gain | 81 | 50 | 108 |
| pm_deg | loop | 72.2 | 68.5 | 75.4 |
| cmfb_pm_deg | loop | 72.9 | 73.7 | 70.4 |
| ugf_cm_hz (MHz) | loop | 15.2 | 10.2 | 22.3 |
| gain_6mhz_db | loop | 22.1 | 21.4 | 22.4 |

At the eight crossings of crossings/okavi_crossings.toml (`make crossings`), S - VSREF stays within 0.7 mV, the replica loop keeps at least 66.6 degrees and the common-mode loop at least 68.4 degrees, and amplifier A's output cascodes keep at least 53 mV of saturation margin.
