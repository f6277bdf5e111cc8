* Okavi supply detector: fast supply dips with EN tied high, the sequencer's transistor netlist as load
.include $ROOT/build/seq/okavi_seq.spice
.include $ROOT/build/seq/kit_cells.spice
.csparam vsupply={vdd}

* VDD comes up in 50 ns, the sequence runs to READY, and then four dips follow one another:
* to 0 V with 50 ns and 200 ns edges and to 0.4 V with 50 ns and 200 ns edges (design review,
* R-14), each 0.5 us at the bottom. Each dip starts 1.4 us after the previous one has ended,
* so the sequence after one dip is the run to READY before the next. The 200 ps step limit sets the
* number of time points, so one copy through 10.2 us costs less than four copies through 4 us:
* 391 s of CPU against 947 s at tt on the earlier detector.
* The supply carries 20 mV of 1 MHz ripple throughout, which must not reset the sequencer.
.param tlow=0.5u
.param t1=1.6u e1=50n b1=0
.param t2={t1 + 2*e1 + tlow + 1.4u} e2=200n b2=0
.param t3={t2 + 2*e2 + tlow + 1.4u} e3=50n b3=0.4
.param t4={t3 + 2*e3 + tlow + 1.4u} e4=200n b4=0.4
.param tstop={t4 + 2*e4 + tlow + 1.4u}
.csparam tlow={tlow}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam e1={e1}
.csparam e2={e2}
.csparam e3={e3}
.csparam e4={e4}
.csparam b1={b1}
.csparam b2={b2}
.csparam b3={b3}
.csparam b4={b4}
.csparam tstop={tstop}

vsup VSUP 0 pwl(0 0 50n {vdd}
+ {t1} {vdd} {t1+e1} {b1} {t1+e1+tlow} {b1} {t1+2*e1+tlow} {vdd}
+ {t2} {vdd} {t2+e2} {b2} {t2+e2+tlow} {b2} {t2+2*e2+tlow} {vdd}
+ {t3} {vdd} {t3+e3} {b3} {t3+e3+tlow} {b3} {t3+2*e3+tlow} {vdd}
+ {t4} {vdd} {t4+e4} {b4} {t4+e4+tlow} {b4} {t4+2*e4+tlow} {vdd})
vrip VDD VSUP sin(0 20m 1meg)

* EN tied to VDD, REF from the host's steady supply (20 MHz, 1 ns edges, 50 ohm)
xpor VDD 0 VDD EN_SEQ okavi_por
cw EN_SEQ 0 10f
vref refsrc 0 pulse(0 {vdd} 1.3n 1n 1n 24n 50n)
rref refsrc REF 50
* the tail flag tied high, as with IBIAS present
xseq VDD 0 EN_SEQ REF VDD bias_en amp_en lo_en ready okavi_seq

* measurement aids against half the supply
brel rel 0 v = v(EN_SEQ) - v(VDD)/2
bready ready_rel 0 v = v(ready) - v(VDD)/2
bratio ratio 0 v = v(EN_SEQ)/(v(VDD) + 1m)

.control
set num_threads=1
save v(vdd) v(rel) v(ready_rel) v(ratio) v(bias_en) v(amp_en) v(lo_en) v(ready)
+ v(xseq.n_sync_0) v(xseq.n_sync_1) v(xseq.n_count_0) v(xseq.n_count_1) v(xseq.n_count_2)
+ v(xseq.n_tails_0) v(xseq.n_tails_1)
tran 100p $&tstop 0 200p
let failed = 0
let flops_set = 0
let unresolved = 0
let ready_latest = 0
let ripple_min = 2

foreach case 1 2 3 4
  if $case eq 1
    let tdip = t1
    let edge = e1
    let bottom = b1
    let tnext = t2
  end
  if $case eq 2
    let tdip = t2
    let edge = e2
    let bottom = b2
    let tnext = t3
  end
  if $case eq 3
    let tdip = t3
    let edge = e3
    let bottom = b3
    let tnext = t4
  end
  if $case eq 4
    let tdip = t4
    let edge = e4
    let bottom = b4
    let tnext = tstop
  end

