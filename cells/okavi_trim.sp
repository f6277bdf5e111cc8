* Okavi carrier trim: sign-and-magnitude current DAC on the replica load nodes

* DAC unit and its binary groups
* A group is made of separate unit devices, not one wide device, so the ratios do not move
* with the kit's width bins and every unit draws its own mismatch.
.subckt okavi_trim_unit VSS G D
XM D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA at tt; 4 um2 gives about 2% sigma, so the 31-to-32 step stays positive
.ends okavi_trim_unit

.subckt okavi_trim_units2 VSS G D
XA VSS G D okavi_trim_unit
XB VSS G D okavi_trim_unit
.ends okavi_trim_units2

.subckt okavi_trim_units4 VSS G D
XA VSS G D okavi_trim_units2
XB VSS G D okavi_trim_units2
.ends okavi_trim_units4

.subckt okavi_trim_units8 VSS G D
XA VSS G D okavi_trim_units4
XB VSS G D okavi_trim_units4
.ends okavi_trim_units8

.subckt okavi_trim_units16 VSS G D
XA VSS G D okavi_trim_units8
XB VSS G D okavi_trim_units8
.ends okavi_trim_units16

.subckt okavi_trim_units32 VSS G D
XA VSS G D okavi_trim_units16
XB VSS G D okavi_trim_units16
.ends okavi_trim_units32

.subckt okavi_trim VDD VSS NTAIL AMPON YP YN CT0 CT1 CT2 CT3 CT4 CT5 CT6

* Each input meets AMPON in a NAND first. In power-down its NMOS stack is open, so a host
* high of VDD - 0.36 V, which half opens the input's PMOS, finds no path to VSS.

* input stages
XI0P bit0_n CT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI0E bit0_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI0N bit0_n CT0 stack0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI0S stack0 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI1P bit1_n CT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI1E bit1_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI1N bit1_n CT1 stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI1S stack1 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI2P bit2_n CT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI2E bit2_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI2N bit2_n CT2 stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI2S stack2 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI3P bit3_n CT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI3E bit3_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI3N bit3_n CT3 stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI3S stack3 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI4P bit4_n CT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI4E bit4_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI4N bit4_n CT4 stack4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI4S stack4 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI5P bit5_n CT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI5E bit5_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI5N bit5_n CT5 stack5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI5S stack5 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI6P side_n CT6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI6E side_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI6N side_n CT6 stack6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XI6S stack6 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series
XSIP side side_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XSIN side side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* YP switch gates, NOR of the bit and CT6
XGP0P pull_p0 bit0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP0Q gate_p0 side pull_p0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP0N gate_p0 bit0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP0M gate_p0 side VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP1P pull_p1 bit1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP1Q gate_p1 side pull_p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP1N gate_p1 bit1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP1M gate_p1 side VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP2P pull_p2 bit2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP2Q gate_p2 side pull_p2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP2N gate_p2 bit2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP2M gate_p2 side VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP3P pull_p3 bit3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP3Q gate_p3 side pull_p3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP3N gate_p3 bit3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP3M gate_p3 side VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP4P pull_p4 bit4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP4Q gate_p4 side pull_p4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP4N gate_p4 bit4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP4M gate_p4 side VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP5P pull_p5 bit5_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP5Q gate_p5 side pull_p5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGP5N gate_p5 bit5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGP5M gate_p5 side VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* YN switch gates, NOR of the bit and not CT6
XGN0P pull_n0 bit0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN0Q gate_n0 side_n pull_n0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN0N gate_n0 bit0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN0M gate_n0 side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN1P pull_n1 bit1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN1Q gate_n1 side_n pull_n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN1N gate_n1 bit1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN1M gate_n1 side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN2P pull_n2 bit2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN2Q gate_n2 side_n pull_n2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN2N gate_n2 bit2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN2M gate_n2 side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN3P pull_n3 bit3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN3Q gate_n3 side_n pull_n3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN3N gate_n3 bit3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN3M gate_n3 side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN4P pull_n4 bit4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN4Q gate_n4 side_n pull_n4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN4N gate_n4 bit4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN4M gate_n4 side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN5P pull_n5 bit5_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN5Q gate_n5 side_n pull_n5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XGN5N gate_n5 bit5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XGN5M gate_n5 side_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* reference from NTAIL
XRC mirror NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ copy of IBIAS, 20 uA; W = 1.6 ran 10% low at ss_cold
XRPA mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, 5 uA
XRPB mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, 5 uA
XRPC mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, 5 uA
XRPD mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, 5 uA
XRPO unit_gate mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into five DAC units
XRD1 VSS unit_gate unit_gate okavi_trim_units4  $ diode of five units
XRD2 VSS unit_gate unit_gate okavi_trim_unit

* units
XU0 VSS unit_gate drain0 okavi_trim_unit
XU1 VSS unit_gate drain1 okavi_trim_units2
XU2 VSS unit_gate drain2 okavi_trim_units4
XU3 VSS unit_gate drain3 okavi_trim_units8
XU4 VSS unit_gate drain4 okavi_trim_units16
XU5 VSS unit_gate drain5 okavi_trim_units32

* side switches
* NMOS with the gate at VDD, so an on switch also cascodes its group and Y sees only the
* switches' drains. Every switch is off in power-down, and at L = 0.25 with W of 0.84 or more
* it leaks under 6 pA/um at ff_hot (73 pA/um at L = 0.15, 39 pA/um at W = 0.42).
XSP0 YP gate_p0 drain0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XSP1 YP gate_p1 drain1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XSP2 YP gate_p2 drain2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XSP3 YP gate_p3 drain3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 8 uA, 9.5 uA/um
XSP4 YP gate_p4 drain4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 16 uA, density of bit 3
XSP5 YP gate_p5 drain5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 32 uA, density of bit 3
XSN0 YN gate_n0 drain0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XSN1 YN gate_n1 drain1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XSN2 YN gate_n2 drain2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrowest with low leakage
XSN3 YN gate_n3 drain3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 8 uA, 9.5 uA/um
XSN4 YN gate_n4 drain4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 16 uA, density of bit 3
XSN5 YN gate_n5 drain5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 32 uA, density of bit 3
.ends okavi_trim
