* okavi_seq as its gate netlist in Icarus under d_cosim, for the top-level benches

* Same ports as the transistor netlist. Build build/seq/okavi_seq.vvp with make seq first.
.subckt okavi_seq VDD VSS EN REF TAILS_ON BIAS_EN AMP_EN LO_EN READY

* Inputs
aseq_in [%vd(EN VSS) %vd(REF VSS) %vd(TAILS_ON VSS)] [en_d ref_d tails_d] okavi_seq_adc
.model okavi_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic
* d_cosim maps the module's inputs (EN, REF, TAILS_ON) and outputs (bias_en, amp_en, lo_en, ready)
* in declaration order. signoff replaces $ROOT with the project's root and links the file
* into the run folder, because ngspice lowers the case of sim_args.
* The output delay of 50 ps must stay above the top bench's 40 ps step limit. An output that
* lands further back than the delay in an accepted analog step forces ngspice to redo the
* step, and a retry that falls before the Icarus time is a time reversal that the shim
* cannot undo (seen with 1 ps). With 200 ps the LO enable edge stopped the run at
* "timestep too small".
aseq [en_d ref_d tails_d] [bias_d amp_d lo_d ready_d] okavi_seq_logic
.model okavi_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/okavi_seq.vvp"] delay=50p

* Outputs
* The bridge is an ideal source to ground, so each output must see only a buffer input.
aseq_out [bias_d amp_d lo_d ready_d] [BIAS_EN AMP_EN LO_EN READY] okavi_seq_dac
.model okavi_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends okavi_seq
