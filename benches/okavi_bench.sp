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

* Host's trim register on the macro's supply, through a kit buffer's output resistance.
* ct is the signed carrier code (CT6 set for a negative one), gt the gain code, two's
* complement on five bits; trim_high is the level of a one.
.param ct=0
.param gt=0
.param trim_high={vdd}
.param ct_mag={min(abs(ct), 63)}
.param ct_sign={ct < 0 ? 1 : 0}
.param gt_bits={gt < 0 ? gt + 32 : gt}
.subckt okavi_trimdrive CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 VSS
vct0 ct0s VSS {trim_high*(floor(ct_mag/1) - 2*floor(ct_mag/2))}
vct1 ct1s VSS {trim_high*(floor(ct_mag/2) - 2*floor(ct_mag/4))}
vct2 ct2s VSS {trim_high*(floor(ct_mag/4) - 2*floor(ct_mag/8))}
vct3 ct3s VSS {trim_high*(floor(ct_mag/8) - 2*floor(ct_mag/16))}
vct4 ct4s VSS {trim_high*(floor(ct_mag/16) - 2*floor(ct_mag/32))}
vct5 ct5s VSS {trim_high*(floor(ct_mag/32) - 2*floor(ct_mag/64))}
vct6 ct6s VSS {trim_high*ct_sign}
vgt0 gt0s VSS {trim_high*(floor(gt_bits/1) - 2*floor(gt_bits/2))}
vgt1 gt1s VSS {trim_high*(floor(gt_bits/2) - 2*floor(gt_bits/4))}
vgt2 gt2s VSS {trim_high*(floor(gt_bits/4) - 2*floor(gt_bits/8))}
vgt3 gt3s VSS {trim_high*(floor(gt_bits/8) - 2*floor(gt_bits/16))}
vgt4 gt4s VSS {trim_high*(floor(gt_bits/16) - 2*floor(gt_bits/32))}
rct0 ct0s CT0 1k
rct1 ct1s CT1 1k
rct2 ct2s CT2 1k
rct3 ct3s CT3 1k
rct4 ct4s CT4 1k
rct5 ct5s CT5 1k
rct6 ct6s CT6 1k
rgt0 gt0s GT0 1k
rgt1 gt1s GT1 1k
rgt2 gt2s GT2 1k
rgt3 gt3s GT3 1k
rgt4 gt4s GT4 1k
.ends okavi_trimdrive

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
xtrim CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 VSS okavi_trimdrive
xdut VDD VSS BBP BBN LO IBIAS RFP RFN BIAS_EN AMP_EN LO_EN TAILS_ON
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 okavi_analog
* the sequencer's synchroniser input and its wire
ctails TAILS_ON VSS 20f
xload RFP RFN VDD VSS okavi_rfload
.ends okavi_fixture
