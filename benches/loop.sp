* Okavi replica loop stability: Middlebrook double injection at the converter gates
.include $ROOT/benches/okavi_bench.sp

vdd VDD 0 {vdd}
vbbp bbsp 0 {vdd/2}
vbbn bbsn 0 {vdd/2}
rfiltp bbsp BBP 500
rfiltn bbsn BBN 500
xlo LO 0 okavi_lo
xib IBIAS 0 okavi_ibias
ren_bias VDD BIAS_EN 1k
ren_amp VDD AMP_EN 1k
ren_lo VDD LO_EN 1k

* okavi_analog opened between amplifier A and the converter gates
xbias VDD 0 IBIAS BIAS_EN AMP_EN AMPON NTAIL VSREF VBN VBP TAILS_ON okavi_bias
xamp VDD 0 XP XN GPA GNA S VSREF VBN VBP AMPON okavi_amp
xcore VDD 0 GP GN S NTAIL LOP LON RFP RFN YP YN okavi_core
xfb VDD 0 BBP BBN XP XN YP YN AMPON GT0 GT1 GT2 GT3 GT4 okavi_fb
xlodrv VDD 0 LOS LO_EN LOP LON okavi_lodrv
xtrim VDD 0 NTAIL AMPON YP YN CT0 CT1 CT2 CT3 CT4 CT5 CT6 okavi_trim
xcodes CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive
cw_gpa GPA 0 5f
cw_gna GNA 0 5f
cw_gp GP 0 5f
cw_gn GN 0 5f
cw_xp XP 0 10f
cw_xn XN 0 10f
cw_yp YP 0 10f
cw_yn YN 0 10f
cw_s S 0 10f
cw_ntail NTAIL 0 20f
cw_tails_on TAILS_ON 0 20f
xload RFP RFN VDD 0 okavi_rfload
* LO held low, so the quad sits in one of its switching states
rlos LOS 0 50

* probes: series voltage and shunt current injection on each gate line
vzp GP GPA dc 0 ac 0
vzn GN GNA dc 0 ac 0
izp 0 GP dc 0 ac 0
izn 0 GN dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* loop gain T = (Tv Ti - 1) / (2 + Tv + Ti)
* differential
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 100k 10g
let tvd = -(v(gpa) - v(gna)) / (v(gp) - v(gn))
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 100k 10g
let idiff = i(vzp) - i(vzn)
let tid = idiff / (1 - idiff)
let td = (ac1.tvd * tid - 1) / (2 + ac1.tvd + tid)
let td_db = db(td)
let td_ph = 180/pi*cph(td)
wrdata loop_diff.dat td_db td_ph
meas ac ugf_diff_hz when td_db=0 fall=1
meas ac phase_diff find td_ph at=ugf_diff_hz
meas ac gain_6mhz_db find td_db at=6e6
let pm = 180 + phase_diff
echo "pm_deg = $&pm"

* common mode
alter izp ac = 0
alter izn ac = 0
alter vzp ac = 0.5
alter vzn ac = 0.5
ac dec 40 100k 10g
let tvc = -(v(gpa) + v(gna)) / (v(gp) + v(gn))
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = 0.5
ac dec 40 100k 10g
let isum = i(vzp) + i(vzn)
let tic = isum / (1 - isum)
let tc = (ac3.tvc * tic - 1) / (2 + ac3.tvc + tic)
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
wrdata loop_cm.dat tc_db tc_ph
meas ac ugf_cm_hz when tc_db=0 fall=1
meas ac phase_cm find tc_ph at=ugf_cm_hz
let cpm = 180 + phase_cm
echo "cmfb_pm_deg = $&cpm"
rusage time
.endc
.end
