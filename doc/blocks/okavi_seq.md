# Wake-up sequencer

The sequencer (okavi_seq) turns the macro on in four steps counted in REF cycles. EN is synchronised to REF by two flops, and bias_en follows one cycle later. A three-bit counter then spaces amp_en, lo_en and ready 8, 8 and 4 cycles apart, so READY rises 22 or 23 cycles (1.10 to 1.15 us) after EN. EN low resets every flop asynchronously.

| port | direction | function |
|---|---|---|
| EN | in | asynchronous enable, low resets every flop |
| REF | in | 20 MHz reference clock |
| bias_en | out | releases the bias |
| amp_en | out | releases amplifier A and the loop |
| lo_en | out | releases the LO driver |
| ready | out | READY pin |

## Logic

REF enters a single kit cell, an or2b_1 with EN on its inverted input, whose output is the clock of all nine flops (clock = REF | !EN). With EN low the clock sits high. REF then drives only the NOR stage inside the cell, where its NMOS pulls an output that is already low and its PMOS sits above a PMOS that EN holds off, so it draws no supply current and nothing after it toggles.

The clock idles high on purpose. EN rising can then make only a falling clock edge, and the first rising edge after EN is a real REF edge. EN falling while REF is low does make a rising edge, but it comes through three gate stages while EN resets the flops directly, so every flop is already in reset when it arrives. A runt clock pulse at EN rising reaches every flop, but only sync[0] has D different from Q at that moment. All other flops hold their reset value until sync[1] is set, which is what the synchroniser is there to protect.

| flops | D | rises at REF edge |
|---|---|---|
| sync[0] | 1 | 1 |
| sync[1] | sync[0] | 2 |
| bias_en | sync[1] | 3 |
| count[2:0] | count + 1 while bias_en and not ready | 4 onwards |
| amp_en | set when bias_en and count = 7 | 11 |
| lo_en | set when amp_en and count = 7 | 19 |
| ready | set when lo_en and count = 3 | 23 |

Edge 1 is the first REF rising edge after EN. When EN rises exactly on a REF edge, that edge may or may not count, so bias_en comes 2 to 3 cycles after EN. Every output comes straight from a flop.

Yosys maps the RTL to 20 cells of sky130_fd_sc_hd: nine dfrtp_1, the or2b_1 gate, three a41o_1, two xnor2_1 and one each of inv_1, nand2b_1, nand4b_1, and3b_1 and o21a_1, 315 um2 and 316 transistors. The D input of sync[0] is tied to VDD in the SPICE netlist, so the netlist contains no tie cell.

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

The wrapper deck defines okavi_seq with the ports of the transistor netlist (VDD VSS EN REF BIAS_EN AMP_EN LO_EN READY). Inside, adc_bridge models with thresholds at vdd/2 feed d_cosim, which runs okavi_seq.vvp in Icarus, and dac_bridge models drive the outputs from 0 to vdd with 100 ps edges. The inputs map to EN and REF and the outputs to bias_en, amp_en, lo_en and ready in the module's declaration order, which the netlist script checks. The dac_bridge output is an ideal source to ground, so each output should drive only a buffer input.

The vvp file is named as `$ROOT/build/seq/okavi_seq.vvp` in the .model line. signoff replaces $ROOT in every deck and included file, .model lines included, then links the file into the run folder and points sim_args at that link, because ngspice lowers the case of sim_args. A path relative to the run folder would not work, since `signoff sim` and `signoff run` use run folders of different depth. For a plain ngspice run, $ROOT has to be replaced by hand (with sed, for example).

Note that the wrapper and the transistor netlist share the subcircuit name. If okavi_seq were listed among the library cells, signoff would drop the wrapper's definition from a deck and simulate the transistors instead.

## Results

The testbench sweeps EN rising over one REF period (0 to 1 ns in 0.05 ns steps, then 1 ns steps, the edge included) and checks every output's spacing in cycles and that it rises on a REF edge. It drops EN at 68 points spread over the whole sequence and on 24 REF edges, checks that all outputs fall together within 2 ns, and counts toggles of every flop output, flop clock pin and internal net while EN is low. The first test starts from an unknown EN and counts any x or z output after EN has been low.

