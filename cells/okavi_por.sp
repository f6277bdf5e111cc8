* okavi_por: supply detector that holds the sequencer's enable low until VDD is up, and
* after every dip of VDD, whatever its edge rate
.subckt okavi_por VDD VSS EN EN_SEQ

* EN buffer
XEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* Level detector, for slow ramps
* XPD outruns the long pull-down once VDD passes about one PMOS threshold. From about 0.6 V
* (0.8 V at ss_cold) up to that point the pull-down wins and holds up low, so the flops are
* reset while they can already switch. Lower down, XPD's larger subthreshold current lets up
* follow VDD, but no gate has a defined output there. XPD's gate is EN's inverse, so the
* detector draws only leakage in power-down and follows EN within 2 ns. On a fast dip the
* pull-down has no time to empty up, which is what H, D and T below are for.
XPD up enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 75 times the W/L of the pull-down
XNDA up VDD nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2.9 to 4.2 uA with EN high; one of L = 20 fails the ss model check
XNDB nd VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2.9 to 4.2 uA with EN high; one of L = 20 fails the ss model check
XPH up ensb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hysteresis once EN and up are high

* ensb = not (EN and up)
XNAP1 ensb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XNAP2 ensb up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XNAN1 ensb EN nand1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XNAN2 nand1 up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series

* Held supply H
* H follows VDD through 1.0 to 1.5 Mohm (two L = 16 PMOS with their gates at VSS) onto 0.28 pF,
* a time constant of 0.3 to 0.55 us, so it keeps most of the old supply while VDD falls in a few
* hundred ns. The series switch XHC opens once the dip flag D is up, and H then holds through
* the dip. Every well is H, so H cannot drain into a falling VDD through a junction; the
* source junction at VDD charges H to within a diode drop when VDD rises faster than H.
XHL1 hl1 VSS VDD H sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half the charging resistance; L = 20 is the model's limit
XHL2 hl2 VSS hl1 H sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half the charging resistance; L = 20 is the model's limit
XHC H D hl2 H sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch; small gate, so D carries little charge from H
XCH VSS H VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.28 pF gate capacitor, four times the density of a MIM cap

* Dip flag D, powered from H
* XDP raises D to H once VDD is about 0.85 V (ss_cold) to 0.7 V (ff_hot) below H, against the
* long pull-down, whose gate is VDD and which fades as VDD falls. With VDD at 0.4 V at ff_hot
* the pull-down is near its threshold and passes nanoamperes, while XDP has 1.6 V on its gate.
* L = 0.25 gives 17 times the current of L = 0.5 at ss_cold near the threshold and still leaks
* only picoamperes at ff_hot, where L = 0.15 leaks about 0.1 uA.
XDP D VDD H H sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dip comparator
XDNA D VDD dn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak: D carries only two small gates
XDNB dn VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak: D carries only two small gates

* Release timer T
* T charges from VDD through a weak PMOS onto about 70 fF and crosses its inverter's threshold
* about 45 ns after it is let go with VDD up at tt. XTD empties T while D is up, with H's
* swing on its gate even when VDD is at 0 V, and the stack empties it while EN is high and up
* is low, so the release comes at least one timer period after up's threshold on any ramp.
* The timer is slowest near that threshold, where XTP has little overdrive: on a 10 us ramp
* the release comes 0.3 to 0.5 us after up's. With EN low neither path conducts and T stays
* charged, so EN_SEQ follows EN at once.
XTP T VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak charging current, about 1 uA at tt
XCT VSS T VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 70 fF gate capacitor
XTD T D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ outruns XTP a hundredfold
XTS1 T EN ts VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stack: EN high and up low
XTS2 ts ensb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stack: EN high and up low
XTIP tb T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XTIN tb T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* EN_SEQ = not (ensb or tb) = EN and up and timer done
XOP1 on1 tb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ two in series; eleven resets and the REF gate, about 35 fF; L = 0.25 leaks as little as 0.35
XOP2 EN_SEQ ensb on1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ next to the output, so EN finds on1 already at VDD
XON1 EN_SEQ ensb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ eleven resets and the REF gate, about 35 fF
XON2 EN_SEQ tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ eleven resets and the REF gate, about 35 fF
.ends okavi_por
