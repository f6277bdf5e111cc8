* Okavi whole circuit: sequencer under d_cosim, wake-up, gain after READY, EN falling
.include $ROOT/cells/okavi.sp
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.include $ROOT/benches/okavi_seq_cosim.sp
.include $ROOT/build/seq/kit_cells.spice
.param tone=5meg
.param side={0.0112*1.05}
* EN rises off the REF edges and falls after the gain window. REF and EN edges are kept
* off the LO edges, because an analog step rejected right after a d_cosim output event
* makes ngspice back up behind the Icarus time, which the shim cannot follow.
* EN falls 350 ns after READY, enough for the last 200 ns gain window, and the run ends
* 300 ns later, when the tails have ramped down (about 200 ns at tt and ss_cold). With a
* late host bias source (ibias_on) READY waits for the tails, so EN falls 0.5 us later.
.param ton=112n
.param toff={ibias_on > 0 ? 2.1023u : 1.6023u}
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={toff + 0.2977u}

vdd VDD 0 {vdd}
vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} {tone})
vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} {tone})
rfiltp bbsp BBP 500
rfiltn bbsn BBN 500
xlo LO 0 okavi_lo
xib IBIAS 0 okavi_ibias
vref refsrc 0 pulse(0 {vdd} 1.3n 1n 1n 24n 50n)
rref refsrc REF 50
ven ensrc 0 pwl(0 0 {ton} 0 {ton+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ren ensrc EN 50
xtrim CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive
xdut VDD 0 BBP BBN LO REF IBIAS EN RFP RFN READY
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 okavi
xload RFP RFN VDD 0 okavi_rfload
xready READY 0 0 VDD VDD readyb sky130_fd_sc_hd__inv_1

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn) v(bbp) v(bbn) v(en) v(ready) v(vdd) v(xdut.amp_en) v(xdut.lo_en) v(xdut.xanalog.lop) v(xdut.xanalog.lon) v(xdut.xanalog.ntail)
tran 20p $&tstop 0 40p
wrdata top.dat v(rfp) v(rfn) v(bbp) v(bbn) v(en) v(ready)

* RF pins against VDD over the whole run, enable edges and EN falling included
let vsup = v(vdd)[0]
let excursion = abs(v(rfp) - vsup)
let excursion_n = abs(v(rfn) - vsup)
let rf_peak = maximum(excursion)
if maximum(excursion_n) gt rf_peak
  let rf_peak = maximum(excursion_n)
end
echo "rf_peak_v = $&rf_peak"

* Tail gate line settled within 2% of its level before EN falls, and READY after it
let tfinal = toff - 1n
let ntail_final = 0
meas tran ntail_final find v(xdut.xanalog.ntail) at=$&tfinal
if ntail_final gt 0.1
  let ntail_off = abs(v(xdut.xanalog.ntail) - ntail_final) gt 0.02*ntail_final
  let tails_settled = vecmax(time*ntail_off*(time lt toff))
  let tails_settled_us = (tails_settled - ton)*1e6
  echo "tails_settled_us = $&tails_settled_us"
  let tready = vecmin(time + (v(ready) lt vsup/2) + (time lt ton))
  if tready lt 1
    let ready_after_tails_ns = (tready - tails_settled)*1e9
    echo "ready_after_tails_ns = $&ready_after_tails_ns"
  end
else
  echo "note: the tail gate line stayed below 0.1 V"
end

* quad gates held high in the amplifier slot
let vhalf = vsup/2
let tamp = -1
let tlo = -1
meas tran tamp when v(xdut.amp_en)=$&vhalf rise=1
meas tran tlo when v(xdut.lo_en)=$&vhalf rise=1
if tamp gt 0
  if tlo gt tamp
    meas tran lop_low min v(xdut.xanalog.lop) from=tamp to=tlo
    meas tran lon_low min v(xdut.xanalog.lon) from=tamp to=tlo
    let hold = lop_low
    if lon_low lt hold
      let hold = lon_low
    end
    let hold_drop = (vsup - hold)*1000
    echo "quad_hold_v = $&hold"
    echo "quad_hold_drop_mv = $&hold_drop"
  end
end
rusage time
.endc
.end
