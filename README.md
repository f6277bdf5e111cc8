# Okavi

Okavi is a transmit upconversion mixer hard macro on SKY130 for a duty-cycled radio. A baseband voltage is turned into current by a source-degenerated NMOS pair that a replica loop linearises, eight copies of that pair drive an NMOS switching quad at 200 MHz, and the quad delivers the upper and lower sidebands into a 100 ohm differential load. A small sequencer wakes the macro from leakage-only power-down in about 1.14 us.

The replica loop is the point of the design. Amplifier A drives the gates of the replica unit and of the eight main units together. Each summing node X has one R2 to a baseband pin and one R2 to the replica load node Y, so the loop holds Y at minus the input and the replica carries the input over R1 in parallel with R2. The main converter copies that current eight times at the same gate, source and drain voltages, and the quad passes its fundamental with the 2/pi factor of a square wave:

    G = N (2/pi) R_L (1/R1 + 1/R2),  N = 8, R_L = 50 ohm, R1 = 535 ohm, R2 = 10 kohm  ->  -6.00 dB

Both resistors are res_high_po, so the gain moves only with their sheet resistance (about -0.9 dB at ss_cold and +1.0 dB at ff_hot). R1 is chosen to centre the gain between the resistor extremes, including the crossings where the high resistor corner meets 85 C.

