# okavi_trim design

okavi_trim is the carrier trim. It is a current DAC that sinks up to 63 units of about 1 uA from one of the replica load nodes YP and YN. Amplifier A holds Y, so the replica's differential DC current moves by the DAC's current and the main converter's by eight times that, which cancels the converter's offset that the quad would otherwise turn into a carrier. CT[5:0] is the number of units and CT6 picks the side. With CT6 low the DAC sinks from YP, with CT6 high from YN, and code zero draws nothing from either node whatever CT6 is.

The unit current comes from the tail gate line NTAIL, so the DAC ramps up with the tails at wake-up and carries nothing in power-down, when NTAIL sits at 0 V. A copy of the IBIAS diode (W = 3.2, L = 0.8) on NTAIL draws 20 uA from a PMOS diode of four fingers, and a fifth PMOS finger passes a quarter of that, 5 uA, into the DAC's own NMOS diode of five fingers. Every finger of the DAC is the same as a finger of the diode (nfet W = 1, L = 4), so a unit carries a fifth of the diode current. A unit at the tails' density would be far narrower than the kit allows, which is why we go through the PMOS mirror and a local diode.

Bit k is one device of 2^k such fingers. The bits' drains go through NMOS bit switches to one summing node, and the summing node goes to YP or YN through one of two NMOS side switches. A switch that is on has its gate at VDD, and the side switch works as a cascode, so Y sees only the drains of the two side switches. The side not chosen sees an off switch.

Each CT input goes first into a NAND with AMPON, and an inverter after it drives the bit's switch. The NAND for CT6 and its inverter drive the YN switch, and a second NAND of its output with AMPON and an inverter drive the YP switch. In power-down AMPON is low, every NAND output is high and every switch gate is low. The NMOS stack of each NAND is then open, so a host that drives its high level 0.36 V below VDD (1.62 V on 1.98 V) half opens an input PMOS but finds no path to VSS. Logic PMOS are at L = 0.35 to keep their leakage down, as in the rest of the macro.

A first version gave each bit its own pair of side switches and its units as separate devices (164 transistors). It met every figure below, but it made every bench of okavi_analog about twice as long, because ngspice's time there goes into evaluating the transistors. The summing node and the fingered bits bring the cell to 66 transistors with the same unit, range and matching (the note "Carrier DAC doubled the analog benches' time").

For example, CT = 1000101 (CT6 high, magnitude 5) closes the bit switches of bits 0 and 2 and the YN switch, and sinks five units, about 4.9 uA at tt, from YN. The main converter's differential current then moves by about 39 uA.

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
| DAC unit, 63 fingers in the bits and 5 in the diode | nfet finger W = 1, L = 4, bit k one device of 2^k fingers | 4 um2 gives about 2% sigma of current per unit, so the step from code 31 to 32 has a sigma near 0.17 LSB |
| NTAIL copy | nfet W = 3.2, L = 0.8 | the IBIAS diode's geometry, because a W = 1.6 copy ran 10% low at ss_cold |
| PMOS mirror | pfet W = 4, L = 2 fingers, four in the diode and one out | 4 to 1 down to 5 uA, at low VSG so that the copy keeps its drain voltage at ss_cold |
| bit switches | nfet L = 0.25, W = 0.84 for bits 0 to 3, 1.68 and 3.36 for bits 4 and 5 | under 6 pA/um off at ff_hot, with bits 3 to 5 at the same current density |
| side switches | nfet W = 6.72, L = 0.25 | 63 uA at the density of bit 3 |
| logic | pfet W = 0.84, L = 0.35 and nfet W = 0.42, L = 0.15 | static, and long PMOS for leakage as in okavi_bias |

The reference draws about 24 uA from VDD while NTAIL is up, and the DAC's own current comes from Y, up to 64 uA at full code.

## Figures

