* Okavi amplifier A: fully differential NMOS-input folded cascode, CMFB through the converters' S
.subckt okavi_amp VDD VSS XP XN GP GN S VSREF VBN VBP AMPON
* input pair, 75 uA each at gm/ID 16; L=0.3 keeps the X pole far above the loop's unity gain
xm1 FN XP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 FP XN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 15 VBN units
xmt TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* local PMOS reference: two VBN units into a low-density diode
xnr PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 75 uA for the pair and 55 uA for the branch at 1 uA/um, so VDSAT stays near 0.12 V
xp1 FN PB VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=0.5 ad=37.7 as=37.7 pd=260.58 ps=260.58
xp2 FP PB VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=0.5 ad=37.7 as=37.7 pd=260.58 ps=260.58

* cascodes, 50 uA per branch; L=0.15 for the lower PMOS threshold
xpc1 GN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpc2 GP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnc1 GN VBNC NBN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc2 GP VBNC NBP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sinks
xns1 NBN VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xns2 NBP VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CMFB amplifier: PMOS pair compares S with VSREF near 0.25 V
* The pair's offset moves S directly, so the pair is large (offset about 4 mV sigma at tt).
* One VBP unit keeps VSG low, so the tail stays saturated at ss_cold.
xpct CT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs VCS S CT VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcr VCM VSREF CT VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load near the sinks' current per square, so VCM sits near VCS
* The pair no longer feeds diodes, because then the sinks' need set its split and S sat
* 60 to 110 mV below VSREF.
xnd1 VCS VCS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38
xnd2 VCM VCS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38

* Miller capacitors around the sinks, 290 fF each
* They set the common-mode crossover near 15 MHz at tt. Larger ones load GP and GN and
* cost differential loop gain.
xcc1 GN VCM sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc2 GP VCM sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* cascode bias: dense diodes put the current sources about one VDSAT into saturation
xnbp VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PMOS diode is W=2 so that VBPC splits the headroom above GP and GN evenly between the
* folding sources and the cascodes at 1.62 V and 85 C, where the outputs sit highest.
xpbd VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbd VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* power-down: gates to VSS so the converters carry nothing
xinp AMPOFF AMPON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn AMPOFF AMPON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 GN AMPOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 GP AMPOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okavi_amp
