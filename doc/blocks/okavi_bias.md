# okavi_bias design

The bias block has three parts. A beta multiplier with K = 4 makes VBN and VBP for amplifier A. Its NMOS diode is one W = 2, L = 1 unit and its PMOS diode one W = 4, L = 1 unit, so a unit of amplifier A copies the 10 uA branch current at tt. The source resistor is an 8.7 kohm res_high_po, which sets gm = 1/R for the NMOS unit and keeps the loop bandwidth steady while the current itself moves with mobility and sheet resistance. IBIAS goes straight to the drain of a diode of W = 3.2, L = 0.8 (one twenty-fifth of a tail unit). The diode's drain reaches its gate line `ib` through a transmission gate that the internal enable opens in power-down, when XIBH holds `ib` at VSS. The gate carries no DC, so in operation the pin sits at the bare diode's VGS, and in power-down the pin draws only leakage and floats up to the host source's compliance. NTAIL reaches the pin through a pass gate and a 15 kohm resistor while AMP_EN is high, and a long NMOS (W = 0.42, L = 4) pulls it down when AMP_EN is low. VSREF is the difference of two VGS. A copy of IBIAS, mirrored once through a PMOS pair, feeds a long NMOS diode (W = 3.2, L = 5.5), and a follower (W = 3.2, L = 0.8) on a second copy of IBIAS runs at the tails' current per square with its source at VSREF. VSREF therefore tracks the tail VDSAT over process and temperature and does not move with the resistor corner. The diode's length sets the margin.

AMPON is AMP_EN or "tail line still up". A copy of one twenty-fifth of a tail unit (XDN) on NTAIL pulls against a 0.6 uA PMOS fed from VBP, and the beta multiplier runs while BIAS_EN or AMPON is high. When EN falls, AMPON therefore holds until the tails carry about 1% of their current, and only then does the multiplier turn off.

A second copy of the same size pulls against half a multiplier unit (5 uA at tt) and drives TAILS_ON, which tells the sequencer that the tails carry their current. It rises when the tails reach a quarter to a half of their current and is held low in power-down. The sequencer holds lo_en and READY until it has seen the flag, so with IBIAS late or missing the macro gives no READY.

The start-up device pulls VBP to VSS while the node `kick` is high. A weak PMOS raises `kick` as soon as the block is enabled, and XSUS pulls it down once VBN has passed its threshold. In power-down every enable is low, so `kick` is held at VSS and the start-up path draws nothing.

## Figures

Schematic, bias testbench, at the three corners of the specification:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| start_ns | 145 | 159 | 132 | at most 400 |
| ibias_ua (VBN unit) | 10.15 | 6.65 | 14.88 | 10 +/- 1 at tt |
| vsref_v | 0.264 | 0.199 | 0.319 | under 0.35 |
| tail VDSAT, V | 0.179 | 0.145 | 0.206 | |
| VSREF margin over VDSAT, mV | 85 | 54 | 113 | at least 50 |
| nine tails, mA | 4.50 | 4.57 | 4.36 | 4.5 |
| IBIAS pin, V | 0.791 | 0.829 | 0.757 | |
| ntail_v | 0.791 | 0.827 | 0.757 | |
| ntail_rise_ns | 142 | 161 | 140 | 50 to 200 |
| ntail_fall_ns | 215 | 210 | 220 | |
| tails_on_ns (TAILS_ON after AMP_EN) | 133 | 148 | 142 | under 300, the sequencer's slack |
| tails_on_pct (tail current at the flag) | 34 | 26 | 46 | |
| tails_off_ns (flag low after the enables fall) | 36 | 44 | 28 | |
| vsref_settle_ns | 284 | 311 | 278 | inside the 400 ns amplifier slot |
| ampon_hold_ns | 83 | 85 | 81 | |
| tail_off_pct | 0.86 | 0.49 | 1.59 | under about 2 |
| idd_ua | 85.7 | 72.9 | 101.1 | 100 at tt |
| idd_off_ua | 0.0001 | 0.0001 | 0.0004 | 0.1 at ff_hot |

These come from `signoff sim signoff/okavi.toml bias --corner CORNER --samples 0` (schematic, with the drain-to-gate switch and the tail flag), with the tails at W = 80, L = 0.8. At tt the 86 uA split as 20.7 uA in the multiplier, about 58 uA in the three VSREF branches, 5 uA in the tail flag, 1.4 uA in the start-up pull-up and 0.6 uA in the tail-off detector. The margin row takes S = VSREF, which amplifier A's common-mode loop holds to within 1 mV. The gain bench prints the margin with the real S (tail_margin_mv), 80, 49 and 105 mV at the three corners.

## IBIAS input

The host's source must deliver 20 uA +/- 10% and keep it with the pin up to the diode's VGS, 0.84 V at 1.62 V and -40 C on slow transistors with 22 uA (0.838 V in the bias bench at ss_cold with `--at ibias=22e-6`). At tt the pin sits at 0.79 V and at ff_hot at 0.76 V. At 1.62 V the source therefore keeps about 0.78 V of headroom, enough for a cascoded PMOS source. In power-down the pin may float up to VDD, and it then draws 0.08 pA at ff_hot (powerdown bench). The bench's source is a PMOS mirror (W = 40, L = 2) on a supply of its own at VDD, with 1 pF at the pin, so the bias and top benches start with the pin at VDD.

The switch in the drain-to-gate link is the same transmission gate as before (NMOS W = 4, L = 0.5, PMOS W = 40, L = 0.25). At ss_cold both its devices sit near threshold with 0.83 V on either side, so it is weak, but it carries only the charge of the gate line. Because of that, the tail ramp's pass gate takes NTAIL's charge from the pin and not from the gate line, and its devices are long (NMOS L = 0.5, PMOS L = 0.35), because in power-down they hold off the whole supply between the pin and NTAIL (the note "IBIAS switch in the diode's drain-to-gate link").

## Known limits

VSREF is taken from the IBIAS diode, so it dips while NTAIL draws its charge through XRR after AMP_EN rises. It is back within 2% of its final value 284 ns after AMP_EN rises at tt and 311 ns at ss_cold (vsref_settle_ns). The amplifier's common-mode loop follows that dip during its 400 ns slot.

The tails run at 25 times the diode current to within 3%. At L = 0.5 the narrow diode put them 17% high at ss_cold, which is why both moved to L = 0.8 (see the note on the tail mirror ratio).

If the multiplier does not start, the detector has no reference current and AMPON stays high after EN falls, so the block does not reach power-down. TAILS_ON then rises with the tails alone, because its reference current is missing as well, so the flag does not cover a failed start-up, which the bias_startup row and its planted fault do.
