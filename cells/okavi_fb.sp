* Okavi feedback network: R1 loads with their header and gain trim, four R2
.subckt okavi_fb VDD VSS BBP BBN XP XN YP YN AMPON GT0 GT1 GT2 GT3 GT4
* header, 25 mV drop at the 0.5 mA replica current; common to both R1, so no differential error
* L=0.25 because in power-down it is the only thing between VDD and the baseband pins, which a
* sleeping filter may hold at 0 V; at L=0.15 it leaked 1.6 uA there at ff_hot.
xhdr H AMPOFF VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.25 ad=20.3 as=20.3 pd=140.58 ps=140.58
xinp AMPOFF AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn AMPOFF AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R1 fixed part, 750 ohm at tt
* Together with the 16-unit segment it is the old 535 ohm R1, so GT = 0 keeps the untrimmed gain.
xr1p H YP VSS sky130_fd_pr__res_high_po w=5.73 l=11.93
xr1n H YN VSS sky130_fd_pr__res_high_po w=5.73 l=11.93

* R2 = 10 kohm; 2.85 um wide keeps its substrate capacitance off the X pole
xr2ip BBP XP VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2in BBN XN VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2fp YP XP VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2fn YN XN VSS sky130_fd_pr__res_high_po w=2.85 l=86.44

* gain trim segments
* One unit is 33.4 uS a side, 1.7% of the loop conductance. Every segment is made of the same
* 3.7 kohm element, so the binary ratios hold at every corner. Narrow elements keep down the
* capacitance that an off segment hangs on Y, which costs loop phase margin.
* Each half has its own switch because a switch shared by P and N would leave the two halves
* in series across Y when open, which trims nothing. The switches scale with their segments
* and sit at 0.76% of the segment at tt and 0.92% at ss_cold. L=0.25 leaks 0.55 pA/um at ff_hot.

* 16 units, two elements in parallel
xsw16p h16p seg16_n H VDD sky130_fd_pr__pfet_01v8 w=384 l=0.25 ad=111.36 as=111.36 pd=768.58 ps=768.58  $ under 1% of 1.9 kohm at ss_cold
xseg16p_1 h16p YP VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg16p_2 h16p YP VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xsw16n h16n seg16_n H VDD sky130_fd_pr__pfet_01v8 w=384 l=0.25 ad=111.36 as=111.36 pd=768.58 ps=768.58  $ matches xsw16p
xseg16n_1 h16n YN VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg16n_2 h16n YN VSS sky130_fd_pr__res_high_po w=1.41 l=14.9

* 8 units, one element
xsw8p h8p seg8_n H VDD sky130_fd_pr__pfet_01v8 w=192 l=0.25 ad=55.68 as=55.68 pd=384.58 ps=384.58
xseg8p h8p YP VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xsw8n h8n seg8_n H VDD sky130_fd_pr__pfet_01v8 w=192 l=0.25 ad=55.68 as=55.68 pd=384.58 ps=384.58
xseg8n h8n YN VSS sky130_fd_pr__res_high_po w=1.41 l=14.9

* 4 units, two elements in series
xsw4p h4p seg4_n H VDD sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg4p_1 h4p h4p_1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg4p_2 h4p_1 YP VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xsw4n h4n seg4_n H VDD sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg4n_1 h4n h4n_1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg4n_2 h4n_1 YN VSS sky130_fd_pr__res_high_po w=1.41 l=14.9

* 2 units, four elements in series
xsw2p h2p seg2_n H VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
xseg2p_1 h2p h2p_1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg2p_2 h2p_1 h2p_2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg2p_3 h2p_2 h2p_3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg2p_4 h2p_3 YP VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xsw2n h2n seg2_n H VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
xseg2n_1 h2n h2n_1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg2n_2 h2n_1 h2n_2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg2n_3 h2n_2 h2n_3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg2n_4 h2n_3 YN VSS sky130_fd_pr__res_high_po w=1.41 l=14.9

* 1 unit, eight elements in series
xsw1p h1p seg1_n H VDD sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xseg1p_1 h1p h1p_1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_2 h1p_1 h1p_2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_3 h1p_2 h1p_3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_4 h1p_3 h1p_4 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_5 h1p_4 h1p_5 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_6 h1p_5 h1p_6 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_7 h1p_6 h1p_7 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1p_8 h1p_7 YP VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xsw1n h1n seg1_n H VDD sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xseg1n_1 h1n h1n_1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_2 h1n_1 h1n_2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_3 h1n_2 h1n_3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_4 h1n_3 h1n_4 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_5 h1n_4 h1n_5 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_6 h1n_5 h1n_6 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_7 h1n_6 h1n_7 VSS sky130_fd_pr__res_high_po w=1.41 l=14.9
xseg1n_8 h1n_7 YN VSS sky130_fd_pr__res_high_po w=1.41 l=14.9

* gain code inputs
* Each input's first stage is stacked with the enable, so a host high 0.36 V below VDD opens
* no path between the supplies in power-down, and every switch gate then sits at VDD.
* The segment code is GT with GT4 inverted, so GT = 0 leaves the 16-unit segment on.

* GT0 to GT3, NAND with AMPON, low turns a segment on
xnand0_p1 seg1_n GT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand0_p2 seg1_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand0_n1 seg1_n GT0 stack0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand0_n2 stack0 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand1_p1 seg2_n GT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand1_p2 seg2_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand1_n1 seg2_n GT1 stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand1_n2 stack1 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand2_p1 seg4_n GT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand2_p2 seg4_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand2_n1 seg4_n GT2 stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand2_n2 stack2 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand3_p1 seg8_n GT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand3_p2 seg8_n AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
xnand3_n1 seg8_n GT3 stack3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 384 um of switch gates in 5 ns
xnand3_n2 stack3 AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 384 um of switch gates in 5 ns

* GT4, NOR with AMPOFF and a driver, high turns the 16-unit segment off
xnor4_p1 stack4 AMPOFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnor4_p2 seg16 GT4 stack4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnor4_n1 seg16 GT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
xnor4_n2 seg16 AMPOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
xdrv16_p seg16_n seg16 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns the switches off
xdrv16_n seg16_n seg16 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 768 um of switch gates in 6 ns
.ends okavi_fb
