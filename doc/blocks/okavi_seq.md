# Wake-up sequencer

The sequencer (okavi_seq) turns the macro on in four steps counted in REF cycles. EN is synchronised to REF by two flops, and bias_en follows one cycle later. A three-bit counter then spaces amp_en, lo_en and ready 8, 8 and 4 cycles apart, so READY rises 22 or 23 cycles (1.10 to 1.15 us) after EN. The LO step also waits for the bias block's TAILS_ON flag, which tells us that the converter tails carry their current, so a late or missing IBIAS holds back lo_en and READY instead of giving a READY with a dead output. EN low resets every flop asynchronously.

| port | direction | function |
|---|---|---|
| EN | in | asynchronous enable, low resets every flop |
| REF | in | 20 MHz reference clock |
| TAILS_ON | in | high once the tails carry a quarter to a half of their current, asynchronous to REF |
| bias_en | out | releases the bias |
| amp_en | out | releases amplifier A and the loop |
| lo_en | out | releases the LO driver |
| ready | out | READY pin |

## Logic

REF enters a single kit cell, an or2b_1 with EN on its inverted input, whose output is the clock of all eleven flops (clock = REF | !EN). With EN low the clock sits high. REF then drives only the NOR stage inside the cell, where its NMOS pulls an output that is already low and its PMOS sits above a PMOS that EN holds off, so it draws no supply current and nothing after it toggles.

The clock idles high on purpose. EN rising can then make only a falling clock edge, and the first rising edge after EN is a real REF edge. EN falling while REF is low does make a rising edge, but it comes through three gate stages while EN resets the flops directly, so every flop is already in reset when it arrives. A runt clock pulse at EN rising reaches every flop, but only the first flops of the two synchronisers, sync[0] and tails[0], can have D different from Q at that moment. All other flops hold their reset value until sync[1] is set, which is what the synchronisers are there to protect.

| flops | D | rises at REF edge |
|---|---|---|
| sync[0] | 1 | 1 |
| sync[1] | sync[0] | 2 |
| tails[0] | TAILS_ON | first edge after the flag |
| tails[1] | tails[0] | one edge later |
| bias_en | sync[1] | 3 |
| count[2:0] | count + 1 while bias_en and not ready, held at 7 while amp_en is set and tails[1] is not | 4 onwards |
| amp_en | set when bias_en and count = 7 | 11 |
| lo_en | set when amp_en, count = 7 and tails[1] | 19, or later if the flag is late |
| ready | set when lo_en and count = 3 | 4 edges after lo_en, 23 at the earliest |

Edge 1 is the first REF rising edge after EN. When EN rises exactly on a REF edge, that edge may or may not count, so bias_en comes 2 to 3 cycles after EN. Every output comes straight from a flop.

Yosys maps the RTL to 25 cells of sky130_fd_sc_hd: eleven dfrtp_1, the or2b_1 gate, two each of a41o_1, inv_1 and xnor2_1, and one each of a21o_1, and2_0, nand4_1, nor2b_1, o2111ai_1, o21ai_0 and o21bai_1. They cover 375 um2 and hold 416 transistors in the kit's cell netlists. The D input of sync[0] is tied to VDD in the SPICE netlist, so the netlist contains no tie cell, and TAILS_ON goes straight to the D input of tails[0].

## Waiting for the tails

TAILS_ON comes from the bias block. It rises about 100 to 200 ns after amp_en when IBIAS is present, because the tails ramp over about 150 ns, and it falls 100 to 300 ns after amp_en falls. amp_en rises on edge 11 and the counter reaches 7 again on edge 18, so a flag that rises less than 300 ns (6 cycles) after amp_en is through the synchroniser in time and the sequence runs exactly as without the wait. With IBIAS present that leaves at least 100 ns of margin.

When the flag is late, the counter stops at 7 with amp_en set and waits. The flag is sampled by the first REF rising edge after it rises, tails[1] follows one edge later, and lo_en is set on the edge after that. So lo_en rises on the third REF edge after the flag, 2 to 3 cycles after it. A flag that changes on a REF edge may or may not be seen by that edge, and lo_en then comes on the second or the third edge. READY follows lo_en by 4 cycles as usual, because the counter restarts from 0 when lo_en is set. For example, with EN just after a REF edge, a flag that rises 1.16 us after EN is seen on edge 24 (1.20 us), so lo_en rises on edge 26 (1.30 us) and READY on edge 30 (1.50 us).

