* Okavi supply ripple: the gain bench with a sine on VDD, sidebands of the wanted tone
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.param tone=5meg
.param side={0.0112*1.05}
.param ripple=20m
.param ripple_freq=1meg

* The ripple is on the macro's VDD pin and the RF chokes. The LO, the baseband and the host's
* IBIAS source stay on {vdd}, because in a radio they come from other blocks on their own supplies.
vdd VDD 0 dc {vdd} sin({vdd} {ripple} {ripple_freq})
vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} {tone})
vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} {tone})
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn) v(bbp) v(bbn) v(vdd)
* 150 ns to settle, then 1 us: whole periods of the ripple, the tone and the LO
tran 10p 1150n 0 30p
wrdata ripple.dat v(rfp) v(rfn) v(bbp) v(bbn) v(vdd)
rusage time
.endc
.end
