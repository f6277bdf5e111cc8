* Okavi two-tone IM3: 4 and 5 MHz at -26 dBm each into okavi_analog, 200 MHz LO
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
* -26 dBm per tone at the pins
.param side={0.0112*1.05}

vdd VDD 0 {vdd}
vbbp4 bbsp bbp4 dc 0 sin(0 {side} 4meg)
vbbp5 bbp4 0 dc {vdd/2} sin({vdd/2} {side} 5meg)
vbbn4 bbsn bbn4 dc 0 sin(0 {-side} 4meg)
vbbn5 bbn4 0 dc {vdd/2} sin({vdd/2} {-side} 5meg)
xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture

.control
set wr_vecnames
set wr_singlescale
save v(rfp) v(rfn) v(bbp) v(bbn)
tran 10p 1050n 0 30p
wrdata twotone.dat v(rfp) v(rfn) v(bbp) v(bbn)
rusage time
.endc
.end
