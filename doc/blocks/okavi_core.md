# Converter core layout (okavi_core)

The core holds the nine converter units, the switching quad and the two replica switches of cells/okavi_core.sp. It is drawn flat by tools/core_layout.py with gdstk, and `make layout` writes build/layout/okavi_core.gds. The picture below is generated from that GDS by tools/layout_png.py (`make layout-png`).

![okavi_core layout](okavi_core.png)

## Floorplan

The nine units form a 3 by 3 array, 17 um by 38 um each, with the columns 4 um apart and the rows abutting. The replica is the middle unit and the eight main units surround it. The main converter's centroid is therefore the array centre, which is exactly where the replica sits. A linear gradient in threshold or sheet resistance across the array moves the average of the eight main units and the replica by the same amount, so the 8 to 1 current ratio that sets the gain holds to first order. For example, with a threshold gradient along x, the left column is as far below the centre as the right column is above it, and the replica sees the centre value.

The quad sits below the middle column, and the two replica switches sit in the gap right of the replica, next to its drain buses.

## Converter unit

Every unit has one row of n-fingers 20 um wide, and the two degeneration resistors below the row.

| position in the row | devices | fingers |
|---|---|---|
| left end | tail, gate NTAIL, l=0.8 | 2 |
| | xma (A), l=0.5 | 1 |
| centre | xmb (B), l=0.5 | 2, sharing source SB |
| | xma (A), l=0.5 | 1 |
| right end | tail, gate NTAIL, l=0.8 | 2 |

The A fingers sit 2.45 um left and right of the unit centre and the B fingers 0.43 um left and right of it, so the A and B centroids coincide at the centre (A B B A). Each A finger has its drain on the outside, and the B pair shares its source, so DP and DN both have two unshared drain strips per unit and the same junction area. The tail is split into two halves at the row ends, symmetric about the centre too.

The resistors are one res_high_po each (w=5.73, l=1.12, 100 ohm) and cannot be interleaved without splitting them. They swap sides in a checkerboard instead. In the four corner units the A resistor is on the left, in the four edge units it is on the right, so the eight main A resistors and the eight main B resistors share the array centre as their centroid. The replica's own resistors are 6.7 um apart and do not share one.

Each row ends in a dummy gate of the same length at the finger pitch, tied to VSS, so the outermost tail fingers see the same poly neighbourhood as the inner ones.

## Quad

The quad is one row of four islands, each with two 30 um fingers at l=0.15:

| island | strips and gates |
|---|---|
| a | RFP, LOP, DP, LON, RFN |
| b | RFP, LON, DN, LOP, RFN |
| c | RFN, LOP, DN, LON, RFP |
| d | RFN, LON, DP, LOP, RFP |

Each switch has one finger on each side of the quad centre, mirrored, so all four switches share the quad centre as their centroid. The row is also mirror-symmetric net by net: LOP, LON, RFP and RFN each map onto themselves about the centre line. LOP is strapped in li above the row and LON below it, each with the same four gates and one contact at the quad centre. RFP and RFN leave downwards to their buses, and DP (outer islands) and DN (inner islands) go up to the two drain lines that join the array's trunks. Dummy gates at l=0.15 close the row at both ends.

## Wiring and taps

| layer | use |
|---|---|
| li | source and drain strips, gate straps |
| met1 | vertical strips over every source and drain, gate risers, tap strips |
| met2 | horizontal buses in each unit, the joins above the array (GP, GN, S, NTAIL) and below it (DP, DN), quad buses |
| met3 | six trunks per column (S, GP, DP, DN, GN, NTAIL), and YP, VDD and YN in the gap beside the replica |

A unit's buses reach its column's trunks through via2 at each crossing. The replica's drain buses pass under the DP and DN trunks of the middle column with no via2 and continue into the gap, where they become RDP and RDN at the switches. DP and DN have the same trunk length, and their unit buses differ in height by 1 um.

Every unit has p-tap strips on both sides, and horizontal p-tap strips run along every row boundary across the whole array, including the gaps. No n-diffusion in the array is more than about 8.1 um from a p-tap (the middle of a unit's row, from its side taps). The quad has a tap strip 1.2 um from each end of its row, so no point of it is more than 4.9 um away, and the replica switches lie between the tap strips of their two neighbours. Magic's LU.2 allows 15 um.

## Ports

| port | layer | where |
|---|---|---|
| GP, GN, S, NTAIL | met2 | joins above the array |
| YP, VDD, YN | met2 | pads at the top of the met3 lines in the replica gap |
| VSS | met1 | top tap strip |
| LOP, LON, RFP, RFN | met2 | quad buses |

## Results

These come from `signoff run signoff/okavi_core.toml` in the clean-clone CI run of the commit "Mismatch table on the current circuit, the cost of the lower degeneration, pending figures" (2026-12-20), except where noted. The degeneration resistors are l = 1.12 and the quad fingers 30 um since the bias tolerance work (the note on drain headroom).

| figure | value | source |
|---|---|---|
| okavi_core.area_um2 | 9323 um2 | lvs |
| okavi_core.wiring_fF | 913.8 fF | pex |
| extracted devices | 100 (82 nfet fingers, 18 res_high_po), against 51 in the schematic | the extracted netlist of the same run |

The twotone bench was run with the extracted core and the other four blocks from their schematics:

| corner | im3_dbc |
|---|---|
| tt | -80.5 |
| ss_cold | -80.9 |
| ff_hot | -78.9 |

The specification's limit is -40 dBc. One twotone run with the extracted core took 152 to 161 s of ngspice analysis time in that run (tools/cputime.py), on a host where the same deck of the earlier tree also takes about 157 s at tt.

Capacitance attached to each port net in the extracted core, with coupling counted on both nets (from the same extraction), for the wire loads at the level above:

| net | fF | net | fF |
|---|---|---|---|
| GP | 140.8 | GN | 137.7 |
| S | 226.7 | NTAIL | 186.8 |
| LOP | 6.0 | LON | 6.2 |
| RFP | 32.9 | RFN | 28.8 |
| YP | 11.0 | YN | 10.9 |
| VDD | 12.9 | | |

The inner drain nets carry 200.0 fF (DP) and 190.9 fF (DN), and the replica drains 16.9 fF (RDP) and 16.8 fF (RDN).

## Layout fault

tests/faults/core_drain_open.patch removes both via2 cuts between the lower left unit's DP bus and its DP trunk, which is the only path from that unit's A drains to the rest of DP. LVS catches it (35 nets in the layout against 34 in the schematic).

## Open items

- The quad's RFP and RFN buses sit at different heights below the row, which leaves 3 fF between the two nets.
