* okavi_lodrv testbench: quad gate drive, crossing level, hold and supply current
.option num_threads=1
.csparam vsup={vdd}

* supply
vdd vdd 0 {vdd}

* LO from a 50 ohm source, running from the start
vlo lo_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rlo lo_source lo 50

* LO_EN from the sequencer's kit buffer, low for the first 100 ns
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source lo_en 300

xdut vdd 0 lo lo_en lop lon okavi_lodrv

* quad switches, two per phase, with their drains and sources held
vrf rf 0 {vdd-0.25}
vcd cd 0 0.65
xquad_p1 rf lop cd 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xquad_p2 rf lop cd 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xquad_n1 rf lon cd 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xquad_n2 rf lon cd 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
cwire_p lop 0 30f
cwire_n lon 0 30f

.tran 2p 177n 0 10p
.save v(lo) v(lop) v(lon) i(vdd)

.control
run

let half = vsup/2
let low20 = 0.2*vsup
let high80 = 0.8*vsup
let failed = 0

* power-down, ten whole LO periods with LO_EN low
let idd_off = 1
meas tran idd_off avg i(vdd) from=41n to=91n
let hold_p = -1
meas tran hold_p min v(lop) from=41n to=99n
let hold_n = -1
meas tran hold_n min v(lon) from=41n to=99n

* higher phase around the enable edge
let upper = 0.5*(v(lop)+v(lon)+abs(v(lop)-v(lon)))
let wake = -1
meas tran wake min upper from=99n to=120n

* enabled from 151 ns, 50 ns after LO_EN is high
let idd_on = 1
meas tran idd_on avg i(vdd) from=156n to=176n

* crossings over four periods, the lowest counts
let cross_v = vsup
let count = 0
let k = 1
while k le 8
  let vk = -1
  meas tran vk find v(lop) when v(lop)=v(lon) cross=$&k td=151n
  if vk gt 0
    if vk lt cross_v
      let cross_v = vk
    end
    let count = count + 1
  end
  let k = k + 1
end

* LOP edges
let rise = -1
meas tran rise trig v(lop) val=$&low20 rise=1 td=156n targ v(lop) val=$&high80 rise=1 td=156n
let fall = -1
meas tran fall trig v(lop) val=$&high80 fall=1 td=156n targ v(lop) val=$&low20 fall=1 td=156n

* like edges against the LO edge that started them, so the designed overlap drops out
let up_lo = -1
meas tran up_lo when v(lo)=$&half rise=1 td=156n
let down_lo = -1
meas tran down_lo when v(lo)=$&half fall=1 td=156n
let p_up = -1
meas tran p_up when v(lop)=$&half rise=1 td=156n
let p_down = -1
meas tran p_down when v(lop)=$&half fall=1 td=156n
let p_next = -1
meas tran p_next when v(lop)=$&half rise=2 td=156n
let n_up = -1
meas tran n_up when v(lon)=$&half rise=1 td=156n
let n_down = -1
meas tran n_down when v(lon)=$&half fall=1 td=156n

* checks
* ngspice reads > and < in let and if as redirection, so gt and lt are used throughout.
if idd_off gt 0.5e-6 or idd_off lt -1e-3
  echo "error: power-down current not measured"
  let failed = 1
end
if hold_p lt 0 or hold_n lt 0 or wake lt 0
  echo "error: hold level not measured"
  let failed = 1
end
if idd_on gt 0
  echo "error: enabled current not measured"
  let failed = 1
end
if count lt 8
  echo "error: fewer than eight crossings after enable"
  let failed = 1
end
if rise le 0 or fall le 0
  echo "error: LOP edges not measured"
  let failed = 1
end
if up_lo lt 0 or down_lo lt 0 or p_up lt 0 or p_down lt 0 or p_next lt 0 or n_up lt 0 or n_down lt 0
  echo "error: edge times not measured"
  let failed = 1
end

if failed eq 0
  * LON edges come from the LO edge of the opposite sense
  let start_nr = down_lo
  if n_up lt down_lo
    let start_nr = down_lo - 5e-9
  end
  let start_nf = up_lo
  if n_down lt up_lo
    let start_nf = up_lo - 5e-9
  end
  let skew_r = abs((p_up - up_lo) - (n_up - start_nr))
  let skew_f = abs((p_down - down_lo) - (n_down - start_nf))
  let skew = skew_r
  if skew_f gt skew_r
    let skew = skew_f
  end

  let period = p_next - p_up
  let high_time = p_down - p_up
  if high_time lt 0
    let high_time = high_time + period
  end
  let duty = 100*high_time/period

  let hold = hold_p
  if hold_n lt hold_p
    let hold = hold_n
  end

  let margin = cross_v - (vsup - 0.35)
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  let skew_ps = skew*1e12
  let idd_ma = -idd_on*1e3
  let idd_off_ua = -idd_off*1e6

  echo "lo_cross_v = $&cross_v"
  echo "lo_cross_margin_v = $&margin"
  echo "lo_rise_ps = $&rise_ps"
  echo "lo_fall_ps = $&fall_ps"
  echo "lo_skew_ps = $&skew_ps"
  echo "lo_duty_pct = $&duty"
  echo "lo_hold_v = $&hold"
  echo "lo_wake_min_v = $&wake"
  echo "idd_ma = $&idd_ma"
  echo "idd_off_ua = $&idd_off_ua"
end
rusage time
.endc

.end
