okavi_trim testbench: DAC current at every code, Y capacitance and power-down current

.option num_threads=1

* supplies, the tail line from a copy of the IBIAS diode
Vsup vdd 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ntail 20u
Xtail ntail ntail 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.8 ad=0.928 as=0.928 pd=6.98 ps=6.98

* Y held where amplifier A holds it
Vyp yp 0 {vdd-0.17} ac 1
Vyn yn 0 {vdd-0.17}

Vampon ampon 0 {vdd}

* host's static code, through 1 kohm
Vct0 ct0_source 0 0
Vct1 ct1_source 0 0
Vct2 ct2_source 0 0
Vct3 ct3_source 0 0
Vct4 ct4_source 0 0
Vct5 ct5_source 0 0
Vct6 ct6_source 0 0
Rct0 ct0_source ct0 1k
Rct1 ct1_source ct1 1k
Rct2 ct2_source ct2 1k
Rct3 ct3_source ct3 1k
Rct4 ct4_source ct4 1k
Rct5 ct5_source ct5 1k
Rct6 ct6_source ct6 1k

Xdut vdd 0 ntail ampon yp yn ct0 ct1 ct2 ct3 ct4 ct5 ct6 okavi_trim

.control
op
let supply = v(vdd)
let ntail_v = v(ntail)
let ref_idd_ua = -i(vsup)*1e6
setplot const
let supply = op1.supply
let ntail_v = op1.ntail_v
let ref_idd_ua = op1.ref_idd_ua
destroy op1

* codes -63 to +63, the sign on CT6 (low sinks from YP), host high at VDD - 0.1 V
let high = supply - 0.1
let from_yp = vector(127)
let from_yn = vector(127)
let drain_min_v = supply
let index = 0
while index lt 127
  let code = index - 63
  let magnitude = abs(code)
  let bit = 0
  while bit lt 6
    let level = high*(floor(magnitude/2^bit) - 2*floor(magnitude/2^(bit + 1)))
    alter vct$&bit dc = $&level
    let bit = bit + 1
  end
  let level = high*(code lt 0)
  alter vct6 dc = $&level
  op
  let yp_now = -i(vyp)
  let yn_now = -i(vyn)
  let drain_now = min(min(min(v(xdut.drain0), v(xdut.drain1)), min(v(xdut.drain2), v(xdut.drain3))), min(v(xdut.drain4), v(xdut.drain5)))
  setplot const
  let from_yp[index] = op1.yp_now
  let from_yn[index] = op1.yn_now
  if magnitude eq 63
    let drain_min_v = min(drain_min_v, op1.drain_now)
  end
  destroy op1
  let index = index + 1
end

* code zero with CT6 high
alter vct0 dc = 0
alter vct1 dc = 0
alter vct2 dc = 0
alter vct3 dc = 0
alter vct4 dc = 0
alter vct5 dc = 0
alter vct6 dc = $&high
op
let zero_now = max(abs(i(vyp)), abs(i(vyn)))
setplot const
let zero_leak_na = op1.zero_now*1e9
destroy op1

* linearity of the signed current, YP minus YN
let signed = from_yp - from_yn
let unit_ua = (signed[126] - signed[0])/126*1e6
let full_yp_ua = from_yp[126]*1e6
let full_yn_ua = from_yn[0]*1e6
let full_ua = min(full_yp_ua, full_yn_ua)
let dnl_min_lsb = 1e3
let inl_max_lsb = 0
let side_leak_na = 0
let index = 0
while index lt 127
  let inl = (signed[index] - signed[0])/(unit_ua*1e-6) - index
  let inl_max_lsb = max(inl_max_lsb, abs(inl))
  if index lt 126
    let dnl = (signed[index + 1] - signed[index])/(unit_ua*1e-6) - 1
    let dnl_min_lsb = min(dnl_min_lsb, dnl)
  end
  if index lt 63
    let side_leak_na = max(side_leak_na, abs(from_yp[index])*1e9)
  end
  if index gt 63
    let side_leak_na = max(side_leak_na, abs(from_yn[index])*1e9)
  end
  let index = index + 1
end
let zero_leak_na = max(zero_leak_na, max(abs(from_yp[63]), abs(from_yn[63]))*1e9)

* capacitance the DAC adds at YP, chosen at full code and not chosen
alter vct0 dc = $&high
alter vct1 dc = $&high
alter vct2 dc = $&high
alter vct3 dc = $&high
alter vct4 dc = $&high
alter vct5 dc = $&high
alter vct6 dc = 0
ac lin 1 1e9 1e9
let cap_now = -imag(i(vyp))/(2*pi*1e9)
setplot const
let y_cap_on_ff = ac1.cap_now*1e15
destroy ac1
alter vct6 dc = $&high
ac lin 1 1e9 1e9
let cap_now = -imag(i(vyp))/(2*pi*1e9)
setplot const
let y_cap_off_ff = ac1.cap_now*1e15
destroy ac1
let y_pole_ghz = 1/(2*pi*535*max(y_cap_on_ff, y_cap_off_ff)*1e-15)/1e9

* AMPON low with the tail line still up, full code
alter vampon dc = 0
op
let ampon_low_now = abs(i(vyp)) + abs(i(vyn))
setplot const
let ampon_low_y_na = op1.ampon_low_now*1e9
destroy op1

* power-down: AMPON low, tail line at 0 V, host high 0.36 V below VDD
let level = supply - 0.36
alter vct0 dc = $&level
alter vct1 dc = $&level
alter vct2 dc = $&level
alter vct3 dc = $&level
alter vct4 dc = $&level
alter vct5 dc = $&level
alter vct6 dc = $&level
alter ibias dc = 0
op
let pd_ntail_mv = v(ntail)*1e3
let pd_idd_na = -i(vsup)*1e9
let pd_ct_na = abs(i(vct0) + i(vct1) + i(vct2) + i(vct3) + i(vct4) + i(vct5) + i(vct6))*1e9
let pd_total_na = pd_idd_na + pd_ct_na
let pd_y_na = abs(i(vyp))*1e9 + abs(i(vyn))*1e9
setplot const
let pd_ntail_mv = op1.pd_ntail_mv
let pd_idd_na = op1.pd_idd_na
let pd_ct_na = op1.pd_ct_na
let pd_total_na = op1.pd_total_na
let pd_y_na = op1.pd_y_na
destroy op1

echo "ntail_v = $&ntail_v"
echo "ref_idd_ua = $&ref_idd_ua"
echo "unit_ua = $&unit_ua"
echo "full_yp_ua = $&full_yp_ua"
echo "full_yn_ua = $&full_yn_ua"
echo "full_ua = $&full_ua"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "side_leak_na = $&side_leak_na"
echo "zero_leak_na = $&zero_leak_na"
echo "drain_min_v = $&drain_min_v"
echo "y_cap_on_ff = $&y_cap_on_ff"
echo "y_cap_off_ff = $&y_cap_off_ff"
echo "y_pole_ghz = $&y_pole_ghz"
echo "ampon_low_y_na = $&ampon_low_y_na"
echo "pd_ntail_mv = $&pd_ntail_mv"
echo "pd_idd_na = $&pd_idd_na"
echo "pd_ct_na = $&pd_ct_na"
echo "pd_total_na = $&pd_total_na"
echo "pd_y_na = $&pd_y_na"
.endc
.end
