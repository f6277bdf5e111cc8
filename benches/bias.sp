okavi_bias testbench: start-up, tail line ramp, AMPON hold and supply current

.option num_threads=1

* supplies
Vsup vdd 0 {vdd}
Vload vddl 0 {vdd}
Vs s 0 0.25

* bias current from the host's source, the pin starting at VDD
.include $ROOT/benches/okavi_bench.sp
Xib ibias 0 okavi_ibias

* enables, 1 ns edges through 500 ohm
Vbe be_src 0 pwl(0 0 20n 0 21n {vdd} 1200n {vdd} 1201n 0)
Vae ae_src 0 pwl(0 0 420n 0 421n {vdd} 1200n {vdd} 1201n 0)
Rbe be_src bias_en 500
Rae ae_src amp_en 500

Xdut vdd 0 ibias bias_en amp_en ampon ntail vsref vbn vbp tails_on okavi_bias

* TAILS_ON into the sequencer's synchroniser flop and its wire
Xtl tl tails_on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ctl tails_on 0 10f

* nine converter tails, drains at S
Xt1 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt2 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt3 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt4 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt5 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt6 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt7 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt8 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xt9 s ntail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Cwire ntail 0 50f

* amplifier A current sources, one measured unit each and 39 more as gate load
Vnu nu 0 0.6
Xnu nu vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnl vddl vbn 0 0 sky130_fd_pr__nfet_01v8 w=78 l=1 ad=22.62 as=22.62 pd=156.58 ps=156.58
Vpu pu 0 {vdd-0.6}
Xpu pu vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpl 0 vbp vddl vddl sky130_fd_pr__pfet_01v8 w=156 l=1 ad=45.24 as=45.24 pd=312.58 ps=312.58

* CMFB reference input on VSREF, its gate capacitance only
Xc1 vddl vsref vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* AMPON fan-out, about 60 fF
Xa1 ao ampon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa2 ao ampon vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(vdd) v(ibias) v(bias_en) v(amp_en) v(ampon) v(tails_on) v(ntail) v(vsref) v(vbn) v(vbp) i(vsup) i(vnu) i(vpu) i(vs) @m.xt1.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.2n 2000n

* Event times are taken from the vectors, to the 0.2 ns step, so that no
* measure can fail and void the run when the bias does not start.
let tend = 2e-6
let tsettle = 1.15e-6
let half = v(vdd)[0] / 2
let inu = -i(vnu)
let itail = -i(vs)
let vdsat = @m.xt1.msky130_fd_pr__nfet_01v8[vdsat]

* settled state, just before the enables fall
meas tran ifin avg inu from=1100n to=1150n
meas tran ipfin avg i(vpu) from=1100n to=1150n
meas tran vsr avg v(vsref) from=1100n to=1150n
meas tran vnt avg v(ntail) from=1100n to=1150n
meas tran itfin avg itail from=1100n to=1150n
meas tran vds avg vdsat from=1100n to=1150n
meas tran vpin avg v(ibias) from=1100n to=1150n
let idd = -1
meas tran idd avg i(vsup) from=1000n to=1150n

* start-up, last exit from the 5% band before the enables fall
let tbe = vecmin(time + tend * (v(bias_en) lt half))
let window = (tsettle - tbe) * 1e9
let start = window
if ifin gt 1e-6
  let outside = abs(inu - ifin) gt 0.05 * ifin
  let tout = vecmax(time * outside * (time lt tsettle))
  let start = (tout - tbe) * 1e9
end
echo "start_ns = $&start"

* settled outputs
if ifin gt 0
  let ibias_ua = ifin * 1e6
  echo "ibias_ua = $&ibias_ua"
  let ibp_ua = ipfin * 1e6
  echo "ibp_ua = $&ibp_ua"
end
* The margin takes S = VSREF, which amplifier A's CMFB holds to a few mV. The
* gain bench prints the margin with the real S (tail_margin_mv).
if vsr gt 0
  echo "vsref_v = $&vsr"
  echo "tail_vdsat_v = $&vds"
  let margin = (vsr - vds) * 1e3
  echo "vsref_margin_mv = $&margin"
