* Okavi two-tone IM3: 4 and 5 MHz at -26 dBm each into okavi_analog, 200 MHz LO
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.include $ROOT/benches/okavi_satprobe.sp
* -26 dBm per tone at the pins
.param side={0.0112*1.05}

vdd VDD 0 {vdd}
vbbp4 bbsp bbp4 dc 0 sin(0 {side} 4meg)
vbbp5 bbp4 0 dc {vdd/2} sin({vdd/2} {side} 5meg)
vbbn4 bbsn bbn4 dc 0 sin(0 {-side} 4meg)
vbbn5 bbn4 0 dc {vdd/2} sin({vdd/2} {-side} 5meg)
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture

* saturation probes on the signal path of the core
xsat_ma xfix.xdut.xcore.dp xfix.xdut.gp xfix.xdut.s 0 okavi_satprobe_unit
xsat_mb xfix.xdut.xcore.dn xfix.xdut.gn xfix.xdut.s 0 okavi_satprobe_unit
xsat_ra xfix.xdut.xcore.rdp xfix.xdut.gp xfix.xdut.s 0 okavi_satprobe_unit
xsat_rb xfix.xdut.xcore.rdn xfix.xdut.gn xfix.xdut.s 0 okavi_satprobe_unit
xsat_tail xfix.xdut.s xfix.xdut.ntail 0 0 okavi_satprobe w=80 l=0.8
xsat_q1 RFP xfix.xdut.lop xfix.xdut.xcore.dp 0 okavi_satprobe w=60 l=0.15
xsat_q2 RFN xfix.xdut.lon xfix.xdut.xcore.dp 0 okavi_satprobe w=60 l=0.15
xsat_q3 RFN xfix.xdut.lop xfix.xdut.xcore.dn 0 okavi_satprobe w=60 l=0.15
xsat_q4 RFP xfix.xdut.lon xfix.xdut.xcore.dn 0 okavi_satprobe w=60 l=0.15
xsat_sp xfix.xdut.yp VDD xfix.xdut.xcore.rdp 0 okavi_satprobe w=7.5 l=0.15
xsat_sn xfix.xdut.yn VDD xfix.xdut.xcore.rdn 0 okavi_satprobe w=7.5 l=0.15

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn) v(bbp) v(bbn) v(xfix.xdut.lop) v(xfix.xdut.lon)
save @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_ra.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_ra.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_rb.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_rb.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_q1.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_q1.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_q2.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_q2.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_q3.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_q3.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_q4.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_q4.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_sp.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_sp.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsat_sn.xm.msky130_fd_pr__nfet_01v8[vds] @m.xsat_sn.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfix.xdut.xamp.xpc1.msky130_fd_pr__pfet_01v8[vds] @m.xfix.xdut.xamp.xpc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfix.xdut.xamp.xpc2.msky130_fd_pr__pfet_01v8[vds] @m.xfix.xdut.xamp.xpc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfix.xdut.xamp.xnc1.msky130_fd_pr__nfet_01v8[vds] @m.xfix.xdut.xamp.xnc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfix.xdut.xamp.xnc2.msky130_fd_pr__nfet_01v8[vds] @m.xfix.xdut.xamp.xnc2.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 1050n 0 30p
wrdata twotone.dat v(rfp) v(rfn) v(bbp) v(bbn)

* least saturation margin after the start-up, in mV
* A quad switch counts only while its gate is the higher of the two, when it carries the current.
let settled = time ge 50e-9
let lop_high = settled * (v(xfix.xdut.lop) ge v(xfix.xdut.lon))
let lon_high = settled * (v(xfix.xdut.lon) gt v(xfix.xdut.lop))

let m_ma = @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_ma.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_mb = @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_mb.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_ra = @m.xsat_ra.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_ra.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_rb = @m.xsat_rb.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_rb.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_tail = @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_tail.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_sp = @m.xsat_sp.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_sp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_sn = @m.xsat_sn.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_sn.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_q1 = @m.xsat_q1.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_q1.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_q2 = @m.xsat_q2.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_q2.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_q3 = @m.xsat_q3.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_q3.xm.msky130_fd_pr__nfet_01v8[vdsat]
let m_q4 = @m.xsat_q4.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsat_q4.xm.msky130_fd_pr__nfet_01v8[vdsat]

* amplifier A's output cascodes, read directly because amplifier A is not drawn
let m_pc1 = @m.xfix.xdut.xamp.xpc1.msky130_fd_pr__pfet_01v8[vds] - @m.xfix.xdut.xamp.xpc1.msky130_fd_pr__pfet_01v8[vdsat]
let m_pc2 = @m.xfix.xdut.xamp.xpc2.msky130_fd_pr__pfet_01v8[vds] - @m.xfix.xdut.xamp.xpc2.msky130_fd_pr__pfet_01v8[vdsat]
let m_nc1 = @m.xfix.xdut.xamp.xnc1.msky130_fd_pr__nfet_01v8[vds] - @m.xfix.xdut.xamp.xnc1.msky130_fd_pr__nfet_01v8[vdsat]
let m_nc2 = @m.xfix.xdut.xamp.xnc2.msky130_fd_pr__nfet_01v8[vds] - @m.xfix.xdut.xamp.xnc2.msky130_fd_pr__nfet_01v8[vdsat]

let sat_pair = 10
foreach margin m_ma m_mb m_ra m_rb
  if vecmin($margin + 10 * (1 - settled)) lt sat_pair
    let sat_pair = vecmin($margin + 10 * (1 - settled))
  end
end
let sat_tail = vecmin(m_tail + 10 * (1 - settled))
let sat_switch = vecmin(m_sp + 10 * (1 - settled))
if vecmin(m_sn + 10 * (1 - settled)) lt sat_switch
  let sat_switch = vecmin(m_sn + 10 * (1 - settled))
end
let sat_quad = 10
foreach margin m_q1 m_q3
  if vecmin($margin + 10 * (1 - lop_high)) lt sat_quad
    let sat_quad = vecmin($margin + 10 * (1 - lop_high))
  end
end
foreach margin m_q2 m_q4
  if vecmin($margin + 10 * (1 - lon_high)) lt sat_quad
    let sat_quad = vecmin($margin + 10 * (1 - lon_high))
  end
end
let sat_amp = 10
foreach margin m_pc1 m_pc2 m_nc1 m_nc2
  if vecmin($margin + 10 * (1 - settled)) lt sat_amp
    let sat_amp = vecmin($margin + 10 * (1 - settled))
  end
end

let sat_pair_mv = sat_pair * 1000
let sat_tail_mv = sat_tail * 1000
let sat_quad_mv = sat_quad * 1000
let sat_switch_mv = sat_switch * 1000
let sat_amp_mv = sat_amp * 1000
let sat_margin_mv = sat_pair_mv
foreach least sat_tail_mv sat_quad_mv sat_switch_mv sat_amp_mv
  if $least lt sat_margin_mv
    let sat_margin_mv = $least
  end
end
echo "sat_pair_mv = $&sat_pair_mv"
echo "sat_tail_mv = $&sat_tail_mv"
echo "sat_quad_mv = $&sat_quad_mv"
echo "sat_switch_mv = $&sat_switch_mv"
echo "sat_amp_mv = $&sat_amp_mv"
echo "sat_margin_mv = $&sat_margin_mv"
rusage time
.endc
.end
