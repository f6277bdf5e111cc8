* Okavi gain: 5 MHz at -26 dBm into okavi_analog, upper sideband of the 200 MHz LO
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.param tone=5meg
* -26 dBm is 22.4 mV peak differential at the pins; the filter's 500 ohm loses 5% into R2
.param side={0.0112*1.05}

vdd VDD 0 {vdd}
vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} {tone})
vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} {tone})
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn) v(bbp) v(bbn) i(vdd) v(vdd) v(xfix.xdut.lop) v(xfix.xdut.lon)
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
rusage time
.endc
.end
