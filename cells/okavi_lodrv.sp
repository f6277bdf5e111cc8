* okavi_lodrv: LO gate, matched inverter chains and high-overlap output stage
.subckt okavi_lodrv VDD VSS LO LO_EN LOP LON

* Every PMOS that is off in power-down is drawn at l=0.18, because a 0.15 um pfet_01v8
* leaks about 57 nA/um at ff_hot against about 1.4 nA/um at 0.18 um.

* enable inverter
xen_p en_b LO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, small
xen_n en_b LO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* LO gate, P phase
* LO sits inside the stacks, so its gate charge never reaches a supply node. The hold device
* pulls gate_p low while disabled, which leaves LOP high. The off PMOS dummy matches the drain
* load of the N phase gate.
xgp_pe gup_p en_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pull-up, 3x NMOS for equal edges
xgp_pl gate_p LO gup_p VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pull-up, 3x NMOS for equal edges
xgp_nl gate_p LO gdn_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 50 ps into the buffer inverter
xgp_ne gdn_p LO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the LO device
xgp_hold gate_p en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds against LO coupling, 0.13 V ripple at ff_hot
xgp_dummy gate_p VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches the drain of xgn_hold, always off

* LO gate, N phase
* Same stacks, but the hold device pulls gate_n high, which leaves LON high.
xgn_pe gup_n en_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xgp_pe
xgn_pl gate_n LO gup_n VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xgp_pl
xgn_nl gate_n LO gdn_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xgp_nl
xgn_ne gdn_n LO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xgp_ne
xgn_hold gate_n LO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ on in power-down, 3x the NMOS hold against LO coupling
xgn_dummy gate_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the drain of xgp_hold, always off

* buffer inverters
xbp_p buf_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the TG and predrivers
xbp_n buf_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the TG and predrivers
xbn_p buf_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xbp_p
xbn_n buf_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xbp_n

* delay match
* The always-on TG of the P phase stands in for the extra inverter of the N phase. Both sit
* two stages before the output, where a rising output edge passes the TG's PMOS and the
* inverter's PMOS, so the two phases track over corners.
xtg_n mid_p VDD buf_p VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 25 ps into the predrivers
xtg_p mid_p VSS buf_p VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x NMOS for equal edges
xin_p mid_n buf_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rising delay equal to the TG at tt
xin_n mid_n buf_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ falling delay equal to the TG at tt

* predrivers, P phase
* The output PMOS gate falls fast. The output NMOS gate rises slowly through a weak PMOS,
* which delays the falling output edge and sets the crossing near VDD - 0.16 V at tt.
xpgp_p pg_p mid_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the output PMOS off ahead of the NMOS
xpgp_n pg_p mid_p VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast output rise, 40 fF gate
xngp_p ng_p mid_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow, sets the overlap
xngp_n ng_p mid_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the output NMOS off ahead of the PMOS

* predrivers, N phase
xpgn_p pg_n mid_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpgp_p
xpgn_n pg_n mid_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpgp_n
xngn_p ng_n mid_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xngp_p
xngn_n ng_n mid_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xngp_n

* output stages
* The output PMOS stays at l=0.15 because it is on in power-down and only its drive counts.
xop_p LOP pg_p VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 70 ps rise into two W=60 gates and 30 fF
xop_n LOP ng_p VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ under 100 ps fall, weaker on purpose
xon_p LON pg_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xop_p
xon_n LON ng_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xop_n

.ends okavi_lodrv
