* Okavi carrier trim: sign-and-magnitude current DAC on the replica load nodes
.subckt okavi_trim VDD VSS NTAIL AMPON YP YN CT0 CT1 CT2 CT3 CT4 CT5 CT6

* Each input meets AMPON in a NAND first. In power-down its NMOS stack is open, so a host
* high of VDD - 0.36 V, which half opens the input's PMOS, finds no path to VSS, and every
* switch gate below is then low.

* input stages and switch gates
XI0P bit0_n CT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI0E bit0_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI0N bit0_n CT0 stack_i0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI0S stack_i0 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XG0P bit0 bit0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG0N bit0 bit0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI1P bit1_n CT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI1E bit1_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI1N bit1_n CT1 stack_i1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI1S stack_i1 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XG1P bit1 bit1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG1N bit1 bit1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI2P bit2_n CT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI2E bit2_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI2N bit2_n CT2 stack_i2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI2S stack_i2 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XG2P bit2 bit2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG2N bit2 bit2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI3P bit3_n CT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI3E bit3_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI3N bit3_n CT3 stack_i3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI3S stack_i3 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XG3P bit3 bit3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG3N bit3 bit3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI4P bit4_n CT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI4E bit4_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI4N bit4_n CT4 stack_i4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI4S stack_i4 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XG4P bit4 bit4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG4N bit4 bit4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI5P bit5_n CT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI5E bit5_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI5N bit5_n CT5 stack_i5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI5S stack_i5 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XG5P bit5 bit5_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG5N bit5 bit5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI6P side_n CT6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI6E side_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI6N side_n CT6 stack_i6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI6S stack_i6 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XGNP gate_yn side_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XGNN gate_yn side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI7P yp_n side_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI7E yp_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI7N yp_n side_n stack_i7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI7S stack_i7 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XGPP gate_yp yp_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XGPN gate_yp yp_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* reference from NTAIL
XRC mirror NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ copy of IBIAS, 20 uA; W = 1.6 ran 10% low at ss_cold
XRP mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ four fingers of the output's W = 4
XRO unit_gate mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into the DAC's diode
XRD unit_gate unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ diode, five DAC units

* units
* Every finger is a DAC unit (W = 1, L = 4, about 1 uA), so bit k is 2^k fingers of the
* diode's finger. 4 um2 a unit gives about 2% sigma, so the step from 31 to 32 units stays positive.
XU0 drain0 unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 unit
XU1 drain1 unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ 2 units
XU2 drain2 unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ 4 units
XU3 drain3 unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9  $ 8 units
XU4 drain4 unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22  $ 16 units
XU5 drain5 unit_gate VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86  $ 32 units

* bit switches into the DAC's summing node, gates at VDD when on
* At L = 0.25 and W of 0.84 or more they leak under 6 pA/um at ff_hot (39 pA/um at W = 0.42).
XB0 sum bit0 drain0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XB1 sum bit1 drain1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XB2 sum bit2 drain2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XB3 sum bit3 drain3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 8 uA, 9.5 uA/um
XB4 sum bit4 drain4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 16 uA, density of bit 3
XB5 sum bit5 drain5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 32 uA, density of bit 3

* side switches
* The switch that is on cascodes the summing node, so Y sees only the side switches' drains,
* and the side not chosen sees an off switch. One pair for all bits keeps the logic to a
* NAND and an inverter a bit.
XSP YP gate_yp sum VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.25 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ 63 uA at full code, density of bit 3
XSN YN gate_yn sum VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.25 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ matches XSP
.ends okavi_trim