If the flag never rises, bias_en and amp_en are set and lo_en and READY are not, for as long as EN stays high. Once lo_en is set, the counter no longer looks at the flag, so a flag that falls between lo_en and READY does not hold READY back, and READY stays set until EN falls, whatever the flag does afterwards. EN low during the wait clears every flop as usual.

Note that the flag may still be high from the last enable when EN rises again after a short power-down. This does no harm, because the LO step comes about 0.95 us after EN and the old flag falls at most 0.3 us after amp_en falls, so the new flag is the one that is sampled.

## Build

The make fragment rtl/seq.mk is run from the repository root, either included or as `make -f rtl/seq.mk TARGET`. Everything is written to build/seq.

| target | writes |
|---|---|
| seq | okavi_seq.v (gate netlist), okavi_seq.spice (transistor subcircuit of kit cells), kit_cells.spice (the kit subcircuits it uses, with buf_2 and inv_1), okavi_seq.vvp (gate netlist for d_cosim) |
| seq-test | tb_rtl.log and tb_gate.log, and prints the summed failures and unknown_outputs last |
| seq-clean | removes build/seq |

The kit's Verilog models are compiled with FUNCTIONAL and a 100 ps clock-to-output delay (UNIT_DELAY). Without a delay, the flops of the synchroniser race each other in Icarus on the shared clock. The d_cosim image is compiled with okavi_seq as its only root module, because the Icarus shim takes the first root as the model.

kit_cells.spice is for plain ngspice runs with the combined SKY130 library. Under signoff the deck's own copies of kit cells are dropped and the kit's are used, so the powerdown bench only needs `.include $ROOT/build/seq/okavi_seq.spice`.

## d_cosim wrapper

The wrapper deck defines okavi_seq with the ports of the transistor netlist (VDD VSS EN REF TAILS_ON BIAS_EN AMP_EN LO_EN READY). Inside, adc_bridge models with thresholds at vdd/2 feed d_cosim, which runs okavi_seq.vvp in Icarus, and dac_bridge models drive the outputs from 0 to vdd with 100 ps edges. The three inputs map to EN, REF and TAILS_ON and the outputs to bias_en, amp_en, lo_en and ready in the module's declaration order, which the netlist script checks against the subcircuit's ports. Since the bridge has a single threshold, TAILS_ON should reach it as a logic level from a gate in the bias block, not as a slow analog ramp. The dac_bridge output is an ideal source to ground, so each output should drive only a buffer input.

The vvp file is named as `$ROOT/build/seq/okavi_seq.vvp` in the .model line. signoff replaces $ROOT in every deck and included file, .model lines included, then links the file into the run folder and points sim_args at that link, because ngspice lowers the case of sim_args. A path relative to the run folder would not work, since `signoff sim` and `signoff run` use run folders of different depth. For a plain ngspice run, $ROOT has to be replaced by hand (with sed, for example).

Note that the wrapper and the transistor netlist share the subcircuit name. If okavi_seq were listed among the library cells, signoff would drop the wrapper's definition from a deck and simulate the transistors instead.

## Results

The testbench drives TAILS_ON as the bias block does with IBIAS present, 140 ns after amp_en rises and 200 ns after it falls. It sweeps EN rising over one REF period (0 to 1 ns in 0.05 ns steps, then 1 ns steps, the edge included) and checks every output's spacing in cycles and that it rises on a REF edge. It drops EN at 68 points spread over the whole sequence and on 24 REF edges, checks that all outputs fall together within 2 ns, and counts toggles of every flop output, flop clock pin and internal net while EN is low. The first test starts from an unknown EN and counts any x or z output after EN has been low.

The cases of a late or missing IBIAS drive the flag directly:

| case | trials | checked |
|---|---|---|
| flag late by 6, 7, 9 or 20 REF edges after amp_en, plus an offset swept over one period in the steps of the EN sweep | 276 | bias_en and amp_en as usual, lo_en on the third REF edge after the flag (second or third when the flag changes on an edge), READY 4 cycles later, each output once |
| flag absent for 60 cycles, then rising | 1 | outputs 0011 after 60 cycles, then lo_en and READY as above |
| flag falling after lo_en for 2 cycles, then after READY for 1 ns, 5 and 20 cycles | 1 | the normal sequence, and all outputs staying high |
| EN falling while the counter waits (6 points from 19.3 to 58.8 cycles), each followed by a wake with the flag | 12 | outputs 0011 while waiting, all outputs clear together, nothing toggles, then the normal sequence |

