# okavi_fb design

okavi_fb holds the resistors that set the gain. Each summing node X has one R2 (10 kohm) to its baseband pin and one R2 to the replica load node Y, and each Y has R1 to the header's node H. The replica sees R1 in parallel with R2 at Y, about 1.97 mS per side at tt, and the conversion gain N (2/pi) R_L (1/R1 + 1/R2) follows that conductance. The header (PMOS, W = 70, L = 0.25) is shared by both R1 and opens in power-down, when it is the only path between VDD and the baseband pins.

R1 carries the gain trim. Each side has a fixed part of 750 ohm and five binary segments of 1, 2, 4, 8 and 16 units, one unit being about 33.4 uS (1.7% of the loop's conductance). The segment code is GT with its sign bit inverted (GT + 16), so GT = 0 leaves exactly the 16-unit segment on, and the fixed part with that segment is the old 535 ohm R1. The steps are equal in conductance, so they are 0.12 dB at the top of the range and 0.20 dB at the bottom.

Each half of a segment has its own PMOS switch between H and its resistor. A switch shared by the P and N halves, as the header is, would leave the two halves in series from YP to YN when open, which loads Y differentially exactly as before, so it would trim nothing. A switch adds its on-resistance to its segment, so the switches scale with their segments and stay under 1% of them at every locked corner (the largest, 384 um at L = 0.25, is 0.92% of its segment at ss_cold).

Each GT input meets AMPON in its first gate. GT0 to GT3 go into a NAND with AMPON, whose output drives the switch gates of its segment directly. GT4 goes into a NOR with AMPOFF and a driver. In power-down the NAND's NMOS stack and the NOR's PMOS stack are open, so a host high 0.36 V below VDD finds no path between the supplies, and every switch gate sits at VDD.

For example, GT = 11011 (-5) gives the segment code 01011, so the 1, 2 and 8-unit segments are on, 11 units in all, and the gain is about 0.77 dB below that of GT = 0.

## Ports

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | the macro's supply |
| BBP, BBN | analog | baseband pins, through R2 to XP and XN |
| XP, XN | analog | amplifier A's summing nodes |
| YP, YN | analog | replica load nodes |
| AMPON | in | from okavi_bias, high while amplifier A and the tails are on |
| GT0 to GT4 | in, static | gain code, two's complement, GT4 the sign |

## Sizes

| devices | size | reason |
|---|---|---|
| fixed part of R1 | res_high_po W = 5.73, L = 11.93 | 750 ohm, with the 16-unit segment the old 535 ohm R1 |
| segment element | res_high_po W = 1.41, L = 14.9, 3.7 kohm | one element for every segment, so the binary ratios hold at every corner; narrow, because an off segment hangs its switch's capacitance on Y |
| segments | 16 units two elements in parallel, 8 one, 4 two in series, 2 four, 1 eight | |
| segment switches | pfet L = 0.25, W = 384, 192, 96, 48 and 24 | under 1% of the segment at every corner, 0.55 pA/um off at ff_hot |
| code gates | pfet W = 0.84, L = 0.35, nfet W = 0.84, L = 0.15 | every switch gate settles within 6 ns of AMPON rising |

## Figures

benches/fb_trim.sp holds X at 0.9 V and Y at VDD - 0.16 V and reads the per-side differential conductance at Y at every code, then the switch gates' settling after AMPON rises and the power-down current with the baseband pins at 0 V and every GT input at VDD - 0.36 V. Schematic, `signoff sim signoff/okavi.toml fb_trim --corner tt,ss_cold,ff_hot --samples 0`:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conductance at GT = 0 (mS) | 1.9713 | 1.7858 | 2.2309 |
| conductance at GT = -16 and +15 (mS) | 1.4361, 2.4729 | 1.2995, 2.2416 | 1.6278, 2.7964 |
| gain range against GT = 0 (dB) | -2.751 to +1.969 | -2.761 to +1.975 | -2.738 to +1.962 |
| unit (uS) | 33.44 | 30.39 | 37.70 |
| step (dB) | 0.118 to 0.200 | 0.119 to 0.201 | 0.118 to 0.199 |
| largest switch share of its segment (%) | 0.76 | 0.92 | 0.73 |
| switch gates settled after AMPON (ns) | 5.5 | 5.9 | 5.2 |
| power-down current, VDD and GT inputs (nA) | 0.091 | 0.057 | 1.218 |

At GT = 0 the conductance is within 0.2% of the old R1 and R2 at the locked corners (0.26% at the crossing of fast transistors with high resistors), because the narrow segment elements follow the sheet and its temperature coefficient a little differently from the wide fixed part.

The segments cost the replica loop some phase margin, because a lower conductance at Y raises the loop gain and each off segment hangs its switch's capacitance on Y through its own resistance. On the extracted core at GT = 0 the margin is 69.5, 65.3 and 73.0 degrees at tt, ss_cold and ff_hot (loop bench), about 3 degrees below the untrimmed R1, and the gain search's loop run checks the margin at the code it chooses (the note "Gain trim lowers the loop phase margin at negative codes").
