# okavi_bias design

The bias block has three parts. A beta multiplier with K = 4 makes VBN and VBP for amplifier A. Its NMOS diode is one W = 2, L = 1 unit and its PMOS diode one W = 4, L = 1 unit, so a unit of amplifier A copies the 10 uA branch current at tt. The source resistor is an 8.7 kohm res_high_po, which sets gm = 1/R for the NMOS unit and keeps the loop bandwidth steady while the current itself moves with mobility and sheet resistance. IBIAS feeds a diode of W = 3.2, L = 0.8 (one twenty-fifth of a tail unit) through a transmission gate that the internal enable opens in power-down, when XIBH holds the diode's gate line `ib` at VSS. The pin then draws only leakage and floats up to the host source's compliance. NTAIL reaches that diode through a pass gate and a 15 kohm resistor while AMP_EN is high, and a long NMOS (W = 0.42, L = 4) pulls it down when AMP_EN is low. VSREF is the difference of two VGS. A copy of IBIAS, mirrored once through a PMOS pair, feeds a long NMOS diode (W = 3.2, L = 5.5), and a follower (W = 3.2, L = 0.8) on a second copy of IBIAS runs at the tails' current per square with its source at VSREF. VSREF therefore tracks the tail VDSAT over process and temperature and does not move with the resistor corner. The diode's length sets the margin.

AMPON is AMP_EN or "tail line still up". A copy of one twenty-fifth of a tail unit (XDN) on NTAIL pulls against a 0.6 uA PMOS fed from VBP, and the beta multiplier runs while BIAS_EN or AMPON is high. When EN falls, AMPON therefore holds until the tails carry about 1% of their current, and only then does the multiplier turn off.

The start-up device pulls VBP to VSS while the node `kick` is high. A weak PMOS raises `kick` as soon as the block is enabled, and XSUS pulls it down once VBN has passed its threshold. In power-down every enable is low, so `kick` is held at VSS and the start-up path draws nothing.

## Figures

Schematic, bias testbench, at the three corners of the specification:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| start_ns | 143 | 157 | 131 | at most 400 |
| ibias_ua (VBN unit) | 10.15 | 6.65 | 14.88 | 10 +/- 1 at tt |
| vsref_v | 0.266 | 0.201 | 0.321 | under 0.35 |
| tail VDSAT, V | 0.181 | 0.145 | 0.207 | |
| VSREF margin over VDSAT, mV | 86 | 55 | 114 | at least 50 |
| nine tails, mA | 4.56 | 4.64 | 4.40 | 4.5 |
| ntail_v | 0.792 | 0.829 | 0.758 | |
| ntail_rise_ns | 136 | 161 | 135 | 50 to 200 |
| ntail_fall_ns | 214 | 209 | 219 | |
| vsref_settle_ns | 271 | 305 | 264 | inside the 400 ns amplifier slot |
| ampon_hold_ns | 83 | 85 | 81 | |
| tail_off_pct | 0.85 | 0.48 | 1.57 | under about 2 |
| idd_ua | 80.7 | 70.0 | 93.2 | 100 at tt |
| idd_off_ua | 0.00006 | 0.00005 | 0.0002 | 0.1 at ff_hot |

These come from `signoff sim signoff/okavi.toml bias --corner CORNER --samples 0` with the tails at W = 80, L = 0.8. At tt the 81 uA split as 20.7 uA in the multiplier, about 58 uA in the three VSREF branches, 1.4 uA in the start-up pull-up and 0.6 uA in the detector. The margin row takes S = VSREF, which amplifier A's common-mode loop holds to within 1 mV. The gain bench prints the margin with the real S (tail_margin_mv), 80, 49 and 105 mV at the three corners.

## IBIAS input

The host's source must deliver 20 uA +/- 10% and keep it with the pin up to 1.17 V at 1.62 V (ss_cold with 22 uA, where the gate's NMOS is off and its PMOS carries the current near its threshold). At tt the pin sits at 0.84 V and at ff_hot at 0.78 V. In power-down the pin may float up to VDD, and the gate then leaks well under 1 nA. The bench's source is a PMOS mirror (W = 40, L = 2) on a supply of its own at VDD, with 1 pF at the pin, so the top bench starts with the pin at VDD.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pin voltage, V | 0.839 | 1.168 | 0.783 |
| start_ns | 143.5 | 157.7 | 130.9 |
| nine tails, mA | 4.50 | 4.54 | 4.36 |
| idd_off_ua | 0.0001 | 0.00006 | 0.0004 |

These are from `signoff sim signoff/okavi.toml bias --corner CORNER --samples 0` with the switched input (schematic). With 22 uA at ss_cold the pin sits at 1.172 V and the tails carry 4.92 mA.

## Known limits

VSREF is taken from the IBIAS diode, so it dips while NTAIL draws its charge through XRR after AMP_EN rises. It is back within 2% of its final value 271 ns after AMP_EN rises at tt and 305 ns at ss_cold (vsref_settle_ns). The amplifier's common-mode loop follows that dip during its 400 ns slot.

The tails run at 25 times the diode current to within 3%. At L = 0.5 the narrow diode put them 17% high at ss_cold, which is why both moved to L = 0.8 (see the note on the tail mirror ratio).

If the multiplier does not start, the detector has no reference current and AMPON stays high after EN falls, so the block does not reach power-down.