The 6-edge case puts the flag on either side of the last edge that still gives the normal timing. There lo_en comes on the normal edge 19 when the flag is seen at edge 17, and one edge later otherwise.

| view | trials | failures | unknown_outputs |
|---|---|---|---|
| RTL | 452 | 0 | 0 |
| gate netlist, 22 flop outputs and clock pins and 14 other nets watched | 452 | 0 | 0 |

The planted fault tests/faults/ready_with_lo_en.patch sets READY on the same condition as lo_en. The bench then reports 354 failures on each view, mostly READY 0 cycles after lo_en instead of 4.

The analog figures below are from the nine-flop sequencer before TAILS_ON was added and have not been repeated on the current netlist. The trial decks raise EN at 112 ns with REF at 20 MHz (1 ns edges, 50 ohm), buffer each output with a kit buf_2 and load READY with an inv_1. Times are taken at 0.9 V on the buffered outputs at tt.

| view | bias_en | amp_en | lo_en | ready | all low after EN falls |
|---|---|---|---|---|---|
| d_cosim wrapper | 250.7 ns | 650.7 ns | 1050.7 ns | 1250.8 ns | 0.28 to 0.29 ns |
| transistor netlist | 251.1 ns | 651.0 ns | 1051.0 ns | 1251.1 ns | 0.48 to 0.50 ns |

READY rises 1.139 us after EN in both, 22.8 cycles. With EN falling while REF is low, one cycle before ready would rise, the transistor netlist shows the clock rising 0.36 ns after EN, lo_en low 0.38 ns after EN, and the unbuffered ready never above 22 mV.

With EN low and REF running at ff, 1.98 V and 85 C, the sequencer draws 4.3 nA against its 0.4 uA budget (3.7 nA with REF held high or low). The Liberty leakage of the same cells at ff, 1.95 V and 100 C sums to 0.22 uA, about twenty times what ngspice gives with the combined models at that point (9.4 nA), so the Liberty figure should not stand in for this row.

## Power-up

EN is the only reset of the eleven flops. A host register that resets low holds them in reset while VDD ramps, but a part that is always on will often have EN tied high, and then the flops start in whatever state the transistors fall into. We ran the RTL from each of the 2048 power-up states with EN high and REF running for 40 edges (tb/okavi_seq_powerup_tb.sv), once with TAILS_ON high from the start, as when the bias and the tails come up with the supply, and once with TAILS_ON following amp_en by 140 ns. A legal state is one that the sequence passes through from reset with the flag rising once at any time. READY is high at once in 1024 states, and in 800 it stays high while amp_en or lo_en never rises, because the counter stops once READY is set. Such a part reports ready and never transmits until EN is pulsed low (the note "Sequencer stuck with READY high after power-up with EN tied high").

| power-up states with EN high | flag high from the start | flag following amp_en | nine flops, before TAILS_ON |
|---|---|---|---|
| states | 2048 | 2048 | 512 |
| legal | 59 | 59 | 24 |
| normal sequence (READY with the full lead on every enable and on the flag) | 52 | 52 | 13 |
| READY high at power-up | 1024 | 1024 | 256 |
| READY early | 1996 | 1996 | 499 |
| enables out of order | 1716 | 1716 | 429 |
| never complete | 800 | 800 | 200 |
| never complete, with READY high | 800 | 800 | 200 |

The full lead is 20 edges from bias_en, 12 from amp_en, 4 from lo_en and 6 from the first edge that sees the flag. The two flag cases give the same counts, and each is four times the nine-flop count except for the legal states, whose definition now includes the flag's synchroniser. So the tails flops add no new way to fail at power-up. A state that is not legal can still give a READY before the flag has been seen, for example one that starts with lo_en set, which is one more reason why the supply detector below must reset every flop.

A rule on EN would be broken in ordinary use, so the macro has its own supply detector, okavi_por, between the EN pin and the sequencer. It passes EN as EN_SEQ once VDD has passed about one PMOS threshold and its release timer has run, and holds EN_SEQ low below that and after every supply dip that it sees, which resets every flop. The sequencer's EN port is driven by EN_SEQ. The detector's design and its own benches (the 10 us ramp and the four fast dips) are in the block description "Supply detector".

