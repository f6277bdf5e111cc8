* Okavi feedback network: R1 loads with their header, four R2
.subckt okavi_fb VDD VSS BBP BBN XP XN YP YN AMPON
* header, 25 mV drop at the 0.5 mA replica current; common to both R1, so no differential error
* L=0.25 because in power-down it is the only thing between VDD and the baseband pins, which a
* sleeping filter may hold at 0 V; at L=0.15 it leaked 1.6 uA there at ff_hot.
xhdr H AMPOFF VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.25 ad=20.3 as=20.3 pd=140.58 ps=140.58
xinp AMPOFF AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn AMPOFF AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R1 = 535 ohm at tt, length chosen to centre the gain between the resistor extremes
xr1p H YP VSS sky130_fd_pr__res_high_po w=5.73 l=8.15
xr1n H YN VSS sky130_fd_pr__res_high_po w=5.73 l=8.15

* R2 = 10 kohm; 2.85 um wide keeps its substrate capacitance off the X pole
xr2ip BBP XP VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2in BBN XN VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2fp YP XP VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
xr2fn YN XN VSS sky130_fd_pr__res_high_po w=2.85 l=86.44
.ends okavi_fb