The testbench benches/trim_dac.sp feeds NTAIL from a copy of the IBIAS diode at 20 uA, holds AMPON at VDD and YP and YN at VDD - 0.17 V, and drives the CT pins through 1 kohm. It runs an operating point at every code from -63 to +63, where a positive code has CT6 low and sinks from YP, and reads the signed current from YP minus that from YN. The unit is the end-point slope of that current over the 126 steps, DNL is each step over the unit minus one, and INL is the distance from the end-point line. It then reads the capacitance at YP from an AC run at 1 GHz, with the full code on YP and on YN, checks AMPON low with NTAIL still up, and finally sets the power-down state (AMPON low, NTAIL at 0 V, CT pins at VDD - 0.36 V).

Schematic, `signoff sim signoff/okavi.toml trim_dac --corner tt,ss_cold,ff_hot --samples 0`:

| figure | tt | ss_cold | ff_hot | requirement |
|---|---|---|---|---|
| NTAIL (V) | 0.791 | 0.830 | 0.757 | |
| unit_ua | 0.973 | 0.909 | 1.012 | about 1 at tt |
| full_ua (full code, either side) | 61.3 | 57.2 | 63.7 | at least 40 |
| dnl_min_lsb | -0.015 | -0.041 | -0.167 | above -1 |
| inl_max_lsb | 0.029 | 0.130 | 0.126 | |
| side_leak_na (side not chosen, worst code) | 0.002 | 0.001 | 0.005 | |
| zero_leak_na (code zero, either CT6) | 0.013 | 0.010 | 0.057 | |
| drain_min_v (lowest bit drain at full code) | 0.786 | 0.596 | 0.976 | |
| y_cap_on_ff (YP chosen, full code) | 7.5 | 9.1 | 6.4 | well under 100 |
| y_cap_off_ff (YP not chosen) | 4.2 | 4.6 | 3.8 | |
| ref_idd_ua (reference, from VDD) | 24.3 | 23.0 | 25.1 | |
| ampon_low_y_na (AMPON low, NTAIL up, full code) | 0.004 | 0.003 | 0.027 | |
| pd_total_na (VDD and CT pins, power-down) | 0.052 | 0.041 | 0.151 | under 10 at ff_hot |

The CT pins draw no current in power-down (pd_ct_na is 0 at every corner), so pd_total_na is all VDD. With R1 of 535 ohm the DAC's capacitance alone would put a pole above 32 GHz (y_pole_ghz), so Y's own pole hardly moves. The kit's model scales a device's threshold shift at the slow and fast corners with its total width, so the wide bits sit a little apart from the narrow ones there, which is the DNL of -0.17 LSB at ff_hot; at tt that term is zero.

Mismatch, the same bench with 30 samples at tt (`signoff sim` of a configuration that lists the cell and this bench with 30 samples on dnl_min_lsb, kept outside the tree), schematic: unit 0.895 to 1.066 uA, full code 56.4 to 67.1 uA, worst DNL -0.348 LSB and worst INL 0.230 LSB. No sample has a negative step. The worst step is the one from 31 to 32 units, whose sigma is near 0.17 LSB, so a negative step would need about six sigma.

Two further runs were made on the first version of the cell at tt and not kept as benches. In a transient with AMPON rising and NTAIL rising through 15 kohm into 5 pF, the full-code current was within 1% of its final value 554 ns after the step, about 210 ns after NTAIL had reached 99%. A .noise run with Y held gave a noise current into YP of 20 pA/rtHz at 5 MHz and 76 pA/rtHz at 100 kHz at full code, and 8.4 and 33 pA/rtHz at code 27. That noise grows with the code, about 0.32 pA/rtHz per unit at 5 MHz, because most of it is the reference's noise copied by the mirror, which the present cell keeps.

## Known limits

The block is a schematic, instantiated in okavi_analog after the other leaves, and not yet drawn. drain_min_v probes the inner nets drain0 to drain5, which a layout must label.

At large codes the DAC's noise is not small next to R1's own thermal noise current, 5.6 pA/rtHz per side. Most of it is the reference's noise, copied up to 63/5 times by the mirror, and a filter on the units' gate line would take most of it off at 5 MHz. The output noise at a non-zero code has not been run.
