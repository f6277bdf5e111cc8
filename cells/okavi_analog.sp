* Okavi analog level: the six leaf blocks with estimated wire loads
.subckt okavi_analog VDD VSS BBP BBN LO IBIAS RFP RFN BIAS_EN AMP_EN LO_EN TAILS_ON
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4
xbias VDD VSS IBIAS BIAS_EN AMP_EN AMPON NTAIL VSREF VBN VBP TAILS_ON okavi_bias
xamp VDD VSS XP XN GP GN S VSREF VBN VBP AMPON okavi_amp
xcore VDD VSS GP GN S NTAIL LOP LON RFP RFN YP YN okavi_core
xfb VDD VSS BBP BBN XP XN YP YN AMPON GT0 GT1 GT2 GT3 GT4 okavi_fb
xlodrv VDD VSS LO LO_EN LOP LON okavi_lodrv
xtrim VDD VSS NTAIL AMPON YP YN CT0 CT1 CT2 CT3 CT4 CT5 CT6 okavi_trim

* Wiring between the blocks, which no layout covers yet, at 0.1 fF/um of metal over substrate.
* The drawn core's own wiring (about 140 fF on each gate line, 230 fF on S) comes with its
* extracted netlist, so these are only the runs from the neighbouring blocks to its edge.
cw_gp GP VSS 10f
cw_gn GN VSS 10f
cw_xp XP VSS 10f
cw_xn XN VSS 10f
cw_yp YP VSS 10f
cw_yn YN VSS 10f
cw_s S VSS 10f
cw_ntail NTAIL VSS 20f
cw_lop LOP VSS 10f
cw_lon LON VSS 10f
cw_rfp RFP VSS 40f
cw_rfn RFN VSS 40f
cw_vsref VSREF VSS 10f
cw_vbn VBN VSS 20f
cw_vbp VBP VSS 20f
cw_ampon AMPON VSS 10f
.ends okavi_analog