### Figures

The power-up bench (benches/powerup.sp) runs the whole macro with the sequencer as kit cells at transistor level, so the flops power up as transistors. VDD ramps from 0 to the corner's supply in 1 us, which is what a load switch gives when it closes onto the radio's charged rail and the hardest case for the chokes. A regulator's soft start is slower. The flops see that as the same rise, but at ss_cold the whole macro does not (the datasheet's power-up section). The host's baseband, LO, REF and IBIAS mirror are on the same rail and scale with it, and LO and REF run throughout. With EN low through the ramp, EN rises 112 ns after it. With EN tied high, EN follows VDD. "Flops set at release" is read 5 ns before EN_SEQ rises, and a legal state is one that the sequence passes through from reset.

Figures from `make powerup` on the extracted core, on the tree of the commit "Power-up table: no gain figure where READY never rose; sequencer document points to the detector's" (2026-12-20):

| corner | case | VDD at release (V) | flops set at release | outputs high 20 ns after the ramp | legal | READY (us) | READY after EN (us) | supply peak in the ramp (mA) | 20 to 100 ns after the ramp (uA) | at the end (mA) | RF from VDD in the ramp (mV) | whole run (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | EN low through the ramp | 1.800 | 0 of 11 | none | yes | 2.252 | 1.140 | 0.098 | 0.84 | 5.09 | 2.5 | 0.281 |
| tt | EN tied high | 1.395 | 0 of 11 | bias_en | yes | 1.902 |  | 0.972 | 385 | 5.11 | 2.5 | 0.275 |
| ss_cold | EN low through the ramp | 1.620 | 0 of 11 | none | yes | 2.253 | 1.140 | 0.083 | 0.818 | 4.68 | 4.1 | 0.263 |
| ss_cold | EN tied high | 1.483 | 0 of 11 | none | yes | 2.053 |  | 0.417 | 82.7 | 4.68 | 4.1 | 0.263 |
| ff_hot | EN low through the ramp | 1.980 | 0 of 11 | none | yes | 2.252 | 1.140 | 0.113 | 0.898 | 5.27 | 2.3 | 0.289 |
| ff_hot | EN tied high | 1.311 | 0 of 11 | bias_en | yes | 1.802 |  | 1.318 | 549 | 5.29 | 2.3 | 0.280 |

In both cases every flop is reset when EN_SEQ rises, and the state 20 ns after the ramp is legal. EN_SEQ rises once at every corner. With EN tied high, READY comes 1.12 to 1.15 us after the detector lets go, part way up the ramp, and the macro draws 0.1 to 0.6 mA just after the ramp because the bias is already on. With EN low the supply reads 0.8 to 0.9 uA in the 80 ns after the ramp, while the detector's held supply charges, and falls to leakage with its time constant. The RF pins stay within 5 mV of VDD during the ramp, and their largest distance from VDD over the whole run is 0.26 to 0.29 V, as in the top bench, and is set when the LO is enabled.

The same target runs the top bench with the host's IBIAS source starting 1 us after EN (its reference rising over 50 ns from 1.112 us, with EN at 112 ns) and with the source missing (`--at ibias_on=1.112e-6 --at ibias=20e-6,0`). "Tails settled" is the last time the tail gate line is more than 2% from its level before EN falls.

| corner | case | tails settled after EN (us) | READY after EN (us) | READY after the tails (ns) | gain within 0.5 dB after EN (us) | gain (dB) | RF from VDD (V) |
|---|---|---|---|---|---|---|---|
| tt | IBIAS 1 us after EN | 1.290 | 1.540 | 250 | 1.540 | -6.10 | 0.272 |
| tt | IBIAS absent | never | never |  | 1.980 | -219.56 | 0.000 |
| ss_cold | IBIAS 1 us after EN | 1.308 | 1.590 | 282 | 1.570 | -6.96 | 0.275 |
| ss_cold | IBIAS absent | never | never |  | 1.980 | -209.97 | 0.000 |
| ff_hot | IBIAS 1 us after EN | 1.341 | 1.540 | 199 | 1.540 | -5.05 | 0.270 |
| ff_hot | IBIAS absent | never | never |  | 1.980 | -207.78 | 0.001 |

With the late source the sequencer held at its LO step until TAILS_ON had passed its synchroniser, and READY came 199 to 282 ns after the tails had settled, 0.40 to 0.45 us later than with IBIAS present. The gain was within 0.5 dB of its final value from READY on (the window that ends at READY is the first one with the LO running). With the source missing, amp_en rose and lo_en and READY did not, and the RF pins stayed within 1 mV of VDD.

### Integration

EN may be tied high or driven from a host register, and no order between EN, IBIAS and VDD is needed. READY tells the host that the sequence has run and the tails carry their current, not that VDD is within 1.62 to 1.98 V. With EN tied high and a supply that rises more slowly than about 0.6 V/us (a ramp to 1.8 V longer than about 3 us), READY can come before VDD has reached 1.62 V, so a host that starts transmitting on READY should also wait for its own supply-good signal. A supply dip to 0 V or 0.4 V with edges from 50 ns to 5 us resets every flop, and the sequence runs again. A dip whose bottom stays above about 0.9 V (1.1 V at ss_cold) leaves the sequencer running, which is harmless because the logic still works there, and at ss_cold dips to 0.7 to 0.8 V with fast edges are not caught (the block description "Supply detector").

## Place and route

The sequencer is also placed and routed by the kit's stock OpenROAD flow (ORFS) for sky130hd, which the specification asks of the logic. flow/seq_flow.sh calls the flow's own Makefile from outside with flow/config.mk, then times the final database at each corner on its own and prints the figures. `make flow` writes everything to build/flow, and the seq_flow bench of signoff/okavi.toml runs the same script into its own run folder. The flow synthesises rtl/okavi_seq.sv itself (slang front end), so its netlist is not the one in build/seq that the analog benches use.

The block is small, so the floorplan is given exactly. The die is 25.30 by 29.92 um and the core 24.38 by 24.48 um (53 sites by 9 rows), with one 2.72 um row of margin above and below and 0.46 um at the sides. The core had 8 rows for the nine-flop sequencer, but with eleven flops the cells filled 92% of it after buffering and detailed placement failed, so it grew by a row (the note "Sequencer placement failed with eleven flops on eight rows"). The core is narrower than the platform grid's 27.2 um strap pitch, where the stock PDN stops (PDN-0185), so flow/pdn.tcl has met4 and met5 straps 1.6 um wide on a 10.88 um pitch. They start 5.44 um into the core, because a met3 via pad next to an IO pin breaks m3.2 in the KLayout deck while the router's own check passes.

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs every corner it has loaded, not only the typical one |
| SLOW_LIB_FILES, FAST_LIB_FILES | ss_100C_1v60, ff_n40C_1v95 | the slow and fast Liberty of sky130_fd_sc_hd |
| DIE_AREA, CORE_AREA | above | CORE_UTILIZATION lets the rows snap, and the PDN then fails |
| PDN_TCL | flow/pdn.tcl | see above |
| DONT_USE_CELLS | the platform's list plus clkdlybuf4s15_1 | the kit cell breaks licon.8a in its own layout |
| PLACE_DENSITY | 0.95 | the core is sized to the cells, so placement may fill it |
| HOLD_SLACK_MARGIN | 0.1 ns | repair leaves some hold margin for sign-off's own extraction |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired once the SDC has been read again on the built tree |
| CTS_ARGS | the flow's default plus -dont_use_dummy_load | a dummy load makes the final report hang |
| USE_FILL | 0 | no metal density fill, which the platform writes to unused GDS layers (below); filler cells are placed either way |
| NUM_CORES | 2 | CI may have two cores |

The post-CTS step sets `::clock_tree_built`, sources the SDC again and then repairs timing and legalises. The flow unsets SDC_FILE after synthesis, so the SDC's path is passed as SEQ_SDC.

### Constraints

flow/okavi_seq.sdc is read by the flow and by the timing sessions of the script.

| item | constraint |
|---|---|
| REF | clock ref, 50 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| inputs | driven by a kit buf_2 |
| outputs | 10 fF (a kit buffer in okavi_analog and its wire), output delay 10 ns max and 0 min |
| EN | at most 2 ns to every flop's RESET_B, no hold check |
| TAILS_ON | clock tails, 50 ns, virtual, input delay 0; at most 2 ns to the D pin of tails[0], no hold check |

Output delays count from the registers' mean clock arrival (`at_mean_arrival` of the sign-off tool's sdc.tcl), which is the ideal REF edge before the tree is built. EN has no clock, because it is asynchronous to REF. It resets every flop and gates the clock, and the synchroniser takes its release, so it gets only a bound on how fast the reset reaches the eleven flops. The bound names the reset pins, because EN also passes the clock gate into the tree. That EN reaches the reset pins ahead of the clock edge that EN falling can make is shown by the transistor netlist run above, not by this timing.