* READY must be high before the dip, or the case does not start from the state it tests.
* Between the previous release and this dip the enable must also stay high on the ripple.
  let ready_pre = -1
  meas tran ready_pre find v(ready_rel) at=tdip
  if ready_pre lt 0
    echo "Error: case $case: READY not high before the dip"
    let failed = failed + 1
  end
  let tsteady = tdip - 1.2u
  let steady_min = -1
  meas tran steady_min min v(ratio) from=tsteady to=tdip
  if steady_min lt 0
    echo "Error: case $case: the enable before the dip was not measured"
    let failed = failed + 1
  end
  if steady_min lt ripple_min
    let ripple_min = steady_min
  end

* The release is the last rise of the enable through half the supply after VDD has come
* back past 0.5 V, below which no gate has a defined output. An enable that never fell
* gives no rise; the flops are then read when VDD is fully back.
  let tback = tdip + edge + tlow + edge*(0.5 - bottom)/(vsupply - bottom)
  let tfull = tdip + 2*edge + tlow
  let trelease = -1
  meas tran trelease when v(rel)=0 rise=last from=tback to=tnext
  if trelease lt 0
    let rel_full = -1
    meas tran rel_full find v(rel) at=tfull
    if rel_full gt 0
      echo "case $case: the enable stayed high through the dip"
      let trelease = tfull
    end
  end
  if trelease gt 0
    let release_v = -1
    meas tran release_v find v(vdd) at=trelease
    let release_ns = (trelease - tfull)*1e9
    echo "release_v_$case = $&release_v"
    echo "release_after_dip_ns_$case = $&release_ns"
* Flops just after the release. The REF gate holds the clock high until the release, and
* the first rising clock edge after it is a REF edge, so no flop can be clocked within 0.2 ns.
* A flop above 10% of the supply is still set, and one between 10% and 90% is also unresolved.
    let tsample = trelease + 0.2n
    let vsample = -1
    meas tran vsample find v(vdd) at=tsample
    let set = 0
    let open = 0
    foreach node bias_en amp_en lo_en ready xseq.n_sync_0 xseq.n_sync_1 xseq.n_count_0 xseq.n_count_1 xseq.n_count_2 xseq.n_tails_0 xseq.n_tails_1
      let level = -1
      meas tran level find v($node) at=tsample
      if level lt -0.1
        echo "Error: case $case: $node not read at the release"
        let failed = failed + 1
      end
      if level gt 0.1*vsample
        let set = set + 1
        if level lt 0.9*vsample
          let open = open + 1
        end
      end
    end
    echo "flops_set_$case = $&set"
    echo "unresolved_$case = $&open"
    let flops_set = flops_set + set
    let unresolved = unresolved + open

* READY after the release
    let ready_at = -1
    meas tran ready_at find v(ready_rel) at=tsample
    let tready = -1
    if ready_at gt 0
      let tready = tsample
    else
      meas tran tready when v(ready_rel)=0 rise=1 from=tsample to=tnext
    end
    if tready gt 0
      let ready_us = (tready - trelease)*1e6
      echo "ready_after_release_us_$case = $&ready_us"
      if ready_us gt ready_latest
        let ready_latest = ready_us
      end
    else
      echo "Error: case $case: READY did not rise after the release"
      let failed = failed + 1
    end
  else
    echo "Error: case $case: the enable fell in the dip and never rose again"
    let failed = failed + 1
  end
end

* The summed figures are printed only when every case was measured
if failed eq 0
  echo "flops_set = $&flops_set"
  echo "unresolved = $&unresolved"
  echo "ready_after_release_us = $&ready_latest"
  echo "ripple_enable_min = $&ripple_min"
end

if failed gt 0
  echo "Error: $&failed measurements failed"
end
rusage time
.endc
.end