| view | trials | failures | unknown_outputs |
|---|---|---|---|
| RTL | 162 | 0 | 0 |
| gate netlist, 18 flop outputs and clock pins and 11 other nets watched | 162 | 0 | 0 |

The trial decks raise EN at 112 ns with REF at 20 MHz (1 ns edges, 50 ohm), buffer each output with a kit buf_2 and load READY with an inv_1. Times are taken at 0.9 V on the buffered outputs at tt.

| view | bias_en | amp_en | lo_en | ready | all low after EN falls |
|---|---|---|---|---|---|
| d_cosim wrapper | 250.7 ns | 650.7 ns | 1050.7 ns | 1250.8 ns | 0.28 to 0.29 ns |
| transistor netlist | 251.1 ns | 651.0 ns | 1051.0 ns | 1251.1 ns | 0.48 to 0.50 ns |

READY rises 1.139 us after EN in both, 22.8 cycles. With EN falling while REF is low, one cycle before ready would rise, the transistor netlist shows the clock rising 0.36 ns after EN, lo_en low 0.38 ns after EN, and the unbuffered ready never above 22 mV.

With EN low and REF running at ff, 1.98 V and 85 C, the sequencer draws 4.3 nA against its 0.4 uA budget (3.7 nA with REF held high or low). The Liberty leakage of the same cells at ff, 1.95 V and 100 C sums to 0.22 uA, about twenty times what ngspice gives with the combined models at that point (9.4 nA), so the Liberty figure should not stand in for this row.

## Power-up

EN is the only reset of the nine flops. A host register that resets low holds them in reset while VDD ramps, but a part that is always on will often have EN tied high, and then the flops start in whatever state the transistors fall into. We ran the RTL from each of the 512 power-up states with EN high and REF running (tb/okavi_seq_powerup_tb.sv). Only 24 of them are states of the sequence. READY is high at once in 256 of them, and in 200 it stays high while amp_en or lo_en never rises, because the counter stops once READY is set. Such a part reports ready and never transmits until EN is pulsed low (the note "Sequencer stuck with READY high after power-up with EN tied high").

A rule on EN would be broken in ordinary use, so the macro has its own supply detector, okavi_por, between the EN pin and the sequencer. It passes EN as EN_SEQ once VDD has passed about one PMOS threshold, and holds EN_SEQ low below that, which resets every flop. The RTL and the flow are unchanged, and the sequencer's EN port is now driven by EN_SEQ.

| device | size (W/L, um) | role |
|---|---|---|
| XPD | 2/1 PMOS, gate on EN's inverse | pulls the detector node up once VDD passes its threshold |
| XNDA, XNDB | 0.42/8 NMOS each, in series, gates at VDD | long pull-down that holds the node low below the threshold |
| XPH | 0.42/1 PMOS, gate on the NAND output | hysteresis once EN_SEQ is high |
| NAND and inverter | logic sizes, PMOS at L = 0.35 | EN_SEQ = EN and the detector node |

With EN low, XPD is off, so the detector draws only leakage in power-down, and EN rising reaches the sequencer within 2 ns. With EN high it draws 2.9 to 4.2 uA through the pull-down.

### Figures

The detector bench (benches/por.sp) runs the detector alone with EN tied high, VDD rising over 10 us and the sequencer's transistor netlist as load. A second copy on a steady supply has EN raised from 50 ohm for the delay and the current. Figures from `make powerup`, schematic:

| corner | enable held low from (V) | released at (V) | EN to the sequencer (ns) | current with EN low (nA) | with EN high (uA) |
|---|---|---|---|---|---|
| tt | 0.700 | 1.051 | 1.06 | 0.010 | 3.54 |
| ss_cold | 0.856 | 1.198 | 1.78 | 0.008 | 2.89 |
| ff_hot | 0.588 | 0.913 | 0.76 | 0.032 | 4.23 |