TAILS_ON is asynchronous to REF as well and goes only to the first flop of its synchroniser, so it too gets a 2 ns bound and no hold check. The bound ends at the registers' data pins, which the flag reaches only at tails[0]. Unlike EN, the port has an input delay on a virtual clock of its own (tails). The OpenSTA in this OpenROAD counts a D pin that only an unclocked port reaches as an unconstrained endpoint even when a bound covers it, and the script's check_setup would then stop the bench (the note "TAILS_ON bound counted as unconstrained"). EN's pins are reset pins with recovery checks, which that check does not look at. The bound overrides the setup check between the two clocks, so the virtual clock adds no requirement of its own.

### Results

The script times the final database in one OpenROAD session per corner. Each session loads only that corner's Liberty and the final database, extracts parasitics with the kit's OpenRCX rules for the corner (max at slow, min at fast), reads the SDC with the tree marked as built, and fails if check_setup finds an unclocked register, an unconstrained endpoint or an output without a delay. The bench prints the worse of the two corners.

Figures from the extracted layout of the eleven-flop sequencer, `bash flow/seq_flow.sh` into an empty folder (the command of `make flow`):

| corner | Liberty | RC | setup slack (ns) | hold slack (ns) | REF setup slack (ns) | TAILS_ON bound slack (ns) |
|---|---|---|---|---|---|---|
| slow | ss_100C_1v60 | max | 1.230 | 0.625 | 38.264 | 1.240 |
| fast | ff_n40C_1v95 | min | 1.669 | 0.153 | 39.291 | 1.762 |

