# okavi_trim design

okavi_trim is the carrier trim. It is a current DAC that sinks up to 63 units of about 1 uA from one of the replica load nodes YP and YN. Amplifier A holds Y, so the replica's differential DC current moves by the DAC's current and the main converter's by eight times that, which cancels the converter's offset that the quad would otherwise turn into a carrier. CT[5:0] is the number of units and CT6 picks the side. With CT6 low the DAC sinks from YP, with CT6 high from YN, and code zero draws nothing from either node whatever CT6 is.

The unit current comes from the tail gate line NTAIL, so the DAC ramps up with the tails at wake-up and carries nothing in power-down, when NTAIL sits at 0 V. A copy of the IBIAS diode (W = 3.2, L = 0.8) on NTAIL draws 20 uA from a PMOS diode of four units, and a fifth PMOS unit passes a quarter of that, 5 uA, into the DAC's own NMOS diode of five units. Every unit of the DAC is the same device as the diode's (nfet W = 1, L = 4), so a unit carries a fifth of the diode current. A unit at the tails' density would be far narrower than the kit allows, which is why we go through the PMOS mirror and a local diode.

Bit k has 2^k units in parallel, each a separate device, so the ratios do not depend on the kit's width bins and every unit draws its own mismatch. The units' common drain of each bit goes to YP and to YN through two NMOS switches. The switch that is on has its gate at VDD and works as a cascode, so Y sees only the drains of the switches and not the units below them. The side not chosen sees only off switches.

Each CT input goes first into a NAND with AMPON. Its output is low only when the bit is set and AMPON is high. The NAND for CT6 and an inverter after it give the side in both senses, and a NOR of the bit's NAND output and the side drives each switch gate. In power-down AMPON is low, every NAND output is high and every switch gate is low. The NMOS stack of each NAND is then open, so a host that drives its high level 0.36 V below VDD (1.62 V on 1.98 V) half opens an input PMOS but finds no path to VSS. Logic PMOS are at L = 0.35 to keep their leakage down, as in the rest of the macro.

For example, CT = 1000101 (CT6 high, magnitude 5) closes the YN switches of bits 0 and 2 and sinks five units, about 4.9 uA at tt, from YN. The main converter's differential current then moves by about 39 uA.

## Ports

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | the macro's supply |
| NTAIL | in | tail gate line from okavi_bias, 0 V in power-down |
| AMPON | in | okavi_bias's AMPON, low opens every switch |
| YP, YN | analog | replica load nodes, the DAC sinks from one of them |
| CT0 to CT5 | in, static | magnitude in units, CT0 the LSB |
| CT6 | in, static | side: low sinks from YP, high from YN |

The CT inputs are static levels from the host on the macro's VDD. A high must be within 0.1 V of VDD, and the bench drives it at exactly VDD - 0.1 V.

## Sizes

| devices | size | reason |
|---|---|---|
| DAC unit, 63 in the bits and 5 in the diode | nfet W = 1, L = 4 | 4 um2 gives about 2.1% sigma of current per unit (200 units at tt), so the step from code 31 to 32 has a sigma near 0.17 LSB |
| NTAIL copy | nfet W = 3.2, L = 0.8 | the IBIAS diode's geometry, because a W = 1.6 copy ran 10% low at ss_cold |
| PMOS mirror | five pfet W = 4, L = 2, four of them in the diode | 4 to 1 down to 5 uA, at low VSG so that the copy keeps its drain voltage at ss_cold |
| side switches | nfet L = 0.25, W = 0.84 for bits 0 to 3, 1.68 and 3.36 for bits 4 and 5 | under 6 pA/um off at ff_hot, with bits 3 to 5 at the same current density |
| logic | pfet W = 0.84, L = 0.35 and nfet W = 0.42, L = 0.15 | static, and long PMOS for leakage as in okavi_bias |

The reference draws about 24 uA from VDD while NTAIL is up, and the DAC's own current comes from Y, up to 64 uA at full code.

## Figures

The testbench benches/trim_dac.sp feeds NTAIL from a copy of the IBIAS diode at 20 uA, holds AMPON at VDD and YP and YN at VDD - 0.17 V, and drives the CT pins through 1 kohm. It runs an operating point at every code from -63 to +63, where a positive code has CT6 low and sinks from YP, and reads the signed current from YP minus that from YN. The unit is the end-point slope of that current over the 126 steps, DNL is each step over the unit minus one, and INL is the distance from the end-point line. It then reads the capacitance at YP from an AC run at 1 GHz, with the full code on YP and on YN, checks AMPON low with NTAIL still up, and finally sets the power-down state (AMPON low, NTAIL at 0 V, CT pins at VDD - 0.36 V).

