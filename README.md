# Okavi

Okavi is a transmit upconversion mixer hard macro on SKY130 for a duty-cycled radio. A baseband voltage is turned into current by a source-degenerated NMOS pair that a replica loop linearises, eight copies of that pair drive an NMOS switching quad at 200 MHz, and the quad delivers the upper and lower sidebands into a 100 ohm differential load. A small sequencer wakes the macro from leakage-only power-down in about 1.14 us.

The replica loop is the point of the design. Amplifier A drives the gates of the replica unit and of the eight main units together. Each summing node X has one R2 to a baseband pin and one R2 to the replica load node Y, so the loop holds Y at minus the input and the replica carries the input over R1 in parallel with R2. The main converter copies that current eight times at the same gate, source and drain voltages, and the quad passes its fundamental with the 2/pi factor of a square wave:

    G = N (2/pi) R_L (1/R1 + 1/R2),  N = 8, R_L = 50 ohm, R1 = 535 ohm, R2 = 10 kohm  ->  -6.00 dB

Both resistors are res_high_po, so the gain moves only with their sheet resistance (about -0.9 dB at ss_cold and +1.0 dB at ff_hot). R1 is chosen to centre the gain between the resistor extremes, including the crossings where the high resistor corner meets 85 C. Two static trims take out what is left: GT[4:0] switches binary segments of R1 (steps of about 1.7% of the loop's conductance, -2.75 to +1.97 dB), and CT[6:0] drives a current DAC of 63 units of about 1 uA on one replica load node, which cancels the converter's offset and so the carrier. With both codes at zero the macro is the untrimmed circuit that the specification's rows judge.

```
   EN ──> okavi_por ──> okavi_seq (REF, TAILS_ON) ──> bias_en, amp_en, lo_en (kit buffers) ──> READY
                                 │
   IBIAS ────> okavi_bias ──> VBN, VBP, VSREF, NTAIL (tail ramp), AMPON, TAILS_ON
                                 │
                                 ▼
   BBP/BBN ── R2 ──> X ──> okavi_amp ──> G ──┬──> replica unit ──> replica switch ──> Y ── R1 ── header ── VDD
                     ▲    (CMFB from S)      │                                        │
                     └──────── R2 ───────────┼────────────────────────────────────────┘
                                             └──> 8 main units ──> quad ──> RFP/RFN (chokes, 100 ohm)
                                                                     ▲
   LO ────────────────────────────────────────────> okavi_lodrv ──> LOP/LON
```

## Results

Both configurations end SIGNOFF PASS in the clean-clone CI run of the commit "Carrier DAC on one summing node with fingered bits (66 transistors in place of 164), which halves the cost it adds to every analog bench; ..." (`.ci/run` with HOME unset and CI=true, 2026-12-21): okavi passed spec (39 of 39 items) and faults (5 of 5), and okavi_core passed drc, lvs, pex, spec and its layout fault, with 104 tests passed and no failure in the sequencer's testbench. Later commits change only documents, comments, signoff/pending and one constant of tools/trim_bench.py, written as math.pi with the same value. signoff's tables say "met on the schematic" for every row of the okavi configuration, because kind models names no extraction, but each run there simulates the extracted core from the run's cells.spice.

The core (okavi_core) is drawn by tools/core_layout.py, checked by Magic, KLayout and netgen, and extracted. The other blocks are transistor netlists with estimated wire loads between them. The sequencer is routed by the stock OpenROAD flow. Each row below has up to three sets of figures:

- Schematic: the core's transistor netlist as well, from `make schematic` (every bench of signoff/okavi.toml with `signoff sim --schematic`) on 2026-12-20, on the tree before the supply-dip, tail-flag and IBIAS-switch work and before the trims. okavi_analog carries only the wiring between blocks, so these runs leave out the core's own wiring (about 140 fF on each gate line and 230 fF on S in the extraction). That work changed no device of the signal path. The bias, detector and dip benches hold no core, so their schematic figures are those of the CI run, and the powerdown and top figures of that column are the earlier tree's.
- Extracted: the extracted core, from `make signoff` (`signoff run` of signoff/okavi.toml and signoff/okavi_core.toml) in the CI run above. The sequencer's slacks and violations are those of its routed layout with extracted parasitics, from the seq_flow bench of the same run.
- Model: the Verilog-A model (model/okavi.va) with its parameters fitted by the model bench at each corner from block runs on the extracted core, in the same run. The model's IM3 at -26 dBm is its im3_m26_dbc.

The circuit is that of the bias tolerance work (100 ohm degeneration, W = 60 quad, R1 at 535 ohm, the longer R1 header), with the IBIAS switch in the input diode's drain-to-gate link, the tail-on flag, the eleven-flop sequencer and the supply detector that resets on dips, and now the trims, judged with both codes at zero except in the trimmed rows. R1 is a fixed part and the gain segments, which costs the replica loop about 3 degrees of phase margin (69.5, 65.3 and 73.0 degrees against 72.4, 68.4 and 75.7 before), and the DAC adds off-switch capacitance on Y. The mismatch draws follow the order of the devices in the netlist, so the samples of this run differ from those of the earlier tree (gain -6.16 to -6.06 dB against -6.26 to -6.00 dB at tt), while the nominal figures of the signal path moved by no more than 0.05 dB (op1db at ss_cold), 0.4 mV of saturation margin and 0.3 degrees of phase margin.

Mismatch samples are taken at tt in these runs, so the im3 and gain rows show the range of the eight tt samples at tt and the nominal figure at the other corners. `make mismatch` adds samples at the extreme corners (below).

| row | limit | schematic tt | schematic ss_cold | schematic ff_hot | extracted tt | extracted ss_cold | extracted ff_hot | model tt | model ss_cold | model ff_hot | bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| im3 (dBc) | at most -40 | -82.3 to -80.4 | -83.2 | -78.9 | -81.6 to -79.6 | -81.0 | -78.9 | -83.6 | -84.8 | -80.7 | twotone |
| op1db (dBm) | at least -14 | -8.79 | -8.33 | -9.47 | -8.79 | -8.43 | -9.47 | | | | compression |
| gain (dB) | -7.5 to -4.5 | -6.17 to -6.00 | -6.96 | -5.05 | -6.15 to -6.06 | -6.94 | -5.06 | -6.11 | -6.96 | -5.07 | gain |
| wake (us) | at most 2.0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | | | | top |
| powerdown_current (uA, VDD and the IBIAS source, trim inputs at VDD - 0.36 V) | at most 2.0, ff_hot | | | 0.0075 | | | 0.0092 | | | | powerdown |
| active_power (mW) | at most 12, tt | 9.20 | (8.03) | (10.43) | 9.24 | (8.08) | (10.50) | | | | gain |
| loop_phase_margin (deg) | at least 55 | 70.6 | 66.2 | 74.2 | 69.5 | 65.3 | 73.0 | | | | loop |
| function_tt (dB) | -7.5 to -4.5, tt | -6.10 | | | -6.10 | | | | | | top |
| function (dB) | -7.5 to -4.5 | -6.10 | -6.96 | -5.05 | -6.10 | -6.94 | -5.06 | | | | top |
| cmfb_phase_margin (deg) | at least 55 | 73.0 | 73.4 | 70.3 | 71.9 | 72.4 | 69.1 | | | | loop |
| bias_startup (ns) | at most 400 | 145 | 159 | 132 | 145 | 159 | 132 | | | | bias |
| model_gain (dB, model against its own transistor run) | at most 0.3 | | | | | | | 0.012 | 0.014 | 0.010 | model |
| logic_bench (failures) | 0 | 0 | | | 0 | | | | | | seq_bench |
| logic_reset (unknown outputs) | 0 | 0 | | | 0 | | | | | | seq_bench |
| logic_setup, logic_hold (ns), logic_routing | slack at least 0, no violation | | | | 1.230, 0.153, 0 (routed) | | | | | | seq_flow |
| lo_feedthrough (dBm, stretch, worst of 30 samples, untrimmed) | at most -45 | -32.2 | | | -33.5 | | | | | | lo_leak |
| im3_model_m20 (dBc, stretch) | at most -40 | | | | | | | -71.8 | -74.0 | -69.2 | model |

The project adds rows of its own, for the nominal extreme corners and for cases from the design review, and the drawn core's configuration has the one locked row im3_extracted:

| row | limit | schematic tt | schematic ss_cold | schematic ff_hot | extracted tt | extracted ss_cold | extracted ff_hot | model tt | model ss_cold | model ff_hot | bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_every_corner (dB, nominal) | -7.5 to -4.5 | -6.10 | -6.96 | -5.05 | -6.10 | -6.94 | -5.06 | | | | gain |
| im3_every_corner (dBc, nominal) | at most -40 | -81.5 | -83.2 | -78.9 | -80.5 | -81.0 | -78.9 | | | | twotone |
| saturation (mV, least Vds - Vdsat) | at least 0 | 79.1 | 47.9 | 105.3 | 76.2 | 46.2 | 101.6 | | | | twotone |
| s_follows_vsref (mV, S - VSREF) | -10 to 10 | 0.10 | -0.32 | 0.59 | 0.10 | -0.31 | 0.60 | | | | gain |
| rf_excursion (V from VDD, whole run) | at most 0.3 | 0.289 | 0.270 | 0.294 | 0.283 | 0.271 | 0.289 | | | | top |
| quad_hold (mV below VDD in the amplifier slot) | at most 50 | 0.69 | 0.67 | 0.66 | 0.66 | 0.64 | 0.64 | | | | top |
| lo_crossing (V above VDD - 0.35 V) | at least 0 | 0.162 | 0.215 | 0.077 | 0.162 | 0.215 | 0.077 | | | | lodrv |
| im3_extracted (dBc, okavi_core configuration) | at most -40 | | | | -80.5 | -81.0 | -78.9 | | | | twotone |
| gain_hot_rhigh (dB, ss_cold process and resistors at 85 C) | -7.5 to -4.5 | | -7.459 | | | -7.466 | | | | | gain |
| saturation_low_supply_hot (mV, 1.62 V and 85 C, IBIAS 20 uA / 22 uA) | at least 0 | | 66.3 / 29.0 | 71.3 / 43.6 | | 67.3 / 29.4 | 69.2 / 41.5 | | | | twotone |
| op1db_low_bias (dBm, IBIAS 18 uA) | at least -14 | (-9.77) | (-9.16) | -10.35 | (-9.79) | (-9.36) | -10.35 | | | | compression |
| powerdown_current_sleeping_filter (uA, baseband pins at 0 V) | at most 2.0, ff_hot | | | 0.0076 | | | 0.0095 | | | | powerdown |
| por_release (V, supply detector on a 10 us ramp) | at most 1.45 | | 1.248 | | | 1.248 | | | | | por |
| por_dip (sequencer flops set at the release after four supply dips) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | | | | dip |
| model_gain_window (dB) | -7.5 to -4.5 | | | | | | | -6.11 | -6.96 | -5.07 | model |
| gain_trimmed (dB, after the gain search; GT chosen) | -6.2 to -5.8 | | | | -5.958 (+1) | -5.979 (+7) | -5.974 (-6) | | | | gain_trim |
| gain_trimmed_hot_rhigh, gain_trimmed_cold_rlow (dB, ss_cold at 85 C, ff_hot at -40 C) | -6.2 to -5.8 | | | | | -6.013 (+11) | -5.946 (-9) | | | | gain_trim |
| loop_phase_margin_trimmed (deg, at the chosen GT; the two crossings) | at least 55 | | | | 70.1 | 69.3; 75.0 | 69.7; 65.5 | | | | gain_trim |
| carrier_trimmed (dBm, 16 samples at tt, each at its own GT) | at most -55 | | | | -80.1 to -65.1 | | | | | | carrier_trim |
| gain_trimmed_samples (dB, stretch, the carrier row's samples) | -6.2 to -5.8 | | | | -6.065 to -5.930 | | | | | | carrier_trim |
| logic_drc (KLayout errors in the sequencer's GDS) | 0 | | | | 0 (routed) | | | | | | seq_flow |

Figures in parentheses are printed for information at corners where the row is not judged. op1db_low_bias is judged at ff_hot, where the 1 dB point is lowest, and por_release at ss_cold, where the detector's threshold is highest; the other corners' figures of op1db_low_bias come from `make schematic` and from the first CI run of the bias tolerance work. The supply detector's benches hold no core, so their figures are the same in both columns. por_dip runs the detector and the sequencer's transistor netlist through dips to 0 V and 0.4 V with 50 ns and 200 ns edges, each 0.5 us at the bottom, and READY came again 1.11 to 1.15 us after each release.

The okavi_core configuration lists the drawn core alone. Its two-tone deck (benches/core_twotone.sp) brings in the undrawn blocks as their schematics, which the okavi configuration signs off, so signoff judges im3_extracted on the extracted core and notes the other blocks' devices as kit devices in no layout.

gain_hot_rhigh and saturation_low_supply_hot keep two crossing cases in CI (`at` in the configuration), with the slow or fast corner's process and resistors at another supply and temperature, and the second at the nominal bias current and 10% above it. The saturation row is the least Vds - Vdsat over the two-tone run of the converter pairs, their tails, the conducting quad switch, the replica switches and amplifier A's output cascodes. The tails set it at the locked corners, and the converter pairs at ss, 1.62 V, 85 C with 22 uA. The drawn core has 100 devices after extraction (82 transistor fingers and 18 resistors, against 51 devices in the schematic), covers 9323 um2 and adds 914 fF of wiring capacitance (`signoff run signoff/okavi_core.toml` in the CI run above). Its floorplan is described in doc/blocks/.

Over mismatch at every locked corner (extracted core, `make mismatch` on 2026-12-20 on the tree before the supply-dip, tail-flag and IBIAS-switch work, with that tree's draws; eight samples for gain, twotone and loop and 30 for lo_leak):

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (dB) | -7.5 to -4.5 | -6.26 to -6.00 | -7.13 to -6.85 | -5.19 to -4.95 |
| im3 (dBc) | at most -40 | -81.5 to -79.8 | -81.9 to -80.1 | -79.7 to -78.2 |
| loop phase margin (deg) | at least 55 | 71.6 to 73.4 | 67.0 to 69.9 | 75.0 to 76.4 |
| CMFB phase margin (deg) | at least 55 | 70.3 to 72.7 | 69.4 to 74.3 | 67.9 to 69.6 |
| lo_feedthrough (dBm, stretch) | at most -45 | -78.7 to -30.9 | -81.2 to -31.2 | -72.0 to -30.2 |

The gain keeps 0.37 dB to -7.5 dB at ss_cold and 0.45 dB to -4.5 dB at ff_hot over these samples. With the 200 ohm degeneration it kept 0.47 and 0.48 dB. The lower degeneration that the bias tolerance needed lets a threshold mismatch between a main unit and the replica move more current, so the samples spread more and the untrimmed LO feedthrough rose by about 3 dB (the note "Converter pairs in triode with IBIAS 10% high"). The document "Okavi over mismatch at every locked corner" in doc/ has the table with the nominal runs.

The benches print more than the rows hold. At tt on the extracted core the replica loop has 21.8 dB of gain at 6 MHz and crosses unity at 72 MHz, the common-mode loop crosses at 15 MHz, and READY rises 1.14 us after EN at every corner. At the 1 dB drive the converter drains are 52 mV into triode at tt and 147 mV at ss_cold (drain_margin_mv, extracted), which is what compresses the output. The RF pins sit about 0.25 V below VDD in operation because 2 mA flows through each choke's 126 ohm, so most of rf_excursion is DC drop.

At the crossings between the locked corners ("Okavi at the crossing corners" in doc/, `make crossings` on the tree before the trims) every block works and every row is met on the schematic. The gain has no room left there untrimmed. With the gain trim's segments at GT = 0 it is -4.482 dB with the resistors low at -40 C on slow transistors and -7.516 dB with them high at 85 C on fast transistors, just outside the window (`signoff sim crossings/okavi_crossings.toml gain gain_trim --samples 0`, schematic). The sheet resistance's spread with its temperature coefficient is as wide as the window (the note "Gain window filled by the resistor spread at the crossings"), so the case is listed in signoff/pending. The gain search of the same run brings them to -6.081 and -6.060 dB, and every one of the eight crossings to within 0.09 dB of -6.0 dB, with the loop's phase margin at 61.5 degrees or more at the codes chosen (schematic core). `make crossings` now runs the gain search at each crossing as well.

## Bias current, power-down, supply and power-up

IBIAS is 20 uA +/- 10% from a current source whose compliance ends at VDD. The pin goes straight to the drain of the input diode, and a transmission gate in the diode's drain-to-gate link carries no DC, so in operation the pin sits at the bare diode's VGS: 0.76 V at ff_hot, 0.79 V at tt and 0.84 V at ss_cold with 22 uA and 1.62 V (bias bench, schematic). That leaves the source about 0.78 V of headroom at 1.62 V, where the switch in series with the pin left it 0.45 V. In power-down the gate opens and the diode's gate line is held at VSS, so the pin draws only leakage (0.08 pA at ff_hot) and floats up to the source's compliance. The power-down current is now counted as the current of VDD and of the IBIAS source together: 0.0074 uA at ff_hot with the baseband pins at VDD/2 and 0.0076 uA with them held at 0 V by a sleeping filter (extracted core, CI run above), against 0.181 uA of VDD alone and 19.9 uA at IBIAS before. About 34 uA of DC flows out of each baseband pin into the filter in operation, because amplifier A's summing nodes sit near 1.26 V at tt.

Over the bias tolerance every transistor of the signal path stays saturated at 1.62 V and 85 C (30.5 mV least, at ss with 22 uA), and the 1 dB point stays at -10.36 dBm or above with 18 uA.

Ripple on VDD reaches the output mainly as phase modulation from the LO driver, whose delay falls as VDD rises. With 20 mV peak at 1 MHz the ripple sidebands around the wanted tone are -47.1 dBc at tt, -38.3 dBc at ss_cold and -53.3 dBc at ff_hot, of which the AM part is -78.8 to -83.3 dBc (extracted core, `make ripple`, the note "Supply ripple reaches the sideband as LO phase modulation").

A supply detector (okavi_por) holds the sequencer in reset until VDD has passed 1.01 to 1.25 V over the corners on a 10 us ramp, and again after every supply dip that it sees. It keeps a copy of the supply on a capacitor with a time constant of 0.3 to 0.55 us, raises a dip flag when VDD falls about one PMOS threshold below that copy, and releases the sequencer only after a timer has run once VDD is back. So a dip to 0 V or 0.4 V with 50 ns or 200 ns edges resets every flop, and the sequence runs again (READY 1.11 to 1.15 us after the release, the dip bench at every corner). Dips to 0.7 to 0.8 V with 50 ns edges at ss_cold are not caught and stand in signoff/pending (the note "Supply detector reach at ss_cold"). EN may be tied high or driven from a host register, and no order between VDD, IBIAS and EN is needed, because READY also waits for the tails to carry their current. With EN tied high and a supply ramp of 1 us or faster, READY rises about 1.15 us after the detector releases. A 10 us ramp fails to give the normal sequence at ss_cold, because the amplifier step waits until VDD is close to the bottom of its range, so READY comes later (the datasheet's power-up section). READY tells the host that the sequence has run and the output is valid, not that VDD is in range, so with a supply that ramps more slowly than about 0.6 V/us the host should also wait for its own supply-good signal (`make powerup`, the note "Sequencer stuck with READY high after power-up with EN tied high").

## CI time

The clean-clone CI run named under Results (`.ci/run` with HOME unset and CI=true, nothing else running on the eight-core host) took 50.4 minutes of wall time and 285.7 CPU-minutes of user time (`times`). tools/cputime.py, which now adds the command benches' own CPU figure (the model bench, the trim searches) to the decks' analysis time, printed 291.9 minutes over 118 runs, the longest the top bench at ff_hot with 10.6 minutes. The run before the trims took 129.4 CPU-minutes. The trims added 98 transistors to okavi_analog, which made every run of it about 1.8 times longer, because ngspice's time there goes into evaluating transistors (the two-tone runs took 317 to 375 s against 142 to 166 s), and their searches add 31.9 minutes of their own (34.9 with their fault). The aim of 100 CPU-minutes is missed, and a two-core host would need more than the 120 minutes that CI has there unless its runs are much less slowed than here by sharing the host, so signoff/pending keeps ci_time with these figures. The notes "CI time of the okavi configuration" and "Carrier DAC doubled the analog benches' time" have the run-by-run figures.

## Ports

| pin | direction | use |
|---|---|---|
| BBP, BBN | analog in | baseband from the transmit filter, common mode VDD/2; about 34 uA of DC flows out of each pin through R2, because the summing nodes sit near 1.26 V |
| LO | digital in | 200 MHz square wave, 0 to VDD |
| REF | digital in | 20 MHz reference clock for the sequencer |
| IBIAS | analog in | 20 uA +/- 10% into the pin from a current source that holds it up to 0.84 V (at 1.62 V supply); switched off in power-down, when the pin floats up to the source's compliance; every converter tail is 25 times this current |
| EN | digital in | asynchronous enable; low is power-down; may be high while VDD ramps, or tied high |
| RFP, RFN | analog out | open drains of the quad, to off-chip RF chokes at VDD and a 100 ohm differential load |
| READY | digital out | high once the tails carry their current and the LO has run for four REF cycles, so the output is valid; never high with IBIAS missing |
| CT[6:0] | digital in, static | carrier trim: CT6 chooses the replica load node (low YP, high YN) and CT[5:0] the number of DAC units of about 1 uA; zero draws no DAC current |
| GT[4:0] | digital in, static | gain trim, two's complement from -16 to +15, steps of 0.12 to 0.20 dB; zero is the untrimmed gain |
| VDD, VSS | supply | 1.62 to 1.98 V |

CT and GT are static inputs from the host's register file on the macro's own VDD, high within 0.1 V of VDD. They are not resynchronised and may change only while EN is low or after READY. Each input meets AMPON in its first gate, so in power-down a high up to 0.36 V below VDD opens no path between the supplies. The gain is trimmed first and the carrier at the final gain code, because GT scales the part of the offset that amplifier A makes, so a change of GT voids the CT code. The datasheet gives the procedure.

## Blocks

| cell | contents | current at tt |
|---|---|---|
| okavi_bias | beta multiplier with start-up and power-down, IBIAS input diode with its drain-to-gate switch and tail ramp, VSREF from a VGS difference that tracks the tail VDSAT, AMPON hold, tail-on flag (TAILS_ON) for the sequencer | 86 uA |
| okavi_amp | amplifier A, NMOS-input folded cascode with a two-stage CMFB that holds S at VSREF | 0.3 mA |
| okavi_core | eight main units and one replica unit with their tails, the quad and the replica switches, drawn by tools/core_layout.py | 4.56 mA |
| okavi_fb | R1 loads with their power-down header, each R1 a fixed part and five binary gain-trim segments with a switch per half, four R2 | (in the core's current) |
| okavi_trim | carrier-trim DAC, 63 units of about 1 uA (nfet fingers of W = 1, L = 4) mirrored from the tail gate line, summed and switched to YP or YN by CT6 | 24 uA of reference, and up to 64 uA from Y |
| okavi_lodrv | gated LO input, two matched inverter chains, high-overlap output stage | 0.15 mA |
| okavi_analog | the six leaves with estimated wire loads between them | |
| okavi_por | supply detector that holds the sequencer's enable low until VDD has passed about 1.0 to 1.25 V and after every supply dip that falls about one PMOS threshold below the held supply (28 devices) | 3.5 uA with EN high, leakage with EN low |
| okavi | okavi_analog, the supply detector, the sequencer's gate netlist and its output buffers | |
| okavi (model/okavi.va) | Verilog-A model of the signal path: input network with both R2, one-pole loop, tail-limited converter with a cubic term, N main units, LO lag and quad as a tanh of the LO voltage, offset current | |

The sequencer (rtl/okavi_seq.sv) counts REF cycles after a two-flop synchroniser: bias_en, then amp_en 8 cycles later, lo_en 8 cycles after that and READY 4 cycles after lo_en. The lo_en step also waits for the bias block's TAILS_ON flag, through a second two-flop synchroniser, so READY means that the tails carry their current and the output is valid. With IBIAS present the flag is there about 130 to 150 ns after amp_en and the timing does not change. With IBIAS late, lo_en rises 2 to 3 REF cycles after the flag and READY 4 cycles later, and with IBIAS missing READY never rises. EN low clears every flop at once, and the REF gate holds the internal clock still in power-down. The supply detector okavi_por passes EN to the sequencer only once VDD has passed about one PMOS threshold, so every flop starts from reset after power-up even with EN tied high, and no order between VDD and EN is needed (the note on the sequencer's power-up state). The sequencer is also placed and routed on sky130hd by the stock OpenROAD flow (flow/), with 1.230 ns of setup slack and 0.153 ns of hold slack at the worse of the slow and fast corners with a 5% derate, no routing violation and no DRC error (`bash flow/seq_flow.sh` on the eleven-flop sequencer; the core grew by one row to 24.38 by 24.48 um). The tail gate line ramps over about 140 ns when amp_en rises, and AMPON keeps amplifier A, the bias and the R1 header on after EN falls until the tails have ramped down, so the main current never steps into the chokes.

## Using the repository

The project needs `signoff`, the project's sign-off command, which is installed on the machines it runs on. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list. It also needs ngspice 45 with XSPICE and the Icarus shim, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3 and the sky130A kit under PDK_ROOT. The make targets install the Python packages that they import (NumPy, pytest, gdstk, and matplotlib for the datasheet plots).

Run the sign-off of every configuration in signoff/ (the main job):

    make signoff

Run the tests (measurement code and the sequencer's testbench):

    make test

`make sim BENCH=gain CORNER=ss_cold` runs one bench at one corner while designing, and `make gmid` writes the gm/ID tables of the kit devices to build/gmid/. `make layout` draws the core into build/layout/, and `make layout-png` renders its picture for doc/blocks/. `make flow` runs the sequencer through the stock flow into build/flow. Longer targets run outside CI and write a table each: `make schematic` (every bench on the schematic core), `make crossings` (each block's shortest bench at the crossings in crossings/okavi_crossings.toml), `make mismatch` (mismatch samples at every locked corner), `make linearity` (output power and IM3 against input level on the model at each corner), `make noise` (the output noise estimate), `make ripple` (the sidebands of 20 mV of supply ripple at 1 MHz, split into AM and PM), `make powerup` (the supply detector alone, the macro powering up with EN low and with EN tied high, the top bench with the host's IBIAS source starting 1 us after EN and missing, and every power-up state of the sequencer's flops on the RTL) `make gain-temperature` (gain at -40, 27 and 85 C at each corner) and `make trim-drift` (the trim searches at 27 C, eight carrier samples at tt and the gain at each process corner, with the codes then held at -40 and 85 C). `make datasheet` draws the datasheet's plots from the outputs of `make signoff` and these targets. `.ci/run` installs what it needs, builds from source, runs `make signoff` and `make test`, and prints the open items and the time of each run.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the levels above |
| benches/ | ngspice testbenches, one per bench in signoff/okavi.toml |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| flow/ | the sequencer's configuration, constraints, power grid and script for the stock OpenROAD flow |
| model/ | the Verilog-A model |
| tools/ | gm/ID tables, the spectrum measurement, the model's fit, bench and linearity scripts, the gain and carrier trim searches and their drift table, the core's layout script and its picture, the sequencer's synthesis and netlist scripts, the datasheet plots, the CPU and corner tables |
| signoff/ | the two configurations (okavi, kind models, and okavi_core, kind analog), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` and not by CI |
| tests/ | unit tests, their own test inputs (tests/cases/) and the planted faults |
| doc/ | the datasheet (doc/datasheet.md, plots in doc/datasheet/), block descriptions, the design review table, the crossing and mismatch tables, and the notes on design failures |

## Open items

signoff/pending lists what is not met, with its reason. No row of either configuration is open. Two stretch rows are printed and gate nothing: the untrimmed LO feedthrough misses -45 dBm (worst of 30 samples -33.5 dBm at tt in the CI run, -30.9 dBm with the earlier tree's draws), because amplifier A's offset and the replica's own offset reach the quad untrimmed, while the carrier trim brings 16 samples to -65.1 dBm or under, and IM3 at -20 dBm per tone on the model is met (-69.1 dBc at worst). The untrimmed gain at the crossings where the resistor corner meets the opposite temperature is 0.016 to 0.018 dB outside its window on the schematic, and within 0.09 dB of -6.0 dB after the gain search (the note "Gain window filled by the resistor spread at the crossings"). Supply dips to 0.7 to 0.8 V with 50 ns edges at ss_cold are not caught by the supply detector (the note "Supply detector reach at ss_cold"). On a 10 us supply ramp at ss_cold the bias block's own AMP_EN buffer holds the AMP_EN net low until VDD is near 1.55 V, which delays the amplifier step and READY (signoff/pending). The supply detector (okavi_por) is a schematic like the other undrawn blocks. The CI time misses its aim of 100 CPU-minutes and puts the two-core limit at risk (above). The trimmed carrier and gain rows are met; the carrier DAC's noise at large codes has not been run at the output (the block document of okavi_trim).
