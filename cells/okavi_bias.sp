* okavi_bias: beta-multiplier bias, IBIAS input with tail gate ramp, VSREF
.subckt okavi_bias VDD VSS IBIAS BIAS_EN AMP_EN AMPON NTAIL VSREF VBN VBP TAILS_ON

* Every PMOS in the logic has L = 0.35 because a 0.15 um pfet_01v8 leaks about
* 50 nA/um at ff_hot, which alone would break the 0.1 uA power-down budget.

* AMP_EN buffer, whose output amp_en is the port itself (names ignore case), so it latches AMP_EN
XI1P amp_en_n AMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI1N amp_en_n AMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI2P amp_en amp_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI2N amp_en amp_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* AMPON = AMP_EN or tail line still up
XG1PA ampon_i amp_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG1PB ampon_i up_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XG1NA ampon_i amp_en_n g1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XG1NB g1 up_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XI3P ampon_n ampon_i VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ taper to the output stage
XI3N ampon_n ampon_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ taper to the output stage
XI4P AMPON ampon_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 60 fF in about 1 ns
XI4N AMPON ampon_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 60 fF in about 1 ns

* internal enable = BIAS_EN or AMPON
XG2PA g2 BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
XG2PB on_n ampon_i g2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
XG2NA on_n BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XG2NB on_n ampon_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XI5P on on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XI5N on on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* beta multiplier, K = 4
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit of amplifier A, 10 uA
XMP2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, matched to XMP1
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit of amplifier A, 10 uA
XMN2A VBP VBN rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit, K = 4
XMN2B VBP VBN rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit, K = 4
XMN2C VBP VBN rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit, K = 4
XMN2D VBP VBN rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS unit, K = 4
XRB rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=17.5  $ 8.7 kohm sets gm = 1/R and 10 uA at tt

* power-down switches
XSWN VBN on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds VBN at VSS
XSWP VBP on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds VBP at VDD

* start-up
* XSU pulls VBP down until VBN has passed the trip of XSUS, which sits below
* the settled VBN at every corner. It hangs from VSS and not from VBN because a
* VBP-to-VBN start-up device locked the loop in a false state at ss_cold.
XSUP kick on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, 1.4 uA while enabled
XSUS kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trip well above the pull-up
XSUR kick on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds kick low in power-down
XSU VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tens of uA into 1.6 pF on VBP

* IBIAS input diode
* The switch sits in the diode's drain-to-gate link, where it carries no DC, so the pin sits
* at the bare diode's VGS. In power-down it opens and XIBH holds the gate line at VSS, so
* the pin draws only leakage and floats up to the host source's compliance.
XIB IBIAS ib VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ tail unit / 25; L=0.8 keeps the ratio within 5% over corners
XIBN IBIAS on ib VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for leakage with the whole supply across it
XIBP IBIAS on_n ib VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ conducts at ss_cold, where the NMOS is off at 0.83 V
XIBH ib on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate line at VSS in power-down

* tail line ramp
* The ramp draws its charge from the pin, because the input switch is weak at ss_cold and
* drawing it from the gate line lifted the pin by 0.26 V for half a microsecond. The NMOS
* of the gate is wide because at ss_cold, 1.62 V, it passes the 0.83 V diode level barely
* above threshold. XRR then sets the ramp.
XTGN ramp amp_en IBIAS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ settles NTAIL at ss_cold
XTGP ramp amp_en_n IBIAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ helps at ff_hot
XRR ramp NTAIL VSS sky130_fd_pr__res_high_po w=0.69 l=30.7  $ 15 kohm into about 5 pF of tails, 135 to 160 ns rise
XTD NTAIL amp_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 210 ns fall

* tail-off detector
* XDN is one twenty-fifth of a tail unit and XDP sources about 0.6 uA, so up_n
* starts to rise near 3% of the tail current. With the gate delays AMPON falls
* when the tails carry 0.5 to 1.6% of their current.
XDP up_n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ threshold current, 0.6 uA at tt
XDN up_n NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ tail unit / 25
XDH up_n on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds up_n high in power-down

* tail-on flag for the sequencer
* A second tail copy pulls against half a multiplier unit, so TAILS_ON rises when the tails
* carry a quarter to a half of their current (24 to 46% over the corners). The sequencer
* holds lo_en, and so READY, until it has seen the flag, so a late or missing IBIAS gives no READY.
XFP tails_n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of XMP1, 5 uA at tt
XFN tails_n NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ tail unit / 25
XFH tails_n on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flag low in power-down
XFIP TAILS_ON tails_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XFIN TAILS_ON tails_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic

* VSREF from a copy of IBIAS
* VSREF must track the tail VDSAT, which moves with process and temperature but not
* with the resistor corner. A long diode at seven times the tail's current per square
* drives a follower at the tail's own density, so the difference of their VGS sets
* VSREF about 50 to 115 mV above the tail VDSAT at every corner.
XRC rc ib VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ copy of IBIAS; narrower copies ran 10 to 30% low
XRS rp on rc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable, small drop
XRP1 rp rp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low VSG leaves headroom at ss_cold
XRP2 vsd rp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matched to XRP1
XRH rp on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror off in power-down
XVH vsd on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ follower off in power-down; left floating it leaked 16 nA at ff_hot
XVD vsd vsd VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=5.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ its length sets the margin, about 50 to 115 mV over the corners
XVF VDD vsd VSREF VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ tail density
XVS VSREF ib VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ copy of IBIAS
XVP VSREF on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds VSREF at VSS in power-down

.ends okavi_bias
