* okavi_por: supply detector that holds the sequencer's enable low until VDD is up
.subckt okavi_por VDD VSS EN EN_SEQ

* EN buffer
XEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* detector
* XPD outruns the long pull-down once VDD passes about one PMOS threshold. From about 0.6 V
* (0.86 V at ss_cold) up to that point the pull-down wins and holds up low, so the flops are
* reset while they can already switch. Lower down, XPD's larger subthreshold current lets up
* follow VDD, but no gate has a defined output there. XPD's gate is EN's inverse, so the
* detector draws only leakage in power-down and follows EN within 2 ns.
XPD up enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 75 times the W/L of the pull-down
XNDA up VDD nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2.9 to 4.2 uA with EN high; one of L = 20 fails the ss model check
XNDB nd VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2.9 to 4.2 uA with EN high; one of L = 20 fails the ss model check
XPH up ensb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hysteresis once EN_SEQ is high

* EN_SEQ = EN and up
XNAP1 ensb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XNAP2 ensb up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XNAN1 ensb EN nand1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XNAN2 nand1 up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XOIP EN_SEQ ensb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ nine resets and the REF gate, about 30 fF
XOIN EN_SEQ ensb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nine resets and the REF gate, about 30 fF
.ends okavi_por