The worst setup path at both corners is the EN bound to count[2]'s RESET_B, with the TAILS_ON bound 0.01 ns behind it at the slow corner, and the worst REF path is ready to its output port. The worst hold path is tails[0] to tails[1]. The flow's own figures, from one session with both corners loaded, were 1.240 ns setup and 0.154 ns hold. The detailed router left no violation (an empty report), and the KLayout DRC of the final GDS (`make drc` of the flow) found none. The TAILS_ON slack comes from a separate session on the same database, SDC and parasitics.

The routed block has 11 dfrtp_1, 13 other logic cells (three of them half adders of the counter), an inverter and a tie cell, 3 clock buffers after the or2b gate, 6 port buffers (clkdlybuf4s25_1), 5 tap cells and 29 fill cells. The cells other than fill cover 509 um2, 85% of the 596.8 um2 core.

The whole of the script (flow, DRC and both timing sessions) took 155 s user and 17 s system CPU time and 148 s wall clock from an empty folder, under the shell's `time`. The nine-flop tree took 142 s user and 138 s wall clock on the same host the same hour, against the 73 s user recorded for it earlier on a quieter host, so the extra flops and the larger core cost about 13 s of CPU time and the rest is the host. Clock tree synthesis, global routing and detailed routing take most of it.

### DRC coverage

The flow's KLayout deck checks only the back-end and grid rules (its FEOL switch is off) and runs on four threads, and the project can't change either without copying the deck. Two further checks are not part of the bench and were run outside the bench on the final GDS, first of the nine-flop block and again of the eleven-flop one. A copy of the deck with FEOL on, on one thread, found nothing, so npc.2 next to the conb_1 tie cell did not occur here. Magic's full sky130A deck (`drc style drc(full)` on the flattened block) found nothing either, once clkdlybuf4s15_1 was kept out (see the note "Kit delay buffer breaks licon.8a").

The flow's metal density fill does not reach the kit's metal layers. With USE_FILL = 1 the flow's KLayout technology file maps no fill purpose, so the 36 metal fill shapes (on met2, met3 and met4 in the DEF) landed on GDS layers 7/28, 9/28 and 11/28, which sky130 does not use, and the DRC neither saw nor counted them. USE_FILL is therefore 0, and the block's metal is filled by the level that places it. A run with USE_FILL = 0 (`bash flow/seq_flow.sh /tmp/flowtry`) gave the same slacks, no route violation and no DRC error, with the same 33 filler cells in the rows, in 74 s of user CPU.