"Held low from" is the supply above which EN_SEQ stays below 10% of VDD up to the release. Below it the detector node follows VDD, but no gate has a defined output there either. The release sits 0.42 V below the lowest supply at ss_cold.

The power-up bench (benches/powerup.sp) runs the whole macro with the sequencer as kit cells at transistor level, so the flops power up as transistors. VDD ramps from 0 to the corner's supply in 1 us, which is what a load switch gives when it closes onto the radio's charged rail and the hardest case for the chokes. A regulator's soft start is slower, and the flops see that as the same rise. The host's baseband, LO, REF and IBIAS mirror are on the same rail and scale with it, and LO and REF run throughout. With EN low through the ramp, EN rises 112 ns after it. With EN tied high, EN follows VDD. "Flops set at release" is read 5 ns before EN_SEQ rises, and a legal state is one that the sequence passes through from reset.

Figures from `make powerup` on the extracted core, on the tree of the commit "Supply detector release row on the por bench":

| corner | case | VDD at release (V) | flops set at release | outputs high 20 ns after the ramp | legal | READY (us) | READY after EN (us) | supply peak in the ramp (mA) | 20 to 100 ns after the ramp (uA) | at the end (mA) | RF from VDD in the ramp (mV) | whole run (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | EN low through the ramp | 1.800 | 0 of 9 | none | yes | 2.252 | 1.140 | 0.097 | 0.385 | 5.09 | 2.5 | 0.283 |
| tt | EN tied high | 1.084 | 0 of 9 | bias_en | yes | 1.752 |  | 0.901 | 384 | 5.11 | 2.5 | 0.283 |
| ss_cold | EN low through the ramp | 1.620 | 0 of 9 | none | yes | 2.253 | 1.140 | 0.082 | 0.363 | 4.65 | 4.1 | 0.260 |
| ss_cold | EN tied high | 1.224 | 0 of 9 | bias_en | yes | 1.903 |  | 0.540 | 264 | 4.82 | 4.1 | 0.266 |
| ff_hot | EN low through the ramp | 1.980 | 0 of 9 | none | yes | 2.252 | 1.140 | 0.112 | 0.411 | 5.27 | 2.3 | 0.290 |
| ff_hot | EN tied high | 0.953 (first rise at 0.700) | 0 of 9 | bias_en, amp_en | yes | 1.602 |  | 1.266 | 760 | 5.28 | 2.3 | 0.281 |

In both cases every flop is reset when EN_SEQ rises for the last time, and the state 20 ns after the ramp is legal. With EN tied high, READY comes 1.12 to 1.15 us after the detector lets go, part way up the ramp, and the macro draws 0.3 to 0.8 mA at the end of the ramp because the bias is already on. The RF pins stay within 5 mV of VDD during the ramp, and their largest distance from VDD over the whole run is 0.26 to 0.29 V, as in the top bench, and is set when the LO is enabled.

At ff_hot with EN tied high, EN_SEQ rose once at 0.70 V and fell again before the release at 0.95 V. The flops were reset again before the release, so it did no harm here, but it means the 1 us ramp moves the detector node in the range where the 10 us ramp holds it low. The note on the power-up state has what is known of it.

### Integration

EN may be tied high or driven from a host register, and no order between EN and VDD is needed. READY tells the host that the sequence has run, not that VDD is within 1.62 to 1.98 V. With EN tied high and a supply that rises more slowly than about 0.6 V/us (a ramp to 1.8 V longer than about 3 us), READY can come before VDD has reached 1.62 V, so a host that starts transmitting on READY should also wait for its own supply-good signal. A supply dip that does not go below the detector's threshold leaves the sequencer running, and we have not simulated a dip that does.

## Place and route

The sequencer is also placed and routed by the kit's stock OpenROAD flow (ORFS) for sky130hd, which the specification asks of the logic. flow/seq_flow.sh calls the flow's own Makefile from outside with flow/config.mk, then times the final database at each corner on its own and prints the figures. `make flow` writes everything to build/flow, and the seq_flow bench of signoff/okavi.toml runs the same script into its own run folder. The flow synthesises rtl/okavi_seq.sv itself (slang front end), so its netlist is not the one in build/seq that the analog benches use.

The block is small, so the floorplan is given exactly. The die is 25.30 by 27.20 um and the core 24.38 by 21.76 um (53 sites by 8 rows), with one 2.72 um row of margin above and below and 0.46 um at the sides. The core is narrower than the platform grid's 27.2 um strap pitch, where the stock PDN stops (PDN-0185), so flow/pdn.tcl has met4 and met5 straps 1.6 um wide on a 10.88 um pitch. They start 5.44 um into the core, because a met3 via pad next to an IO pin breaks m3.2 in the KLayout deck while the router's own check passes.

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

Output delays count from the registers' mean clock arrival (`at_mean_arrival` of the sign-off tool's sdc.tcl), which is the ideal REF edge before the tree is built. EN has no clock, because it is asynchronous to REF. It resets every flop and gates the clock, and the synchroniser takes its release, so it gets only a bound on how fast the reset reaches the nine flops. The bound names the reset pins, because EN also passes the clock gate into the tree. That EN reaches the reset pins ahead of the clock edge that EN falling can make is shown by the transistor netlist run above, not by this timing.

