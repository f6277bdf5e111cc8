okavi_fb gain trim: loop conductance at Y over the gain codes, wake-up and power-down
.include $ROOT/cells/okavi_fb.sp

.option num_threads=1 noinit
.param dy=1m
.csparam dy_c={dy}
.csparam vdd_c={vdd}

* X and Y held where the loop puts them
vdd VDD 0 {vdd}
vbbp BBP 0 {vdd/2}
vbbn BBN 0 {vdd/2}
vxp XP 0 0.9
vxn XN 0 0.9
vyp YP 0 {vdd-0.16}
vyn YN 0 {vdd-0.16}
vampon AMPON 0 {vdd}
vgt0 GT0 0 0
vgt1 GT1 0 0
vgt2 GT2 0 0
vgt3 GT3 0 0
vgt4 GT4 0 0
xdut VDD 0 BBP BBN XP XN YP YN AMPON GT0 GT1 GT2 GT3 GT4 okavi_fb

* wake-up at GT = +15, every segment on
vwake_yp wake_yp 0 {vdd-0.16}
vwake_yn wake_yn 0 {vdd-0.16}
vwake wake_ampon 0 pwl(0 0 20n 0 21n {vdd})
xwake VDD 0 BBP BBN XP XN wake_yp wake_yn wake_ampon VDD VDD VDD VDD 0 okavi_fb

* power-down on its own supply
* The baseband pins are held at VSS, as a sleeping filter may do, and every gain code
* input is driven 0.36 V below VDD through 1 kohm.
vsleep VSLEEP 0 {vdd}
vhigh high_source 0 {vdd-0.36}
vhigh_meter high_source high 0
rgt0 high SGT0 1k
rgt1 high SGT1 1k
rgt2 high SGT2 1k
rgt3 high SGT3 1k
rgt4 high SGT4 1k
xsleep VSLEEP 0 0 0 sleep_xp sleep_xn sleep_yp sleep_yn 0 SGT0 SGT1 SGT2 SGT3 SGT4 okavi_fb

.control
let g = vector(32)
let di_up = 0
let di_down = 0
let s = 0
while s < 32
  * segment code s = GT + 16, GT4 is its inverted top bit
  let b0 = s - 2*floor(s/2)
  let b1 = floor(s/2) - 2*floor(s/4)
  let b2 = floor(s/4) - 2*floor(s/8)
  let b3 = floor(s/8) - 2*floor(s/16)
  let b4 = 1 - floor(s/16)
  let v0 = b0*vdd_c
  let v1 = b1*vdd_c
  let v2 = b2*vdd_c
  let v3 = b3*vdd_c
  let v4 = b4*vdd_c
  alter vgt0 dc = $&v0
  alter vgt1 dc = $&v1
  alter vgt2 dc = $&v2
  alter vgt3 dc = $&v3
  alter vgt4 dc = $&v4
  let yhi = vdd_c - 0.16 + dy_c
  let ylo = vdd_c - 0.16 - dy_c

  * YP up and YN down, then the other way
  * The differences go to the constant plot, because the next op starts a new plot.
  alter vyp dc = $&yhi
  alter vyn dc = $&ylo
  op
  let const.di_up = i(vyp) - i(vyn)
  alter vyp dc = $&ylo
  alter vyn dc = $&yhi
  op
  let const.di_down = i(vyp) - i(vyn)
  destroy all
  setplot const
  let g[s] = (di_up - di_down)/(4*dy_c)
  let s = s + 1
end

* table, conductance per side as current into the cell at Y
let g = -g
let g0 = g[16]
let db = 20*log10(g/g0)
let code = vector(32) - 16
let step_pct = 100*(g[1,31] - g[0,30])/g0
let step_db = db[1,31] - db[0,30]
echo "code g_ms db"
let k = 0
while k < 32
  let c = code[k]
  let gk = 1e3*g[k]
  let dk = db[k]
  echo "$&c $&gk $&dk"
  let k = k + 1
end

* figures
let g_code0_ms = 1e3*g0
let g_min_ms = 1e3*g[0]
let g_max_ms = 1e3*g[31]
let gain_min_db = db[0]
let gain_max_db = db[31]
let unit_us = 1e6*(g[31] - g[0])/31
let step_min_pct = vecmin(step_pct)
let step_max_pct = vecmax(step_pct)
let step_min_db = vecmin(step_db)
let step_max_db = vecmax(step_db)
echo "g_code0_ms = $&g_code0_ms"
echo "g_min_ms = $&g_min_ms"
echo "g_max_ms = $&g_max_ms"
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "unit_us = $&unit_us"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"

