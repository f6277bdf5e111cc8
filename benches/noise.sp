* Okavi output noise with the quad held in each switching state, .noise at the operating point
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.option num_threads=1

vdd VDD 0 {vdd}
vbbp bbsp 0 dc {vdd/2} ac 0.5
vbbn bbsn 0 dc {vdd/2} ac -0.5
rfiltp bbsp BBP 500
rfiltn bbsn BBN 500
xib IBIAS 0 okavi_ibias
ren_bias VDD BIAS_EN 1k
ren_amp VDD AMP_EN 1k
ren_lo VDD LO_EN 1k
xtrim CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive
xdut VDD 0 BBP BBN LO IBIAS RFP RFN BIAS_EN AMP_EN LO_EN TAILS_ON
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 okavi_analog
ctails TAILS_ON 0 20f
xload RFP RFN VDD 0 okavi_rfload

* LO pin held at a rail through the source's 50 ohm, so the driver holds one phase high
vlo losrc 0 {vdd}
rlo losrc LO 50

* differential test current at the RF pins, for the load impedance at baseband and at LO +/- f
iz RFP RFN dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
set level = 1
set sum_1 = 0
set sum_4 = 0
set sum_5 = 0
set z_base = 0
set z_side = 0
foreach name lohigh lolow
  let lo_dc = $level * @vdd[dc]
  alter vlo dc = $&lo_dc

  * the driver must hold one phase high and the other low
  op
  let split = (v(xdut.lop) - v(xdut.lon)) * (2*$level - 1)
  echo "quad_split_{$name}_v = $&split"
  if split lt 0.5 * @vdd[dc]
    echo "LO driver holds no switching state at LO = $&lo_dc V"
    quit 1
  end

  * density at 1 to 5 MHz, with the parts of the poly resistors and amplifier A's input pair
  noise v(rfp, rfn) vbbp lin 5 1e6 5e6 1
  setplot previous
  let density = onoise_spectrum
  let poly = onoise_r.xdut.xfb.xr1p.rbody^2 + onoise_r.xdut.xfb.xr1n.rbody^2
  let poly = poly + onoise_r.xdut.xfb.xr2ip.rbody^2 + onoise_r.xdut.xfb.xr2in.rbody^2
  let poly = poly + onoise_r.xdut.xfb.xr2fp.rbody^2 + onoise_r.xdut.xfb.xr2fn.rbody^2
  let poly_nv = sqrt(poly[4]) * 1e9
  echo "noise_poly_{$name}_5mhz_nv = $&poly_nv"
  let pair = onoise.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8^2
  let pair_nv = sqrt(pair[4]) * 1e9
  echo "noise_amp_pair_{$name}_5mhz_nv = $&pair_nv"
  let at_1 = density[0] * 1e9
  let at_4 = density[3] * 1e9
  let at_5 = density[4] * 1e9
  echo "noise_{$name}_1mhz_nv = $&at_1"
  echo "noise_{$name}_4mhz_nv = $&at_4"
  echo "noise_{$name}_5mhz_nv = $&at_5"
  let sum = $sum_1 + at_1^2
  set sum_1 = "$&sum"
  let sum = $sum_4 + at_4^2
  set sum_4 = "$&sum"
  let sum = $sum_5 + at_5^2
  set sum_5 = "$&sum"
  noise v(rfp, rfn) vbbp dec 20 10e3 1e9
  setplot previous
  wrdata noise_{$name}.dat onoise_spectrum

  * load impedance seen by the quad at 5 MHz and at LO +/- 5 MHz
  alter vbbp ac = 0
  alter vbbn ac = 0
  alter iz ac = 1
  ac lin 1 5e6 5e6
  let zb = abs(v(rfp) - v(rfn))
  let zb_sum = $z_base + zb^2
  set z_base = "$&zb_sum"
  ac lin 2 195e6 205e6
  let zs_sum = $z_side + mean(abs(v(rfp) - v(rfn))^2)
  set z_side = "$&zs_sum"
  alter iz ac = 0
  alter vbbp ac = 0.5
  alter vbbn ac = -0.5
  set level = 0
end

* Near the sidebands: the quad spends half of each LO period in each state, so the states' power
* densities are averaged. It commutes the converter current with a square wave of +/-1, so a noise
* current at f below the loop's bandwidth reaches LO +/- f scaled by 2/pi, as the signal is. There
* it sees the load at LO +/- f rather than at f, where the chokes shunt it.
setplot const
let load_ratio = sqrt($z_side / $z_base)
let load_ratio_db = 20 * log10(load_ratio)
echo "load_ratio_db = $&load_ratio_db"
let sideband_1 = sqrt($sum_1 / 2) * 2 / pi * load_ratio
let sideband_4 = sqrt($sum_4 / 2) * 2 / pi * load_ratio
let sideband_5 = sqrt($sum_5 / 2) * 2 / pi * load_ratio
echo "noise_sideband_1mhz_nv = $&sideband_1"
echo "noise_sideband_4mhz_nv = $&sideband_4"
echo "noise_sideband_5mhz_nv = $&sideband_5"
rusage time
.endc
.end