### Results

The script times the final database in one OpenROAD session per corner. Each session loads only that corner's Liberty and the final database, extracts parasitics with the kit's OpenRCX rules for the corner (max at slow, min at fast), reads the SDC with the tree marked as built, and fails if check_setup finds an unclocked register, an unconstrained endpoint or an output without a delay. The bench prints the worse of the two corners.

Figures from the extracted layout, `make flow` on 2026-12-20, repeated by `signoff sim signoff/okavi.toml seq_flow` with the same figures:

| corner | Liberty | RC | setup slack (ns) | hold slack (ns) | REF setup slack (ns) |
|---|---|---|---|---|---|
| slow | ss_100C_1v60 | max | 1.355 | 0.641 | 38.273 |
| fast | ff_n40C_1v95 | min | 1.720 | 0.161 | 39.295 |

The worst setup path at both corners is the EN bound to count[2]'s RESET_B, and the worst REF path is bias_en to its output port. The worst hold path is sync[1] to bias_en. The flow's own figures, from one session with both corners loaded, were 1.366 ns setup and 0.160 ns hold. The detailed router left no violation (an empty report), and the KLayout DRC of the final GDS (`make drc` of the flow) found none.

The routed block has 9 dfrtp_1, 12 other logic cells and an inverter, 3 clock buffers after the or2b gate, 5 port buffers (clkdlybuf4s25_1), 5 tap cells and 33 fill cells. The cells other than fill cover 428 um2, 81% of the 530.5 um2 core.

The whole of `make flow` (flow, DRC and both timing sessions) took 73.3 s user and 14.3 s system CPU time and 76.1 s wall clock from an empty build/flow, under `/usr/bin/time`, on a host shared with other jobs.

### DRC coverage

The flow's KLayout deck checks only the back-end and grid rules (its FEOL switch is off) and runs on four threads, and the project can't change either without copying the deck. Two further checks were run once on the same GDS and are not part of the bench. A copy of the deck with FEOL on, on one thread, found nothing, so npc.2 next to the conb_1 tie cell did not occur here. Magic's full sky130A deck (`drc style drc(full)`) found nothing either, once clkdlybuf4s15_1 was kept out (see the note "Kit delay buffer breaks licon.8a").

The flow's metal density fill does not reach the kit's metal layers. With USE_FILL = 1 the flow's KLayout technology file maps no fill purpose, so the 36 metal fill shapes (on met2, met3 and met4 in the DEF) landed on GDS layers 7/28, 9/28 and 11/28, which sky130 does not use, and the DRC neither saw nor counted them. USE_FILL is therefore 0, and the block's metal is filled by the level that places it. A run with USE_FILL = 0 (`bash flow/seq_flow.sh /tmp/flowtry`) gave the same slacks, no route violation and no DRC error, with the same 33 filler cells in the rows, in 74 s of user CPU.