end
if vnt gt 0
  echo "ntail_v = $&vnt"
end
if vpin gt 0
  echo "ibias_pin_v = $&vpin"
end
if idd lt 0
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end

* enable edges
let tae = vecmin(time + tend * (v(amp_en) lt half))
let tfe = vecmin(time + tend * ((v(amp_en) gt half) or (time lt tae)))

* tail line ramp
let v10 = 0.1 * vnt
let v90 = 0.9 * vnt
let tr10 = vecmin(time + tend * (v(ntail) lt v10))
let tr90 = vecmin(time + tend * (v(ntail) lt v90))
if tr90 lt tend
  let ntail_rise_ns = (tr90 - tr10) * 1e9
  echo "ntail_rise_ns = $&ntail_rise_ns"
end
let tf90 = vecmin(time + tend * ((v(ntail) gt v90) or (time lt tfe)))
let tf10 = vecmin(time + tend * ((v(ntail) gt v10) or (time lt tfe)))
if tf10 lt tend
  let ntail_fall_ns = (tf10 - tf90) * 1e9
  echo "ntail_fall_ns = $&ntail_fall_ns"
end

* tail-on flag after AMP_EN, with the tail current it rose at, and its fall after the enables
* A missing edge is a note, not an error, so that a bias that fails to start still gives start_ns.
let tflag = vecmin(time + tend * ((v(tails_on) lt half) or (time lt tae)))
if tflag lt tend
  let tails_on_ns = (tflag - tae) * 1e9
  echo "tails_on_ns = $&tails_on_ns"
  let iflag = vecmax(itail * (time ge tflag) * (time lt tflag + 0.2e-9))
  let tails_on_pct = 100 * iflag / itfin
  echo "tails_on_pct = $&tails_on_pct"
else
  echo "note: TAILS_ON never rose"
end
let tflag_off = vecmin(time + tend * ((v(tails_on) gt half) or (time lt tfe)))
if tflag_off lt tend
  let tails_off_ns = (tflag_off - tfe) * 1e9
  echo "tails_off_ns = $&tails_off_ns"
else
  echo "note: TAILS_ON stayed high after the enables fell"
end

* VSREF dips while NTAIL draws its charge from the IBIAS diode
let vsout = abs(v(vsref) - vsr) gt 0.02 * vsr
let tvs = vecmax(time * vsout * (time gt tae) * (time lt tsettle))
if tvs gt tae
  let vsref_settle_ns = (tvs - tae) * 1e9
else
  let vsref_settle_ns = 0
end
echo "vsref_settle_ns = $&vsref_settle_ns"

* AMPON hold after the enables fall, and no second edge
let toff = vecmin(time + tend * ((v(ampon) gt half) or (time lt tfe)))
if toff lt tend
  let ampon_hold_ns = (toff - tfe) * 1e9
  echo "ampon_hold_ns = $&ampon_hold_ns"
  let ioff = vecmax(itail * (time ge toff) * (time lt toff + 0.2e-9))
  let tail_off_pct = 100 * ioff / itfin
  echo "tail_off_pct = $&tail_off_pct"
  let ampon_after_v = vecmax(v(ampon) * (time gt toff + 1e-9))
  echo "ampon_after_v = $&ampon_after_v"
else
  echo "note: AMPON stayed high after the enables fell"
end

* outputs at their off rails at the end of the run
let last = length(time) - 1
let off_vbp = v(vdd)[last] - v(vbp)[last]
let off_rail = vecmax(abs(v(vbn)[last]) + abs(v(ntail)[last]) + abs(v(vsref)[last]) + abs(v(ampon)[last]) + abs(off_vbp))
let off_rail_mv = off_rail * 1e3
echo "off_rail_mv = $&off_rail_mv"

* power-down leakage, once AMPON has fallen
let iddoff = 1
meas tran iddoff avg i(vsup) from=1800n to=2000n
if iddoff lt 1
  let idd_off_ua = -iddoff * 1e6
  echo "idd_off_ua = $&idd_off_ua"
end
rusage time
.endc
.end
