* Okavi power-up: VDD ramps from 0 with the sequencer as kit cells, EN low through the ramp or tied high
.include $ROOT/cells/okavi.sp
.include $ROOT/cells/okavi_analog.sp
.include $ROOT/benches/okavi_bench.sp
.include $ROOT/build/seq/okavi_seq.spice
.include $ROOT/build/seq/kit_cells.spice
.param tone=5meg
.param side={0.0112*1.05}

* en_high = 0 is EN from a host register that resets low, raised two REF periods after the
* ramp and 10.7 ns after a REF edge, as in the top bench. en_high = 1 is EN tied to VDD, and
* its run ends sooner, because on this ramp READY comes about 1.15 us after the detector lets go.
* The 1 us ramp is a load switch closing onto the radio's charged rail, the fastest supply an
* integrator will give the macro and the hardest on the chokes. A regulator's soft start is
* slower, and at ss_cold a 10 us ramp delays the amplifier step (tstop must then cover the ramp).
.param en_high=0
.param tramp=1u
.param ton=1.112u
.param tstop={2.3u - 0.2u*en_high}
.csparam vsupply={vdd}
.csparam tramp={tramp}
.csparam ton={ton}
.csparam tstop={tstop}
.csparam en_high={en_high}

* Supply and the host's sources on the same rail
* The host's baseband, LO, REF and IBIAS come from circuits on the radio's own VDD, so each is
* scaled by the supply while it ramps. LO and REF run throughout, which is the harder case:
* REF clocks the flops as soon as they can switch, and the LO reaches the quad whenever lo_en is set.
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vhost VHOST 0 pwl(0 0 {tramp} {vdd})
bbbp bbsp 0 v = v(VHOST)/{vdd} * ({vdd/2} + {side}*sin(2*pi*{tone}*time))
bbbn bbsn 0 v = v(VHOST)/{vdd} * ({vdd/2} - {side}*sin(2*pi*{tone}*time))
rfiltp bbsp BBP 500
rfiltn bbsn BBN 500

vlounit lounit 0 pulse(0 1 0 100p 100p 2.4n 5n)
blo losrc 0 v = v(VHOST)*v(lounit)
rlo losrc LO 50

vrefunit refunit 0 pulse(0 1 1.3n 1n 1n 24n 50n)
bref refsrc 0 v = v(VHOST)*v(refunit)
rref refsrc REF 50

venunit enunit 0 pwl(0 0 {ton} 0 {ton+1n} 1)
ben ensrc 0 v = v(VHOST)*max({en_high}, v(enunit))
ren ensrc EN 50

* host's IBIAS mirror on the ramping rail, its reference current rising with the supply
xib IBIAS VHOST 0 okavi_ibias_rail
.subckt okavi_ibias_rail IBIAS VSUP VSS
biref ref VSS i = {ibias}*min(max(v(VSUP), 0)/{vdd}, 1)
xdiode ref ref VSUP VSUP sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout IBIAS ref VSUP VSUP sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
cpin IBIAS VSS 1p
.ends okavi_ibias_rail

xtrim CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive
xdut VDD 0 BBP BBN LO REF IBIAS EN RFP RFN READY
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 okavi
xload RFP RFN VDD 0 okavi_rfload
xready READY 0 0 VDD VDD readyb sky130_fd_sc_hd__inv_1

* measurement aids, each a node against half the supply
bhalf half 0 v = v(VDD)/2
bready_rel ready_rel 0 v = v(READY) - v(VDD)/2
bseq_rel seq_rel 0 v = v(xdut.EN_SEQ) - v(VDD)/2
ben_rel en_rel 0 v = v(EN) - v(VDD)/2
brfp_exc rfp_exc 0 v = abs(v(RFP) - v(VDD))
brfn_exc rfn_exc 0 v = abs(v(RFN) - v(VDD))

.control
set num_threads=1
save i(vdd) v(half) v(ready_rel) v(seq_rel) v(en_rel) v(rfp_exc) v(rfn_exc)
+ v(xdut.seq_bias) v(xdut.seq_amp) v(xdut.seq_lo) v(xdut.seq_ready)
+ v(xdut.xseq.n_sync_0) v(xdut.xseq.n_sync_1)
+ v(xdut.xseq.n_count_0) v(xdut.xseq.n_count_1) v(xdut.xseq.n_count_2)
+ v(xdut.xseq.n_tails_0) v(xdut.xseq.n_tails_1)
tran 100p $&tstop 0 200p
let failed = 0

* Sequencer state just before the detector releases it for good and 20 ns after the ramp
* The code weighs bias_en 1, amp_en 2, lo_en 4, ready 8, sync[0] 16, sync[1] 32, count 64 and
* the tail flag's synchroniser 512.
* A flop more than 10% of the supply from both rails is counted as unresolved, because with no
* noise in the simulation a latch can sit balanced until a clock edge or the reset moves it.
* The release is looked for from 0.5 V, below which no gate has a defined output. An earlier
* rise than the last one is a glitch of the enable, and its supply is printed as first_rise_v.
let thalf_volt = tramp*0.5/vsupply
let tfirst = -1
let trelease = -1
meas tran tfirst when v(seq_rel)=0 rise=1 from=thalf_volt
meas tran trelease when v(seq_rel)=0 rise=last from=thalf_volt
if trelease gt 0
  meas tran first_v find v(half) at=tfirst
  meas tran release_v find v(half) at=trelease
  let first_v = 2*first_v
  let release_v = 2*release_v
  echo "first_rise_v = $&first_v"
  echo "release_v = $&release_v"
