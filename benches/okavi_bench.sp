* Okavi bench environment: RF load, IBIAS source, LO source
* next stage: 100 ohm differential, 1 pF per side, RF chokes of Q 10 at 200 MHz
.subckt okavi_rfload RFP RFN VDD VSS
lchp VDD chp 1u
rchp chp RFP 126
lchn VDD chn 1u
rchn chn RFN 126
rload RFP RFN 100
cloadp RFP VSS 1p
cloadn RFN VSS 1p
.ends okavi_rfload

* Host's bias source: a PMOS mirror on its own supply at VDD, so the pin never rises above
* VDD and floats up to it in power-down. ibias carries the +/-10% tolerance. A host whose
* source starts late sets ibias_on, the time at which its reference rises over 50 ns.
.param ibias=20u
.param ibias_on=0
.param ibias_before={ibias_on > 0 ? 0 : ibias}
.param ibias_from={max(ibias_on, 1n)}
.subckt okavi_ibias IBIAS VSS
vsource source VSS {vdd}
iref ref VSS pwl(0 {ibias_before} {ibias_from} {ibias_before} {ibias_from + 50n} {ibias})
xdiode ref ref source source sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout IBIAS ref source source sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pad, bond and route to the pin
cpin IBIAS VSS 1p
.ends okavi_ibias

* 200 MHz LO, 100 ps edges, 50 ohm
.subckt okavi_lo LO VSS
vlo losrc VSS pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rlo losrc LO 50
.ends okavi_lo

* okavi_analog with every enable held high, fed from the filter's source nodes
.subckt okavi_fixture BBSP BBSN BBP BBN RFP RFN VDD VSS
rfiltp BBSP BBP 500
rfiltn BBSN BBN 500
xlo LO VSS okavi_lo
xib IBIAS VSS okavi_ibias
* enables held high through the buffer's output resistance
ren_bias VDD BIAS_EN 1k
ren_amp VDD AMP_EN 1k
ren_lo VDD LO_EN 1k
xdut VDD VSS BBP BBN LO IBIAS RFP RFN BIAS_EN AMP_EN LO_EN TAILS_ON okavi_analog
* the sequencer's synchroniser input and its wire
ctails TAILS_ON VSS 20f
xload RFP RFN VDD VSS okavi_rfload
.ends okavi_fixture
