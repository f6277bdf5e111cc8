* Okavi converter core: eight main units, one replica unit, tails, quad, replica switches
* Unit: source-coupled pair with res_high_po degeneration, tail at the shared source S
.subckt okavi_unit VSS GP GN S NTAIL DP DN
* pair at 6.25 uA/um, gm/ID about 12 at rest; L=0.5 for rds, so main and replica copy
xma DP GP SA VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb DN GN SB VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 100 ohm degeneration, 50 mV at full steering; 200 ohm cost the drains their headroom at IBIAS + 10%
xra SA S VSS sky130_fd_pr__res_high_po w=5.73 l=1.12
xrb SB S VSS sky130_fd_pr__res_high_po w=5.73 l=1.12
* tail 25 x IBIAS at 6.25 uA/um; L=0.8, because at L=0.5 the narrow reference put the ratio 17% high at ss_cold
xmt S NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends okavi_unit

.subckt okavi_core VDD VSS GP GN S NTAIL LOP LON RFP RFN YP YN
* main converter
xu1 VSS GP GN S NTAIL DP DN okavi_unit
xu2 VSS GP GN S NTAIL DP DN okavi_unit
xu3 VSS GP GN S NTAIL DP DN okavi_unit
xu4 VSS GP GN S NTAIL DP DN okavi_unit
xu5 VSS GP GN S NTAIL DP DN okavi_unit
xu6 VSS GP GN S NTAIL DP DN okavi_unit
xu7 VSS GP GN S NTAIL DP DN okavi_unit
xu8 VSS GP GN S NTAIL DP DN okavi_unit

* replica
xur VSS GP GN S NTAIL RDP RDN okavi_unit

* quad, sized for 3 mA at the 1 dB point with the drains above 0.6 V at ss_cold; W=60 rather
* than 48 lifts the converter drains by about 20 mV at IBIAS + 10%, 1.62 V, 85 C
xq1 RFP LOP DP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq2 RFN LON DP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq3 RFN LOP DN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq4 RFP LON DN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* replica switches, one eighth of an on quad switch, gates held at VDD
xsp YP VDD RDP VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsn YN VDD RDN VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends okavi_core
