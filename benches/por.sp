* Okavi supply detector: release voltage on a slow ramp, EN delay and current, the sequencer as load
.include $ROOT/build/seq/okavi_seq.spice
.include $ROOT/build/seq/kit_cells.spice
.csparam vsupply={vdd}

* EN tied high while VDD rises over 10 us
vdd VDD 0 pwl(0 0 10u {vdd})
xpor VDD 0 VDD EN_SEQ okavi_por
cw EN_SEQ 0 10f
xseq VDD 0 EN_SEQ 0 0 bias_en amp_en lo_en ready okavi_seq

* steady supply, EN raised at 11 us from the host's register through 50 ohm, and the
* detector on a source of its own for its current
vdd2 VDD2 0 {vdd}
vpor2 VPOR2 0 {vdd}
ven ensrc 0 pwl(0 0 11u 0 11.001u {vdd})
ren ensrc EN2 50
xpor2 VPOR2 0 EN2 EN_SEQ2 okavi_por
cw2 EN_SEQ2 0 10f
xseq2 VDD2 0 EN_SEQ2 0 0 bias_en2 amp_en2 lo_en2 ready2 okavi_seq

* measurement aids against half the supply
brel rel 0 v = v(EN_SEQ) - v(VDD)/2
bratio ratio 0 v = v(EN_SEQ)/(v(VDD) + 1m)

.control
set num_threads=1
save v(vdd) v(rel) v(ratio) v(en2) v(en_seq2) i(vpor2)
tran 1n 12u 0 10n

let failed = 0

* release, and the supply from which the enable stays below 10% of VDD up to the release
let trelease = -1
meas tran trelease when v(rel)=0 rise=1
if trelease gt 0
  meas tran release_v find v(vdd) at=trelease
  echo "release_v = $&release_v"
  let tfrom = 10u*0.3/vsupply
  let tlow = -1
  meas tran tlow when v(ratio)=0.1 fall=last from=tfrom to=trelease
  if tlow gt 0
    meas tran reset_from_v find v(vdd) at=tlow
    echo "reset_from_v = $&reset_from_v"
  else
    echo "Error: the enable never fell below 10% of VDD before the release"
    let failed = failed + 1
  end
else
  echo "Error: EN_SEQ never rose with VDD"
  let failed = failed + 1
end

* EN rising on a steady supply
let half = vsupply/2
let ten = -1
let tseq = -1
meas tran ten when v(en2)=$&half rise=1
meas tran tseq when v(en_seq2)=$&half rise=1
if tseq gt ten
  if ten gt 0
    let delay_ns = (tseq - ten)*1e9
    echo "en_delay_ns = $&delay_ns"
  end
else
  echo "Error: EN_SEQ did not follow EN"
  let failed = failed + 1
end

* current with EN low and, after 1 us to settle, with EN high
let ioff = 1
let ion = 1
meas tran ioff avg i(vpor2) from=5u to=10u
meas tran ion avg i(vpor2) from=11.5u to=12u
let off_na = -ioff*1e9
let on_ua = -ion*1e6
echo "powerdown_na = $&off_na"
echo "enabled_ua = $&on_ua"

if failed gt 0
  echo "Error: $&failed measurements failed"
end
rusage time
.endc
.end
