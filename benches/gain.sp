* Okavi gain: 5 MHz at -26 dBm into okavi_analog, upper sideband of the 200 MHz LO
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.include $ROOT/benches/okavi_satprobe.sp
.param tone=5meg
* -26 dBm is 22.4 mV peak differential at the pins; the filter's 500 ohm loses 5% into R2
.param side={0.0112*1.05}

vdd VDD 0 {vdd}
vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} {tone})
vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} {tone})
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture
xsat_tail xfix.xdut.s xfix.xdut.ntail 0 0 okavi_satprobe w=80 l=0.8

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn) v(bbp) v(bbn) i(vdd) v(vdd) v(xfix.xdut.lop) v(xfix.xdut.lon)
save v(xfix.xdut.s) v(xfix.xdut.vsref) @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 350n 0 30p
wrdata gain.dat v(rfp) v(rfn) v(bbp) v(bbn)
meas tran idd avg i(vdd) from=150n to=350n
let vsup = v(vdd)[0]
let power = -idd*vsup*1e3
if power gt 0
  echo "power_mw = $&power"
end

* quad gate crossing over the last LO periods
let lowest = vsup
let found = 0
let k = 1
while k <= 8
  let tcross = -1
  meas tran tcross when v(xfix.xdut.lop)=v(xfix.xdut.lon) td=310n cross=$&k
  if tcross gt 0
    meas tran vcross find v(xfix.xdut.lop) at=tcross
    let found = found + 1
    if vcross lt lowest
      let lowest = vcross
    end
  end
  let k = k + 1
end
if found = 8
  echo "lo_cross_v = $&lowest"
end

* S against VSREF, and the tails' saturation margin
let s_diff = v(xfix.xdut.s) - v(xfix.xdut.vsref)
let s_err = 1
meas tran s_err avg s_diff from=150n to=350n
if abs(s_err) lt 1
  let s_vsref_mv = s_err * 1e3
  echo "s_vsref_mv = $&s_vsref_mv"
end
let tail_sat = @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vdsat]
let tail_min = -10
meas tran tail_min min tail_sat from=150n to=350n
if tail_min gt -10
  let tail_margin_mv = tail_min * 1e3
  echo "tail_margin_mv = $&tail_margin_mv"
end

rusage time
.endc
.end