else
  echo "Error: the sequencer's enable never rose"
  let failed = failed + 1
  let trelease = tramp
end
foreach point 1 2
  if $point eq 1
    let tsample = trelease - 5n
    set tag = release
  else
    let tsample = tramp + 20n
    set tag = ramp
  end
  let vsample = -1
  meas tran vsample find v(half) at=tsample
  let code = 0
  let weight = 1
  let unresolved = 0
  foreach node xdut.seq_bias xdut.seq_amp xdut.seq_lo xdut.seq_ready xdut.xseq.n_sync_0 xdut.xseq.n_sync_1 xdut.xseq.n_count_0 xdut.xseq.n_count_1 xdut.xseq.n_count_2 xdut.xseq.n_tails_0 xdut.xseq.n_tails_1
    let level = -1
    meas tran level find v($node) at=tsample
    if level gt 1.8*vsample
      let code = code + weight
    else
      if level gt 0.2*vsample
        let unresolved = unresolved + 1
      end
      if level lt -0.1
        echo "Error: $node not read at the sample"
        let failed = failed + 1
      end
    end
    let weight = weight*2
  end
  let outputs = code - 16*floor(code/16)
  let sync = floor(code/16) - 4*floor(code/64)
  let count = floor(code/64) - 8*floor(code/512)
  echo "state_code_$tag = $&code"
  echo "outputs_code_$tag = $&outputs"
  echo "count_$tag = $&count"
  echo "unresolved_$tag = $&unresolved"

* Legal states are those that the sequence passes through from reset with EN high
  let legal = 0
  if outputs eq 0
    if count eq 0
      if sync ne 2
        let legal = 1
      end
    end
  end
  if outputs eq 1
    if sync eq 3
      let legal = 1
    end
  end
  if outputs eq 3
    if sync eq 3
      let legal = 1
    end
  end
  if outputs eq 7
    if sync eq 3
      if count lt 4
        let legal = 1
      end
    end
  end
  if outputs eq 15
    if sync eq 3
      if count eq 4
        let legal = 1
      end
    end
  end
  if unresolved gt 0
    let legal = 0
  end
  echo "legal_$tag = $&legal"
end

* READY, first high once VDD is past 1 V
let tlogic = tramp*1.0/vsupply
let ready_at_logic = -10
meas tran ready_at_logic find v(ready_rel) at=tlogic
let tready = -1
if ready_at_logic gt 0
  let tready = tlogic
else
  meas tran tready when v(ready_rel)=0 rise=1 from=tlogic
end
if tready gt 0
  let ready_us = tready*1e6
  let ready_after_ramp_us = (tready - tramp)*1e6
  echo "ready_us = $&ready_us"
  echo "ready_after_ramp_us = $&ready_after_ramp_us"
else
  echo "Error: READY never rose"
  let failed = failed + 1
end

* READY after EN, in the normal case
if en_high eq 0
  let ten = -1
  meas tran ten when v(en_rel)=0 rise=1
  if ten gt 0
    if tready gt ten
      let wake_us = (tready - ten)*1e6
      echo "wake_us = $&wake_us"
    else
      echo "Error: READY rose before EN"
      let failed = failed + 1
    end
  else
    echo "Error: EN never rose"
    let failed = failed + 1
  end
end

* Supply current, chokes included, and after the ramp before EN rises in the normal case
let tsettled = tramp + 20n
let tafter = tramp + 100n
let tlast = tstop - 200n
let ipeak = 1
let iramp = 1
let iend = 1
meas tran ipeak min i(vdd) from=0 to=tramp
meas tran iramp avg i(vdd) from=tsettled to=tafter
meas tran iend avg i(vdd) from=tlast to=tstop
if ipeak lt 0
  let idd_ramp_peak_ma = -ipeak*1e3
  echo "idd_ramp_peak_ma = $&idd_ramp_peak_ma"
else
  echo "Error: no supply current measured in the ramp"
  let failed = failed + 1
end
if iramp lt 0
  let idd_after_ramp_ma = -iramp*1e3
  echo "idd_after_ramp_ma = $&idd_after_ramp_ma"
else
  echo "Error: supply current after the ramp not measured"
  let failed = failed + 1
end
if iend lt 0
  let idd_end_ma = -iend*1e3
  echo "idd_end_ma = $&idd_end_ma"
else
  echo "Error: supply current at the end not measured"
  let failed = failed + 1
end

* RF pins against the instantaneous VDD
let rf_ramp = -1
let rfn_ramp = -1
let rf_peak = -1
let rfn_peak = -1
meas tran rf_ramp max v(rfp_exc) from=0 to=tramp
meas tran rfn_ramp max v(rfn_exc) from=0 to=tramp
meas tran rf_peak max v(rfp_exc)
meas tran rfn_peak max v(rfn_exc)
if rfn_ramp gt rf_ramp
  let rf_ramp = rfn_ramp
end
if rfn_peak gt rf_peak
  let rf_peak = rfn_peak
end
if rf_ramp lt 0
  echo "Error: RF excursion not measured"
  let failed = failed + 1
end
if rf_peak lt 0
  echo "Error: RF excursion not measured"
  let failed = failed + 1
end
echo "rf_ramp_peak_v = $&rf_ramp"
echo "rf_peak_v = $&rf_peak"

if failed gt 0
  echo "Error: $&failed measurements failed"
end
rusage time
.endc
.end