* switch shares at GT = +15 with Y at rest
alter vgt0 dc = $&vdd_c
alter vgt1 dc = $&vdd_c
alter vgt2 dc = $&vdd_c
alter vgt3 dc = $&vdd_c
alter vgt4 dc = 0
let yrest = vdd_c - 0.16
alter vyp dc = $&yrest
alter vyn dc = $&yrest
op
let share = vector(10)
let share[0] = (v(xdut.h) - v(xdut.h1p))/(v(xdut.h1p) - v(yp))
let share[1] = (v(xdut.h) - v(xdut.h1n))/(v(xdut.h1n) - v(yn))
let share[2] = (v(xdut.h) - v(xdut.h2p))/(v(xdut.h2p) - v(yp))
let share[3] = (v(xdut.h) - v(xdut.h2n))/(v(xdut.h2n) - v(yn))
let share[4] = (v(xdut.h) - v(xdut.h4p))/(v(xdut.h4p) - v(yp))
let share[5] = (v(xdut.h) - v(xdut.h4n))/(v(xdut.h4n) - v(yn))
let share[6] = (v(xdut.h) - v(xdut.h8p))/(v(xdut.h8p) - v(yp))
let share[7] = (v(xdut.h) - v(xdut.h8n))/(v(xdut.h8n) - v(yn))
let share[8] = (v(xdut.h) - v(xdut.h16p))/(v(xdut.h16p) - v(yp))
let share[9] = (v(xdut.h) - v(xdut.h16n))/(v(xdut.h16n) - v(yn))
let switch_share_pct = 100*vecmax(share)
echo "switch_share_pct = $&switch_share_pct"

* wake-up and power-down
* A failed meas keeps the old value, so each time starts at 1 s and a gate that never
* falls shows as a settling time of a second.
save v(xwake.seg1_n) v(xwake.seg2_n) v(xwake.seg4_n) v(xwake.seg8_n) v(xwake.seg16_n) v(xsleep.seg1_n) v(xsleep.seg2_n) v(xsleep.seg4_n) v(xsleep.seg8_n) v(xsleep.seg16_n) i(vsleep) i(vhigh_meter)
tran 0.1n 200n
let vlow = 0.1*vdd_c
let t1 = 1
let t2 = 1
let t4 = 1
let t8 = 1
let t16 = 1
meas tran t1 when v(xwake.seg1_n)=vlow fall=1
meas tran t2 when v(xwake.seg2_n)=vlow fall=1
meas tran t4 when v(xwake.seg4_n)=vlow fall=1
meas tran t8 when v(xwake.seg8_n)=vlow fall=1
meas tran t16 when v(xwake.seg16_n)=vlow fall=1
let settle = vector(5)
let settle[0] = t1
let settle[1] = t2
let settle[2] = t4
let settle[3] = t8
let settle[4] = t16
let settle_ns = 1e9*(vecmax(settle) - 20.5n)
echo "settle_ns = $&settle_ns"
meas tran i_sleep avg i(vsleep) from=100n to=200n
meas tran i_high avg i(vhigh_meter) from=100n to=200n
let gates = vector(5)
let gates[0] = v(xsleep.seg1_n)[length(time) - 1]
let gates[1] = v(xsleep.seg2_n)[length(time) - 1]
let gates[2] = v(xsleep.seg4_n)[length(time) - 1]
let gates[3] = v(xsleep.seg8_n)[length(time) - 1]
let gates[4] = v(xsleep.seg16_n)[length(time) - 1]
let pd_gate_min_v = vecmin(gates)
let pd_vdd_na = -1e9*i_sleep
let pd_gt_na = -1e9*i_high
let pd_total_na = pd_vdd_na + pd_gt_na
echo "pd_gate_min_v = $&pd_gate_min_v"
echo "pd_vdd_na = $&pd_vdd_na"
echo "pd_gt_na = $&pd_gt_na"
echo "pd_total_na = $&pd_total_na"
rusage time
.endc
.end
