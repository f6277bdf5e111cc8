* Okavi power-down: EN low, LO, REF, IBIAS and the baseband tone still applied
.include $ROOT/cells/okavi.sp
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.include $ROOT/build/seq/okavi_seq.spice
.include $ROOT/build/seq/kit_cells.spice
.param tone=5meg
.param side={0.0112*1.05}
* baseband common mode as a share of VDD; 0 is a sleeping filter holding the pins at VSS
.param bb_level=0.5
* every trim input high, 0.36 V under VDD, as a host on a lower rail may hold it
.param ct=-63
.param gt=-1
.param trim_high={vdd - 0.36}
.param bb_side={bb_level > 0 ? side : 0}

vdd VDD 0 {vdd}
vbbp bbsp 0 dc {bb_level*vdd} sin({bb_level*vdd} {bb_side} {tone})
vbbn bbsn 0 dc {bb_level*vdd} sin({bb_level*vdd} {-bb_side} {tone})
rfiltp bbsp BBP 500
rfiltn bbsn BBN 500
xlo LO 0 okavi_lo
* the host's bias source, whose current counts with the supply's
xib IBIAS_SOURCE 0 okavi_ibias
vibias IBIAS_SOURCE IBIAS 0
vref refsrc 0 pulse(0 {vdd} 1.3n 1n 1n 24n 50n)
rref refsrc REF 50
ren EN 0 50
xtrim CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive
xdut VDD 0 BBP BBN LO REF IBIAS EN RFP RFN READY
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 okavi
xload RFP RFN VDD 0 okavi_rfload
xready READY 0 0 VDD VDD readyb sky130_fd_sc_hd__inv_1

* the LO driver alone on its own supply, same LO, disabled
vddlo VDDLO 0 {vdd}
xlodrv VDDLO 0 LO 0 lop_alone lon_alone okavi_lodrv
clop lop_alone 0 0.2p
clon lon_alone 0 0.2p

.control
save i(vdd) i(vddlo) i(vibias)
tran 50p 300n 0 50p
* whole REF periods after the first 100 ns
meas tran idd avg i(vdd) from=100n to=300n
meas tran ipin avg i(vibias) from=100n to=300n
meas tran idd_lo avg i(vddlo) from=100n to=300n
let vdd_ua = -idd*1e6
let ibias_pin_ua = ipin*1e6
let idd_ua = vdd_ua + ibias_pin_ua
let lodrv_ua = -idd_lo*1e6
echo "vdd_ua = $&vdd_ua"
echo "ibias_pin_ua = $&ibias_pin_ua"
echo "idd_ua = $&idd_ua"
echo "lodrv_idd_ua = $&lodrv_ua"
rusage time
.endc
.end
