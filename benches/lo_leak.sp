* Okavi LO feedthrough: no baseband signal, output at 200 MHz into 100 ohm
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp

vdd VDD 0 {vdd}
vbbp bbsp 0 {vdd/2}
vbbn bbsn 0 {vdd/2}
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn)
tran 10p 50n 0 100p
wrdata lo_leak.dat v(rfp) v(rfn)
rusage time
.endc
.end