Schematic, `signoff sim signoff/okavi.toml trim_dac --corner tt,ss_cold,ff_hot --samples 0` (the same figures as the first runs in plain ngspice with each corner's model lines ahead of the deck):

| figure | tt | ss_cold | ff_hot | requirement |
|---|---|---|---|---|
| NTAIL (V) | 0.791 | 0.830 | 0.757 | |
| unit_ua | 0.976 | 0.909 | 1.015 | about 1 at tt |
| full_ua (full code, either side) | 61.5 | 57.3 | 64.0 | at least 40 |
| dnl_min_lsb | -0.018 | -0.019 | -0.019 | above -1 |
| inl_max_lsb | 0.014 | 0.018 | 0.015 | |
| side_leak_na (side not chosen, worst code) | 0.010 | 0.009 | 0.049 | |
| zero_leak_na (code zero, either CT6) | 0.010 | 0.009 | 0.052 | |
| drain_min_v (lowest unit drain at full code) | 0.845 | 0.637 | 1.048 | |
| y_cap_on_ff (YP chosen, full code) | 8.0 | 9.2 | 7.0 | well under 100 |
| y_cap_off_ff (YP not chosen) | 5.4 | 5.9 | 4.8 | |
| ref_idd_ua (reference, from VDD) | 24.3 | 23.0 | 25.1 | |
| ampon_low_y_na (AMPON low, NTAIL up, full code) | 0.021 | 0.017 | 0.105 | |
| pd_total_na (VDD and CT pins, power-down) | 0.071 | 0.056 | 0.168 | under 10 at ff_hot |
| pd_y_na (YP and YN, power-down) | 0.021 | 0.017 | 0.082 | |

The CT pins draw no current in power-down (pd_ct_na is 0 at every corner), so pd_total_na is all VDD. The capacitance is that of the DAC alone, and with R1 of 535 ohm it would put a pole above 32 GHz (y_pole_ghz), so Y's own pole hardly moves. The DNL and INL left without mismatch come from the bits' drain voltages, which differ by up to 0.12 V at tt because bits 0 to 2 run their switches at a lower current density.

Mismatch, the same bench with MC_MM_SWITCH = 1 and seeds 1 to 30 (schematic):

| figure | tt | ss_cold |
|---|---|---|
| unit_ua, lowest to highest | 0.910 to 1.049 | 0.839 to 0.987 |
| full_ua, lowest | 57.3 | 52.9 |
| dnl_min_lsb, worst (seed) | -0.415 (4) | -0.452 (4) |
| inl_max_lsb, worst (seed) | 0.235 (22) | 0.275 (22) |

No sample has a negative step. The worst step, in seed 4, is the one from 31 to 32 units, and it shows on both sides because they share the units. It lies about 2.5 sigma from the mean, and a negative step would need nearly 6 sigma. The bench was also run under `signoff sim` at tt with 30 samples of the tool's own seeds, from a scratch configuration that lists the cell and the bench and is not in the tree. It gave a worst DNL of -0.393 LSB, a worst INL of 0.236 LSB and a full code of 55.7 to 65.8 uA.

Two further runs were made on the schematic at tt and not kept as benches. In a transient with AMPON rising and NTAIL rising through 15 kohm into 5 pF, the full-code current was within 1% of its final value 554 ns after the step, about 210 ns after NTAIL had reached 99%. A .noise run with Y held gave a noise current into YP of 20 pA/rtHz at 5 MHz and 76 pA/rtHz at 100 kHz at full code, and 8.4 and 33 pA/rtHz at code 27. That noise grows with the code, about 0.32 pA/rtHz per unit at 5 MHz, because most of it is the reference's noise copied by the mirror.

## Known limits

The block is a schematic, instantiated in okavi_analog after the other leaves, and not yet drawn. drain_min_v probes the inner nets drain0 to drain5, which a layout must label.

At large codes the DAC's noise is not small next to R1's own thermal noise current, 5.6 pA/rtHz per side. Most of it is the reference's noise, copied up to 63/5 times by the mirror, and a filter on the units' gate line would take most of it off at 5 MHz. The output noise at a non-zero code has not been run.
