* Okavi output 1 dB compression: single 5 MHz tone, level found by bisection
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.include $ROOT/benches/okavi_satprobe.sp
.param tone=5meg
* pin level in dBm; the filter's 500 ohm loses 5% into R2
.param level=-26
.param side={1.05*0.5*sqrt(0.2)*pwr(10, level/20)}

vdd VDD 0 {vdd}
vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} {tone})
vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} {tone})
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture
xsat_ma xfix.xdut.xcore.dp xfix.xdut.gp xfix.xdut.s 0 okavi_satprobe_unit
xsat_mb xfix.xdut.xcore.dn xfix.xdut.gn xfix.xdut.s 0 okavi_satprobe_unit

.control
* bookkeeping lives in the const plot, because every tran and linearize makes a new current plot
setplot const
let levels = vector(7)
let gains = vector(7)
let outs = vector(7)
let margins = vector(7)
let lo = -16
let hi = 8
let best = 0
let gain0 = 0
let n = 0
while n < 7
  if n = 0
    let level = -26
  else
    let level = (lo + hi) / 2
  end
  alterparam level = $&level
  reset
  save v(rfp) v(rfn) v(bbp) v(bbn)
  save @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vdsat]
  tran 10p 250n 50n 50p
  rusage time

  * least drain-to-saturation margin of a main unit
  let vdsa = @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsb = @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = minimum(vdsa)
  if minimum(vdsb) lt margin
    let margin = minimum(vdsb)
  end
  set margin_now = "$&margin"

  * sideband and tone by a coherent DFT over the 200 ns window
  linearize v(rfp) v(rfn) v(bbp) v(bbn)
  let out = v(rfp) - v(rfn)
  let pin = v(bbp) - v(bbn)
  let usb = 2*sqrt(mean(out*cos(2*pi*205e6*time))^2 + mean(out*sin(2*pi*205e6*time))^2)
  let vin = 2*sqrt(mean(pin*cos(2*pi*5e6*time))^2 + mean(pin*sin(2*pi*5e6*time))^2)
  let gain = 20*log10(usb/vin)
  let pout = 10*log10(usb^2/200/1e-3)
  set gain_now = "$&gain"
  set pout_now = "$&pout"

  setplot const
  let levels[$&n] = level
  let gains[$&n] = $gain_now
  let outs[$&n] = $pout_now
  let margins[$&n] = $margin_now
  if n = 0
    let gain0 = $gain_now
  else
    if $gain_now gt gain0 - 1
      let lo = level
      let best = n
    else
      let hi = level
    end
  end
  let n = n + 1
end
print levels gains outs margins
if hi = 8
  echo "note: no compression of 1 dB up to 8 dBm at the pins"
end
let result = outs[$&best]
let drain = margins[$&best]*1000
echo "op1db_dbm = $&result"
echo "drain_margin_mv = $&drain"
.endc
.end