```
   EN, REF ──> okavi_seq ──> bias_en, amp_en, lo_en (kit buffers) ──> READY
                                 │
   IBIAS ────> okavi_bias ──> VBN, VBP, VSREF, NTAIL (tail ramp), AMPON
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

Both configurations end SIGNOFF PASS, and so does `signoff run --release` on each (2026-12-20, on the tree of the commit "Review entries for the model, the flow and the drawn core's configuration"): okavi passed lock, spec (28 of 28 items) and faults (4 of 4) in 9.5 minutes of wall time and 55 CPU-minutes of user time on eight cores, and okavi_core passed lock, drc, lvs, pex, spec and its layout fault. signoff's tables say "met on the schematic" for every row of the okavi configuration, because kind models names no extraction, but each run there simulates the extracted core from the run's cells.spice.

The core (okavi_core) is drawn by tools/core_layout.py, checked by Magic, KLayout and netgen, and extracted. The other four blocks are transistor netlists with estimated wire loads between them. The sequencer is routed by the stock OpenROAD flow. Each row below has up to three sets of figures:

- Schematic: the core's transistor netlist as well, from `make schematic` (every bench of signoff/okavi.toml with `signoff sim --schematic`) on 2026-12-20. okavi_analog carries only the wiring between blocks, so these runs leave out the core's own wiring (about 140 fF on each gate line and 230 fF on S in the extraction).
- Extracted: the extracted core, from `make signoff` (`signoff run` of signoff/okavi.toml and signoff/okavi_core.toml) on 2026-12-20, made again to the printed digits by the release runs above. CI runs the same command on a clean clone. The sequencer's slacks and violations are those of its routed layout with extracted parasitics, from the seq_flow bench of the release run.
- Model: the Verilog-A model (model/okavi.va) with its parameters fitted by the model bench at each corner from block runs on the extracted core, in the release run of signoff/okavi.toml. The model's IM3 at -26 dBm is its im3_m26_dbc.

The schematic and extracted runs were made on the same circuit, the tree of the commit "Amplifier A block note: cascode bias"; the circuit has not changed since.

Mismatch samples are taken at tt in these runs, so the im3 and gain rows show the range of the eight tt samples at tt and the nominal figure at the other corners. `make mismatch` adds samples at the extreme corners (below).

| row | limit | schematic tt | schematic ss_cold | schematic ff_hot | extracted tt | extracted ss_cold | extracted ff_hot | model tt | model ss_cold | model ff_hot | bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| im3 (dBc) | at most -40 | -83.5 to -81.2 | -84.0 | -79.9 | -82.5 to -80.0 | -81.5 | -79.0 | -83.4 | -84.7 | -82.2 | twotone |
| op1db (dBm) | at least -14 | -8.81 | -8.38 | -9.50 | -8.81 | -8.55 | -9.50 | | | | compression |
| gain (dB) | -7.5 to -4.5 | -6.12 to -6.01 | -6.95 | -5.05 | -6.17 to -6.08 | -6.96 | -5.05 | -6.11 | -6.97 | -5.06 | gain |
| wake (us) | at most 2.0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | | | | top |
| powerdown_current (uA) | at most 2.0, ff_hot | | | 0.181 | | | 0.181 | | | | powerdown |
| active_power (mW) | at most 12, tt | 9.17 | (8.08) | (10.35) | 9.14 | (8.03) | (10.35) | | | | gain |
| loop_phase_margin (deg) | at least 55 | 72.2 | 68.5 | 75.4 | 74.0 | 70.7 | 76.8 | | | | loop |
| function_tt (dB) | -7.5 to -4.5, tt | -6.10 | | | -6.10 | | | | | | top |
| function (dB) | -7.5 to -4.5 | -6.10 | -6.95 | -5.05 | -6.10 | -6.96 | -5.05 | | | | top |
| cmfb_phase_margin (deg) | at least 55 | 72.9 | 73.7 | 70.4 | 71.5 | 72.4 | 69.0 | | | | loop |
| bias_startup (ns) | at most 400 | 143 | 157 | 131 | 143 | 157 | 131 | | | | bias |
| model_gain (dB, model against its own transistor run) | at most 0.3 | | | | | | | 0.008 | 0.010 | 0.005 | model |
| logic_bench (failures) | 0 | 0 | | | 0 | | | | | | seq_bench |
| logic_reset (unknown outputs) | 0 | 0 | | | 0 | | | | | | seq_bench |
| logic_setup, logic_hold (ns), logic_routing | slack at least 0, no violation | | | | 1.355, 0.161, 0 (routed) | | | | | | seq_flow |
| lo_feedthrough (dBm, stretch, worst of 30 samples) | at most -45 | -32.2 | | | -34.1 | | | | | | lo_leak |
| im3_model_m20 (dBc, stretch) | at most -40 | | | | | | | -72.2 | -73.6 | -69.3 | model |

The project adds rows of its own, for the nominal extreme corners and for cases from the design review, and the drawn core's configuration has the one locked row im3_extracted:

| row | limit | schematic tt | schematic ss_cold | schematic ff_hot | extracted tt | extracted ss_cold | extracted ff_hot | model tt | model ss_cold | model ff_hot | bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_every_corner (dB, nominal) | -7.5 to -4.5 | -6.10 | -6.95 | -5.05 | -6.10 | -6.96 | -5.05 | | | | gain |
| im3_every_corner (dBc, nominal) | at most -40 | -82.1 | -84.0 | -79.9 | -81.0 | -81.5 | -79.0 | | | | twotone |
| saturation (mV, least Vds - Vdsat) | at least 0 | 81.3 | 50.2 | 107.8 | 79.1 | 49.0 | 105.0 | | | | twotone |
| s_follows_vsref (mV, S - VSREF) | -10 to 10 | 0.09 | -0.32 | 0.59 | 0.09 | -0.32 | 0.59 | | | | gain |
| rf_excursion (V from VDD, whole run) | at most 0.3 | 0.278 | 0.271 | 0.282 | 0.280 | 0.270 | 0.276 | | | | top |
| quad_hold (mV below VDD in the amplifier slot) | at most 50 | 0.56 | 0.55 | 0.52 | 0.53 | 0.50 | 0.51 | | | | top |
| lo_crossing (V above VDD - 0.35 V) | at least 0 | 0.192 | 0.243 | 0.110 | 0.192 | 0.243 | 0.110 | | | | lodrv |
| im3_extracted (dBc, okavi_core configuration) | at most -40 | | | | -81.0 | -81.5 | -79.0 | | | | twotone |
| gain_hot_rhigh (dB, ss_cold process and resistors at 85 C) | -7.5 to -4.5 | | -7.454 | | | -7.468 | | | | | gain |
| saturation_low_supply_hot (mV, 1.62 V and 85 C) | at least 0 | | 24.6 | 53.1 | | 25.3 | 51.6 | | | | twotone |
| model_gain_window (dB) | -7.5 to -4.5 | | | | | | | -6.11 | -6.97 | -5.06 | model |
| logic_drc (KLayout errors in the sequencer's GDS) | 0 | | | | 0 (routed) | | | | | | seq_flow |

The okavi_core configuration lists the drawn core alone. Its two-tone deck (benches/core_twotone.sp) brings in the four undrawn blocks as their schematics, which the okavi configuration signs off, so signoff judges im3_extracted on the extracted core and notes the other blocks' devices as kit devices in no layout.

The last two rows keep two crossing cases in CI (`at` in the configuration), with the slow or fast corner's process and resistors at another supply and temperature. Their schematic figures come from `make crossings` and their extracted figures from `signoff sim signoff/okavi.toml gain` and `twotone` with `--samples 0` on 2026-12-20. The saturation row is the least Vds - Vdsat over the two-tone run of the converter pairs, their tails, the conducting quad switch, the replica switches and amplifier A's output cascodes. The tails set it at every corner. The drawn core has 100 devices after extraction (82 transistor fingers and 18 resistors, against 51 devices in the schematic), covers 8968 um2 and adds 903 fF of wiring capacitance (`signoff run signoff/okavi_core.toml`). Its floorplan is described in doc/blocks/.

Over mismatch at every locked corner (extracted core, `make mismatch` on 2026-12-20, eight samples for gain, twotone and loop and 30 for lo_leak):

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (dB) | -7.5 to -4.5 | -6.17 to -6.08 | -7.04 to -6.94 | -5.12 to -5.02 |
| im3 (dBc) | at most -40 | -82.5 to -80.0 | -83.1 to -80.6 | -80.5 to -77.4 |
| loop phase margin (deg) | at least 55 | 72.7 to 75.1 | 68.3 to 72.5 | 75.8 to 77.6 |
| CMFB phase margin (deg) | at least 55 | 70.1 to 72.7 | 68.9 to 74.6 | 68.3 to 69.8 |
| lo_feedthrough (dBm, stretch) | at most -45 | -56.1 to -34.1 | -60.4 to -35.2 | -74.9 to -32.7 |

The gain keeps 0.47 dB to -7.5 dB at ss_cold and 0.48 dB to -4.5 dB at ff_hot over these samples. The aim was 0.5 dB at each end, but the samples span 2.01 dB between those two corners, which leaves at most 0.49 dB for both. The document "Okavi over mismatch at every locked corner" in doc/ has the table with the nominal runs.

The benches print more than the rows hold. At tt on the extracted core the replica loop has 21.0 dB of gain at 6 MHz and crosses unity at 66 MHz, the common-mode loop crosses at 15 MHz, and READY rises 1.14 us after EN at every corner. At the 1 dB drive the converter drains are 105 mV into triode at tt and 175 mV at ss_cold (drain_margin_mv, extracted), which is what compresses the output. They sit lower than before the common-mode fix, because S now rises to VSREF. The RF pins sit about 0.25 V below VDD in operation because 2 mA flows through each choke's 126 ohm, so most of rf_excursion is DC drop.

At the crossings between the locked corners ("Okavi at the crossing corners" in doc/, `make crossings`) every block works and every row is met on the schematic. The gain has no room left there: -4.502 dB with the resistors low at -40 C on slow transistors and -7.497 dB with them high at 85 C on fast transistors. The sheet resistance's spread with its temperature coefficient is as wide as the window (the note "Gain window filled by the resistor spread at the crossings"), so half the parts would miss it at those crossings over mismatch, and the case is listed in signoff/pending.

The clean-clone CI run of the commit "Model fit reads records through the spectrum reader; datasheet spectra use the benches' grids" (`.ci/run` with HOME unset, 2026-12-20) ended SIGNOFF PASS for both configurations, with 50 tests passed and no failure in the sequencer's testbench. It took 10.4 minutes of wall time on eight cores and 55.5 CPU-minutes of user time (`times`), with the model bench, its fault and the sequencer's flow included. Its ngspice runs add up to 44.3 minutes of analysis time over 87 runs, the longest 2.4 minutes (tools/cputime.py, which reads the plain decks' logs and not the model and flow command benches). The note "CI time of the okavi configuration" has the run-by-run figures.

## Ports

| pin | direction | use |
|---|---|---|
| BBP, BBN | analog in | baseband from the transmit filter, common mode VDD/2; about 34 uA of DC flows out of each pin through R2, because the summing nodes sit near 1.26 V |
| LO | digital in | 200 MHz square wave, 0 to VDD |
| REF | digital in | 20 MHz reference clock for the sequencer |
| IBIAS | analog in | 20 uA +/- 10% into the pin from a current source that holds it up to 1.17 V (at 1.62 V supply); switched off in power-down, when the pin floats up to the source's compliance; every converter tail is 25 times this current |
| EN | digital in | asynchronous enable; low is power-down; may be high while VDD ramps, or tied high |
| RFP, RFN | analog out | open drains of the quad, to off-chip RF chokes at VDD and a 100 ohm differential load |
| READY | digital out | high once the sequencer has released the LO |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Blocks

| cell | contents | current at tt |
|---|---|---|
| okavi_bias | beta multiplier with start-up and power-down, switched IBIAS input and tail ramp, VSREF from a VGS difference that tracks the tail VDSAT, AMPON hold | 81 uA |
| okavi_amp | amplifier A, NMOS-input folded cascode with a two-stage CMFB that holds S at VSREF | 0.3 mA |
| okavi_core | eight main units and one replica unit with their tails, the quad and the replica switches, drawn by tools/core_layout.py | 4.56 mA |
| okavi_fb | R1 loads with their power-down header, four R2 | (in the core's current) |
| okavi_lodrv | gated LO input, two matched inverter chains, high-overlap output stage | 0.15 mA |
| okavi_analog | the five leaves with estimated wire loads between them | |
| okavi_por | supply detector that holds the sequencer's enable low until VDD has passed about 0.9 to 1.2 V | 3.5 uA with EN high, leakage with EN low |
| okavi | okavi_analog, the supply detector, the sequencer's gate netlist and its output buffers | |
| okavi (model/okavi.va) | Verilog-A model of the signal path: input network with both R2, one-pole loop, tail-limited converter with a cubic term, N main units, LO lag and quad as a tanh of the LO voltage, offset current | |

The sequencer (rtl/okavi_seq.sv) counts REF cycles after a two-flop synchroniser: bias_en, then amp_en 8 cycles later, lo_en 8 cycles after that and READY 4 cycles after lo_en. EN low clears every flop at once, and the REF gate holds the internal clock still in power-down. The supply detector okavi_por passes EN to the sequencer only once VDD has passed about one PMOS threshold, so every flop starts from reset after power-up even with EN tied high, and no order between VDD and EN is needed (the note on the sequencer's power-up state). The sequencer is also placed and routed on sky130hd by the stock OpenROAD flow (flow/), with 1.355 ns of setup slack and 0.161 ns of hold slack at the worse of the slow and fast corners with a 5% derate, no routing violation and no DRC error. The tail gate line ramps over about 140 ns when amp_en rises, and AMPON keeps amplifier A, the bias and the R1 header on after EN falls until the tails have ramped down, so the main current never steps into the chokes.

## Using the repository

The project needs `signoff`, the project's sign-off command, which is installed on the machines it runs on. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list. It also needs ngspice 45 with XSPICE and the Icarus shim, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3 and the sky130A kit under PDK_ROOT. The make targets install the Python packages that they import (NumPy, pytest, gdstk, and matplotlib for the datasheet plots).

Run the sign-off of every configuration in signoff/ (the main job):

    make signoff

Run the tests (measurement code and the sequencer's testbench):

    make test

`make sim BENCH=gain CORNER=ss_cold` runs one bench at one corner while designing, and `make gmid` writes the gm/ID tables of the kit devices to build/gmid/. `make layout` draws the core into build/layout/, and `make layout-png` renders its picture for doc/blocks/. `make flow` runs the sequencer through the stock flow into build/flow. Longer targets run outside CI and write a table each: `make schematic` (every bench on the schematic core), `make crossings` (each block's shortest bench at the crossings in crossings/okavi_crossings.toml), `make mismatch` (mismatch samples at every locked corner), `make linearity` (output power and IM3 against input level on the model at each corner), `make noise` (the output noise estimate), `make ripple` (the sidebands of 20 mV of supply ripple at 1 MHz, split into AM and PM) and `make gain-temperature` (gain at -40, 27 and 85 C at each corner). `make datasheet` draws the datasheet's plots from the outputs of `make signoff` and these targets. `.ci/run` installs what it needs, builds from source, runs `make signoff` and `make test`, and prints the open items and the time of each run.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the levels above |
| benches/ | ngspice testbenches, one per bench in signoff/okavi.toml |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| flow/ | the sequencer's configuration, constraints, power grid and script for the stock OpenROAD flow |
| model/ | the Verilog-A model |
| tools/ | gm/ID tables, the spectrum measurement, the model's fit, bench and linearity scripts, the core's layout script and its picture, the sequencer's synthesis and netlist scripts, the datasheet plots, the CPU and corner tables |
| signoff/ | the two configurations (okavi, kind models, and okavi_core, kind analog), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` and not by CI |
| tests/ | unit tests, their own test inputs (tests/cases/) and the planted faults |
| doc/ | the datasheet (doc/datasheet.md, plots in doc/datasheet/), block descriptions, the design review table, the crossing and mismatch tables, and the notes on design failures |

## Open items

signoff/pending lists what is not met, with its reason. No row of either configuration is open. Two stretch rows are printed and gate nothing: the untrimmed LO feedthrough misses -45 dBm (worst of 30 samples -34.1 dBm at tt), because amplifier A's offset and the replica's own offset reach the quad untrimmed, and IM3 at -20 dBm per tone on the model is met (-69.3 dBc at worst). The gain at the crossings where the resistor corner meets the opposite temperature is inside its window by 0.003 dB on the schematic, which leaves no room for mismatch there (the note "Gain window filled by the resistor spread at the crossings").
