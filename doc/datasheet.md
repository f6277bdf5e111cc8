# Okavi transmit upconversion mixer

Okavi is a transmit upconversion mixer hard macro on SKY130 for a duty-cycled radio. It takes a differential baseband voltage from the transmit filter and a 200 MHz LO, and drives the upper and lower sidebands into a 100 ohm differential load with a conversion gain of about -6 dB. Two-tone IM3 is near -80 dBc at -26 dBm per tone. A wake-up sequencer brings the macro from leakage-only power-down to a settled output in 1.14 us, and READY tells the radio when it may transmit.

## How it works

The baseband voltage is turned into current by a source-degenerated NMOS pair, and a replica loop makes that conversion linear. Amplifier A drives the gates of one replica unit and of eight main units together. Each summing node X of amplifier A sees one R2 from the baseband pin and one R2 from the replica load node Y, so the loop holds Y at minus the input, and the replica then carries the input over R1 in parallel with R2. The eight main units copy that current at the same gate, source and drain voltages, and an NMOS quad commutes it at the LO rate into the RF pins. The gain is therefore set by the unit count, the 2/pi of square-wave switching and a resistor ratio:

    G = N (2/pi) R_L (1/R1 + 1/R2) = 8 x 0.637 x 50 ohm x (1/535 + 1/10k) = 0.50 (-6.00 dB)

R1 and R2 are both res_high_po, so the gain moves with the poly sheet resistance and its temperature coefficient, and with little else. The load R_L is half of the external 100 ohm.

| block | function |
|---|---|
| bias | beta multiplier with start-up, switched IBIAS input, tail ramp, VSREF for the converters' common source |
| amplifier A | folded-cascode OTA of the replica loop, with a common-mode loop that holds the converters' shared source at VSREF |
| core | one replica and eight main converter units in a common-centroid array, the quad and the replica switches (drawn and extracted) |
| feedback network | R1 loads with a power-down header and the gain trim's switched segments, four R2 |
| carrier trim | current DAC of 63 units of about 1 uA on one replica load node, which cancels the converter's offset |
| LO driver | gated LO input, two matched inverter chains whose phases overlap high, so the quad never opens |
| supply detector | holds the sequencer in reset until VDD has passed about one PMOS threshold |
| sequencer | REF counter that releases bias, amplifier and LO in turn and raises READY |

```
 BBP/BBN --R2--> X --> amplifier A --> gates --+--> replica unit --> Y --R1-- VDD
                 ^                             |                     |
                 +------------ R2 -------------|---------------------+
                                               +--> 8 main units --> quad --> RFP/RFN
                                                                      ^
 LO --------------------------------------------------> LO driver --> LOP/LON
 EN --> supply detector --> sequencer (REF) --> enables of bias, amplifier A and LO driver, READY
```

The drawn core holds the nine units in a 3 by 3 array with the replica in the middle, and the quad below it. The block document "Converter core layout (okavi_core)" describes its floorplan.

![okavi_core layout](blocks/okavi_core.png)

## Pins

| pin | direction | description |
|---|---|---|
| BBP, BBN | analog in | baseband input, common mode VDD/2; each pin is one R2 (10 kohm) to amplifier A's summing node, and about 34 uA of DC flows out of it into the filter |
| LO | digital in | 200 MHz square wave, 0 to VDD |
| REF | digital in | 20 MHz reference clock for the sequencer |
| IBIAS | analog in | 20 uA +/- 10% into the pin, which sits at 0.76 to 0.84 V; every converter tail runs at 25 times this current; off in power-down |
| EN | digital in | enable, asynchronous, low is power-down |
| READY | digital out | high once the tails carry their current, the LO is released and the output has settled; stays low while IBIAS is missing |
| CT[6:0] | digital in, static | carrier trim, sign (CT6) and magnitude (CT[5:0]) of the offset DAC; zero draws no current |
| GT[4:0] | digital in, static | gain trim, two's complement from -16 to +15 in steps of about 1.7% of the gain; zero is the untrimmed gain |
| RFP, RFN | analog out | open drains of the quad, to off-chip chokes at VDD and the load |
| VDD, VSS | supply | single supply |

## Operating conditions

The figures below hold under these conditions, which are also the testbench's.

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| baseband source | 500 ohm per side, common mode VDD/2 |
| input level | -26 dBm per tone at the pins (22 mV peak of the differential voltage at BBP and BBN, referred to 100 ohm) |
| LO | 200 MHz, 0 to VDD, 100 ps edges, 50 ohm source |
| REF | 20 MHz, 0 to VDD, 1 ns edges, 50 ohm source |
| IBIAS | 20 uA +/- 10% from a current source whose compliance ends at VDD (a PMOS mirror in the testbench) |
| RF load | 100 ohm differential, 1 pF from each pin to VSS |
| RF chokes | 1 uH with 126 ohm series (Q of 10 at 200 MHz) from each pin to VDD |

Each pin loads the 500 ohm source with one R2, so the voltage at the pins is about 0.4 dB below the filter's open-circuit voltage (20 log(10 kohm / 10.5 kohm), by hand), and a gain referred to that voltage reads about 0.4 dB lower than the figures here.

The DC current of the main converter (about 2 mA per pin) flows in through the chokes, so the RF pins sit about 0.25 V below VDD in operation. The chokes are part of the supply current and of the active power below.

## Bias current and baseband DC

IBIAS sets every tail, so the full-scale current, the 1 dB point and the power follow it while the gain does not. The pin is the drain of a diode-connected NMOS, whose drain-to-gate link holds a switch that carries no DC. The source must therefore deliver 20 uA +/- 10% with the pin at the diode's VGS, from 0.76 V (ff_hot) to 0.84 V (ss_cold with 22 uA, at 1.62 V), which leaves it about 0.78 V of headroom at the lowest supply, enough for a cascoded source (bias bench, schematic, run B). In power-down the switch opens and the diode's gate is held at VSS, so the pin draws only leakage and floats up to the source's compliance, which must not exceed VDD. The wake-up below starts from the pin at VDD. The source may also start late or be missing, because READY waits for the tail current (below). Over the whole tolerance every transistor of the signal path stays saturated at 1.62 V and 85 C, and the 1 dB point stays above -14 dBm at 18 uA.

The summing nodes of amplifier A sit near 1.26 V at tt, above the baseband common mode, so about 34 uA of DC flows out of each baseband pin into the filter (gain run at tt, extracted core). The filter's output stage must sink it. In power-down the baseband pins may sit anywhere from VSS to VDD/2 (a sleeping filter), and the R1 header then leaks only picoamperes into them.

## Enable and power-down

EN can be raised at any time. The sequencer synchronises it to REF and then releases the blocks in REF cycles of 50 ns:

| step | REF edge after EN | time after EN | what happens |
|---|---|---|---|
| bias_en | 3 | 0.10 to 0.15 us | beta multiplier starts, within 5% of its current in about 140 ns |
| amp_en | 11 | 0.50 to 0.55 us | amplifier A and the loop turn on, tails ramp over about 140 ns, quad gates held high |
| lo_en | 19 | 0.90 to 0.95 us | LO driver switches the quad, once the tails carry their current |
| READY | 23 | 1.10 to 1.15 us | output within 0.5 dB of its final gain |

The loop settles while the quad gates are still held high, so the output is valid from READY on. The LO step waits for the bias block's tail flag (TAILS_ON), which rises when the tails carry a quarter to a half of their current, 130 to 150 ns after amp_en with IBIAS present. With IBIAS present the flag is always in time and the table above holds. If the IBIAS source starts late, the sequencer holds at the LO step, lo_en follows the flag by 2 to 3 REF cycles and READY comes 4 cycles after lo_en. If IBIAS is missing, READY never rises. When EN falls, every flop is reset at once. The amplifier, the bias and the R1 header are held on until the tail current has ramped down, so the main current never steps into the chokes, and the macro then draws only leakage. The RF pins stay within 0.3 V of VDD through the whole sequence, EN falling included.

![Wake-up at tt](datasheet/wakeup.png)

The wake-up plot comes from the top run of `make signoff` at tt in the clean-clone CI run of the commit "Mismatch table on the current circuit, the cost of the lower degeneration, pending figures" (whole circuit with the sequencer under co-simulation, extracted core, 2026-12-20), on the tree before the tail flag and the new supply detector. With IBIAS present they do not move the wake-up, which is 1.14 us at every corner in run E as well.

## Power-up

A supply detector holds the sequencer in reset until VDD has passed about one PMOS threshold and a short release timer has run (1.13 V at tt, 1.25 V at ss_cold and 1.01 V at ff_hot on a 10 us ramp), so EN may be tied high or driven from a host register. It also resets the sequencer after every supply dip that it sees. It keeps a copy of the supply that follows VDD with a time constant of 0.3 to 0.55 us, and when VDD falls about one PMOS threshold below that copy it holds the sequencer in reset until VDD is back and the timer has run again. No order between VDD, IBIAS and EN is needed, because READY also waits for the tail current. With EN tied high and a ramp of 1 us or faster, the sequence starts at the release and READY rises about 1.15 us later. A 10 us ramp of the whole macro fails to give the normal sequence at ss_cold. The sequencer raised its amplifier enable on time, but the AMP_EN net stayed at 0.2 to 0.6 V for about 1.25 us, until VDD had reached about 1.55 V, close to the bottom of its range. The amplifier step waits for that, so READY came 2.33 us after the release (1.58 us at tt and 1.38 us at ff_hot, run W). The steps keep their order. With EN low through the ramp nothing starts, the macro draws under 1 uA once the ramp has ended, and the wake-up from EN is the normal 1.14 us. The RF pins stay within 5 mV of VDD during a 1 us ramp (run P).

| corner | case | VDD at release (V) | READY (us from the start of the 1 us ramp) | READY after EN (us) | RF pins from VDD, whole run (V) |
|---|---|---|---|---|---|
| tt | EN low through the ramp | | 2.252 | 1.140 | 0.281 |
| tt | EN tied high | 1.395 | 1.902 | | 0.275 |
| ss_cold | EN low through the ramp | | 2.253 | 1.140 | 0.263 |
| ss_cold | EN tied high | 1.483 | 2.053 | | 0.263 |
| ff_hot | EN low through the ramp | | 2.252 | 1.140 | 0.289 |
| ff_hot | EN tied high | 1.311 | 1.802 | | 0.280 |

The detector was run with these supply edges and dips, with EN tied high and the sequence at READY before each dip:

| supply event | result | run |
|---|---|---|
| ramp from 0 V in 50 ns or 1 us | every flop reset at the release, normal sequence | D, P |
| ramp from 0 V in 10 us | every flop reset at the release, but the whole macro fails to give the normal sequence at ss_cold, because the amplifier step waits until VDD is about 1.55 V, and READY comes 2.33 us after the release | the detector bench in run P, W |
| dip to 0 V or 0.4 V with 50 ns or 200 ns edges, 0.5 us at the bottom | every flop reset, READY again 1.11 to 1.15 us after the release, at every corner | D |
| dip to 0 V or 0.4 V with edges from 50 ns to 5 us | reset at every corner | the detector alone in plain ngspice decks that are not kept, schematic |
| dip to 0.7 to 0.8 V with 50 ns edges at ss_cold | not reset, the flops keep their state and READY stays high while the analog blocks recover | the detector alone, and the dip bench's deck with its first dip at 0.75 V, in plain ngspice, schematic |
| dip whose bottom stays above about 0.9 V (1.1 V at ss_cold) | not reset, the logic keeps working | the detector alone in plain ngspice decks that are not kept, schematic |
| 20 mV of ripple at 1 MHz | no reset, the enable stays above 0.998 VDD | D |

On the way back from a dip, READY shows its old state until the flops act on their reset, for 12 to 46 ns at ss_cold while VDD rises from 0.8 to about 1.1 V (the dip deck of run D at ss_cold with the detector's nodes saved). A host that samples READY while its own supply returns should ignore it until its supply is good.

READY tells the host that the sequence has run and the tails carry their current, not that VDD is in range. With EN tied high and a supply that rises more slowly than about 0.6 V/us (a ramp to 1.8 V longer than about 3 us), READY can come before VDD has reached 1.62 V, so a host that transmits on READY should also wait for its own supply-good signal.

The IBIAS source may start late or be missing. With it starting 1 us after EN, READY came 1.54, 1.59 and 1.54 us after EN at tt, ss_cold and ff_hot, 0.20 to 0.28 us after the tail current had settled, and the gain was within 0.5 dB of its final value from READY on. With IBIAS missing, READY never rose and the RF pins stayed within 1 mV of VDD (run P). So a host may transmit on READY whatever the order in which it brings up VDD, IBIAS and EN.

## Trims

Two static trim buses set the gain and cancel the carrier. Both are inputs from the host's register file on the macro's own VDD, and a high must be within 0.1 V of VDD. They carry no clock and are not resynchronised, so they may change only while EN is low or after READY. With both codes at zero the macro is the untrimmed circuit, and every limit of the electrical table holds there.

GT[4:0] is the gain code, two's complement from -16 to +15. It switches five binary segments of R1 in each half of the feedback network, with a unit of about 1.7% of the loop's conductance, so the steps are equal in conductance and are 0.12 dB at the top of the range and 0.20 dB at the bottom. Code -16 lowers the gain by 2.75 dB and +15 raises it by 1.97 dB at every locked corner (run F). CT[6:0] drives a current DAC that sinks up to 63 units of about 1 uA from one of the replica's load nodes, YP with CT6 low and YN with CT6 high. The loop holds that node, so each unit moves the main converter's differential DC current by about 8 uA and the carrier at the pins by about 0.5 mV peak. The unit follows IBIAS, from 0.91 uA at ss_cold to 1.02 uA at ff_hot, and full code sinks 57 to 64 uA (run F).

The gain must be trimmed first. The carrier that the DAC cancels is partly amplifier A's offset, carried to the converter through the loop's conductance, and GT changes that conductance, so a change of GT voids the CT code. The procedure that the trim searches follow, and that a production test can follow, is:

1. Read the gain at GT = 0 (or at the code that the conductance predicts), with a tone of -26 dBm at 5 MHz.
2. Move GT by the number of steps that brings the gain nearest -6.0 dB, and read it again. Repeat once if the code moved by more than one step.
3. With no input and GT held, read the complex carrier at the LO frequency at CT = 0 and at one other code, for example the magnitude that cancels the first reading at 0.5 mV per unit.
4. The carrier moves along a straight line in the complex plane as CT changes. Take the code where the line passes nearest zero, round it and check it with a third reading.

The searches run this procedure on the transistors at each corner and mismatch sample (tools/trim_bench.py, with the arithmetic in tools/trim.py). In the table below the gain is trimmed at each corner and crossing, and the carrier over 16 mismatch samples at tt, each at its own gain code (run E).

| figure | bar | corner | untrimmed | GT | trimmed |
|---|---|---|---|---|---|
| gain (dB) | -6.2 to -5.8 | tt | -6.10 | +1 | -5.958 |
| | | ss_cold | -6.94 | +7 | -5.979 |
| | | ff_hot | -5.06 | -6 | -5.974 |
| | | ss_cold at 85 C | -7.47 | +11 | -6.013 |
| | | ff_hot at -40 C | | -9 | -5.946 |
| | | tt, 16 samples | -6.15 to -6.06 (8 samples) | 0 or +1 | -6.065 to -5.930 |
| replica loop phase margin at the gain code (deg) | at least 55 | tt, ss_cold, ff_hot | 69.5, 65.3, 73.0 | | 70.1, 69.3, 69.7 |
| | | ss_cold at 85 C, ff_hot at -40 C | | | 75.0, 65.5 |
| carrier at the LO frequency (dBm), no input | at most -55 | tt, 16 samples | -67.1 to -34.3 | | -80.1 to -65.1 |

Untrimmed figures are from the gain, top, loop and lo_leak runs of the same CI run, except that the LO feedthrough row there has its own 30 samples and the untrimmed carrier here is the carrier search's reading at CT = 0 for the same 16 samples. The carrier's CT codes over the samples ran from -18 to +14, and the gain search took one gain run in 10 of the 16 samples and two in the others. A part whose carrier is already small keeps CT = 0, and a rounded code leaves up to half a unit, about 4 uA of main current or -65 dBm, which is where the worst trimmed samples sit.

At the crossings of a process with the opposite resistor corner, which `at` cannot set, the untrimmed gain is -4.482 dB at ss, 1.62 V, -40 C with low resistors and -7.516 dB at ff, 1.98 V, 85 C with high resistors, just outside the window, and the gain search brings them to -6.081 and -6.060 dB (GT = -10 and +11, run X, schematic core).

The DAC cannot remove the part of the carrier that is in quadrature with the offset's (LO coupling through the quad's gate-drain capacitance and the mismatch of its drain nodes), so that part sets the floor of the trimmed carrier. In run E the line of each sample passed within -79.6 to -82.9 dBm of zero, so the trimmed figures are set by the rounding of the code rather than by that part.

A code found at 27 C drifts over temperature, because the resistors' temperature coefficient moves the gain and the offset follows the converters' gm while the DAC unit follows IBIAS. `make trim-drift` trims at 27 C, eight samples for the carrier at tt and the gain at each locked process corner, and holds the codes at -40 C and 85 C (run TD, extracted core). Run TD was made with the first version of the DAC, which had the same unit, range and matching as the present one but switched each bit to its side on its own (block document of okavi_trim), so its carrier figures are those of that version:

| trimmed at 27 C | GT | CT | gain at -40, 27, 85 C (dB) | carrier at -40, 27, 85 C (dBm) |
|---|---|---|---|---|
| tt, sample 1 | 1 | 0 | -5.693, -5.945, -6.227 | -68.0, -65.1, -64.3 |
| tt, sample 2 | 1 | 14 | -5.690, -5.935, -6.214 | -65.9, -71.0, -59.7 |
| tt, sample 3 | 0 | 5 | -5.812, -6.063, -6.344 | -62.3, -67.9, -70.9 |
| tt, sample 4 | 1 | 0 | -5.754, -6.002, -6.285 | -75.1, -67.1, -61.1 |
| tt, sample 5 | 1 | 7 | -5.681, -5.934, -6.219 | -72.1, -77.8, -69.3 |
| tt, sample 6 | 0 | -8 | -5.813, -6.062, -6.343 | -69.4, -65.2, -63.3 |
| tt, sample 7 | 1 | -5 | -5.687, -5.936, -6.217 | -74.1, -80.7, -75.1 |
| tt, sample 8 | 1 | 10 | -5.762, -6.008, -6.285 | -56.9, -71.9, -63.5 |
| ff_hot corner at 27 C, nominal | -8 | 0 | -5.776, -6.022, -6.301 | -80.8, -82.1, -82.8 |
| ss_cold corner at 27 C, nominal | 9 | 0 | -5.723, -5.973, -6.259 | -81.1, -79.5, -80.0 |

The gain moves by about +0.25 dB at -40 C and -0.28 dB at 85 C, which is the resistors' temperature coefficient, so a part trimmed at 27 C stays within 0.35 dB of -6.0 dB from -40 to 85 C rather than within the 0.2 dB it has at its trim temperature. The trimmed carrier moves with temperature, because the offset follows the converters' gm while the DAC's unit follows IBIAS, but it stayed at or under -56.9 dBm in every sample at both ends.

The trim inputs are stacked with the enable in their first gate, so in power-down no input level opens a path between the supplies. The power-down current rows in the electrical table are judged with every trim input held high 0.36 V below VDD through 1 kohm. At large codes the DAC adds noise at Y, mostly its reference's noise copied by its mirror: about 0.32 pA/rtHz per unit at 5 MHz against R1's own 5.6 pA/rtHz (a .noise run of the DAC alone at tt, schematic). The macro's output noise at a non-zero CT code has not been run.

## Electrical characteristics

Every figure is from a transistor simulation, on the core's schematic or on its extracted layout, or from the behavioural model. The other blocks are schematics with estimated wire loads in every run. The corners are tt (1.80 V, 27 C, typical resistors), ss_cold (slow transistors, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (fast transistors, 1.98 V, 85 C, low resistors and capacitors). A range is the spread of the mismatch samples; a single figure is the nominal run.

| run | what was run | core |
|---|---|---|
| S | `make schematic`, every bench with `signoff sim --schematic`, 2026-12-20, on the tree of the commit "Supply detector release row on the por bench" | schematic, without the core's own wiring |
| E | `make signoff` in the clean-clone CI run of the commit "Carrier DAC on one summing node with fingered bits (66 transistors in place of 164), ...", 2026-12-21, eight mismatch samples at tt for IM3 and gain, 30 for LO feedthrough, 16 for the trimmed carrier | extracted |
| M | `make mismatch`, 2026-12-20, on the tree of the commit "Supply detector release row on the por bench", eight samples for gain, two-tone and loop, 30 for LO feedthrough, at every corner | extracted |
| T | `make gain-temperature`, 2026-12-20 | extracted |
| N | `make noise`, 2026-12-20 | extracted |
| P | `make powerup`, 2026-12-20, on the tree of the commit "Power-up table: no gain figure where READY never rose; sequencer document points to the detector's" | extracted |
| D | the dip bench (benches/dip.sp) in run E: the detector and the sequencer's transistor netlist, the four dips in turn, 20 mV of ripple at 1 MHz | schematic (the detector and the sequencer's cells) |
| W | a plain ngspice deck of the whole macro that is not kept, VDD ramped from 0 V to the corner's supply in 10 us at tt, ss_cold and ff_hot, the sequencer as kit cells on transistors, EN tied high through 100 ohm, IBIAS from a PMOS mirror on the same rail, the RF load of the operating conditions, LO held low | extracted |
| B | `signoff sim signoff/okavi.toml bias --corner CORNER --samples 0`, and with `--at ibias=22e-6` at ss_cold, 2026-12-20, on the tree of the commit "IBIAS switch in the input diode's drain-to-gate link, tail ramp from the pin, tail-on flag for the sequencer; top bench with a late host bias source; wake measure that may report no READY" | schematic (the bias block alone) |
| R | `make ripple`, 2026-12-20, on the tree of the commit "Supply detector release row on the por bench" | extracted |
| F | `signoff sim signoff/okavi.toml fb_trim trim_dac --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-20, on the tree of the commit "Carrier DAC on one summing node with fingered bits ..." | schematic (the feedback network or the DAC alone) |
| TD | `make trim-drift`, 2026-12-20, on the tree of the commit "Trim pins CT[6:0] and GT[4:0] on okavi and okavi_analog, ..." (the first version of the DAC), with the drift table's own runs made again after the fix in the note "Trim drift table read a different part from the trim run" | extracted |
| X | `signoff sim crossings/okavi_crossings.toml gain gain_trim --samples 0`, 2026-12-20, on the same tree | schematic |
| model | the model bench in run E, and `make linearity` | Verilog-A model, fitted at each corner from block runs on the extracted core |

The signal path is that of the bias tolerance work in every run: the 100 ohm degeneration and W = 60 quad, R1 at 535 ohm and the longer R1 header. Runs E, P, D and B also have the IBIAS switch in the input diode's drain-to-gate link, the tail-on flag, the eleven-flop sequencer and the supply detector that resets on dips. Run E also has the trims, judged with both codes at zero: R1 is a fixed part and the gain segments, which costs the replica loop about 3 degrees of phase margin, and the DAC hangs off-switch capacitance on Y. The other figures of run E moved by no more than 0.03 dB against the earlier CI run of the tree before the trims, except where the mismatch draws moved with the added devices. The other runs were made on the tree of the commit "Supply detector release row on the por bench", before that work, which changed no device of the signal path. Mismatch draws follow the order of the devices in the netlist, so the samples of run E differ from those of runs S and M.

| parameter | limit | corner | schematic (S) | extracted (E) | extracted, mismatch (M) | model |
|---|---|---|---|---|---|---|
| conversion gain (dB), sideband over the differential voltage at BBP and BBN, 5 MHz at -26 dBm there | -7.5 to -4.5 | tt | -6.10; -6.17 to -6.00 | -6.10; -6.15 to -6.06 | -6.26 to -6.00 | -6.11 |
| | | ss_cold | -6.96 | -6.94 | -7.13 to -6.85 | -6.96 |
| | | ff_hot | -5.05 | -5.06 | -5.19 to -4.95 | -5.07 |
| two-tone IM3 (dBc), 4 and 5 MHz at -26 dBm each | at most -40 | tt | -81.5; -82.3 to -80.4 | -80.5; -81.6 to -79.6 | -81.5 to -79.8 | -83.6 |
| | | ss_cold | -83.2 | -81.0 | -81.9 to -80.1 | -84.8 |
| | | ff_hot | -78.9 | -78.9 | -79.7 to -78.2 | -80.7 |
| output 1 dB compression (dBm), single tone | at least -14 | tt | -8.79 | -8.79 | | |
| | | ss_cold | -8.33 | -8.43 | | |
| | | ff_hot | -9.47 | -9.47 | | |
| the same with IBIAS at 18 uA (dBm) | at least -14 | tt | -9.77 | -9.79 | | |
| | | ss_cold | -9.16 | -9.36 | | |
| | | ff_hot | -10.35 | -10.35 | | |
| enable to output within 0.5 dB (us) | at most 2.0 | every corner | 1.14 | 1.14 | | |
| gain after READY, whole circuit (dB) | -7.5 to -4.5 | tt | -6.10 | -6.10 | | |
| | | ss_cold | -6.96 | -6.94 | | |
| | | ff_hot | -5.05 | -5.06 | | |
| power-down current of VDD and the IBIAS source (uA), baseband pins at VDD/2, trim inputs high at VDD - 0.36 V | at most 2.0 at ff_hot | ff_hot | 0.0075 | 0.0092 | | |
| the same with the baseband pins at 0 V (uA) | at most 2.0 at ff_hot | ff_hot | 0.0076 | 0.0095 | | |
| active power (mW), LO running, -26 dBm tone | at most 12 at tt | tt | 9.20 | 9.24 | | |
| | | ss_cold | 8.03 | 8.08 | | |
| | | ff_hot | 10.43 | 10.50 | | |
| replica loop phase margin (deg) | at least 55 | tt | 70.6 | 69.5 | 71.6 to 73.4 | |
| | | ss_cold | 66.2 | 65.3 | 67.0 to 69.9 | |
| | | ff_hot | 74.2 | 73.0 | 75.0 to 76.4 | |
| common-mode loop phase margin (deg) | at least 55 | tt | 73.0 | 71.9 | 70.3 to 72.7 | |
| | | ss_cold | 73.4 | 72.4 | 69.4 to 74.3 | |
| | | ff_hot | 70.3 | 69.1 | 67.9 to 69.6 | |
| bias start-up (ns) | at most 400 | tt | 144 | 145 | | |
| | | ss_cold | 158 | 159 | | |
| | | ff_hot | 131 | 132 | | |
| model against transistors, conversion gain (dB) | at most 0.3 | tt | | | | 0.012 |
| | | ss_cold | | | | 0.014 |
| | | ff_hot | | | | 0.010 |
| LO feedthrough (dBm), no input, untrimmed (stretch) | at most -45 | tt | -32.2 (worst of 30) | -33.5 (worst of 30) | -78.7 to -30.9 | |
| | | ss_cold | | | -81.2 to -31.2 | |
| | | ff_hot | | | -72.0 to -30.2 | |
| IM3 at -20 dBm per tone (dBc, stretch) | at most -40 | tt | | | | -71.8 |
| | | ss_cold | | | | -74.0 |
| | | ff_hot | | | | -69.2 |

The active power limit applies at tt; the other corners are given for information. CI judges the 1 dB point at 18 uA at ff_hot only, so its tt and ss_cold figures in the extracted column are those of the CI run of the tree before the trims. Power-down current is judged at ff_hot, where leakage is highest, and counts the current that the IBIAS source delivers into its pin as well as that of VDD.

The gain over temperature at each corner's process, supply and resistors (run T, extracted core, nominal):

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | -5.86 | -6.10 | -6.37 |
| ss_cold | -6.96 | -7.20 | -7.47 |
| ff_hot | -4.54 | -4.78 | -5.05 |

![Gain over temperature](datasheet/gain_temperature.png)

The gain falls by about 0.004 dB per degree, which is the temperature coefficient of the poly resistors. At the two ends where the resistor corner and the temperature both push the same way (ss_cold at 85 C and ff_hot at -40 C) the nominal gain is within 0.04 dB of the window's edges. With the gain's mismatch sigma of about 0.085 dB (eight samples at tt in run M), roughly one part in three at those combinations falls outside -7.5 to -4.5 dB untrimmed. The gain trim (below) brings every corner and crossing back within 0.2 dB of -6.0 dB at the temperature where it is trimmed, and a part trimmed at 27 C stays within about 0.35 dB of it from -40 to 85 C.

![Two-tone spectrum, transistors](datasheet/twotone.png)

The two-tone spectrum is from the twotone run of `make signoff` at tt in the clean-clone CI run of the commit "Mismatch table on the current circuit, the cost of the lower degeneration, pending figures" (extracted core, 1 us record). The products near 194, 197, 203 and 206 MHz are the IM3 terms, and the line at 200 MHz is LO feedthrough of this nominal part.

![Replica and common-mode loop gain](datasheet/loop.png)

The loop plot is from the loop run at tt in the clean-clone CI run of the commit "Mismatch table on the current circuit, the cost of the lower degeneration, pending figures" (extracted core). The replica loop has about 21.8 dB of gain at 6 MHz and crosses unity near 72 MHz. The common-mode loop crosses at 15 MHz.

## Output noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the noise of the running mixer is an estimate. The noise bench holds the LO pin at VDD and then at 0 with the LO driver enabled, so the quad sits still in each of its two switching states, and runs .noise from the operating point. The two states give the same density to the printed digits, since the quad and the load are symmetric.

The estimate near the sidebands is made from these densities in three steps. The quad spends half of each LO period in each state, so the two states' power densities are averaged. It commutes the converter current with a square wave of plus and minus one, so a noise current at baseband offset f reaches LO + f and LO - f scaled by 2/pi, exactly as the signal does. There the current sees the load at 200 MHz, which is about 2.7 dB higher than at f because the chokes no longer shunt it. For example, at tt and 5 MHz the held state gives 23.02 nV/rtHz, and 23.02 x 0.637 x 1.363 gives 19.97 nV/rtHz at 195 and 205 MHz.

| differential output noise (nV/rtHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| held state, 1 MHz | 33.5 | 29.5 | 38.4 |
| held state, 4 MHz | 23.9 | 20.6 | 27.5 |
| held state, 5 MHz | 23.0 | 19.8 | 26.5 |
| near the sidebands, LO +/- 1 MHz | 29.1 | 25.6 | 33.2 |
| near the sidebands, LO +/- 4 MHz | 20.7 | 17.9 | 23.8 |
| near the sidebands, LO +/- 5 MHz | 20.0 | 17.2 | 23.0 |
| near the sidebands, LO +/- 5 MHz, into 100 ohm (dBm/Hz) | -144.0 | -145.3 | -142.8 |
| referred to the input at 5 MHz, with the gain of run E | 40.3 | 38.3 | 41.1 |

All figures are from run N (extracted core). At tt and 5 MHz, amplifier A's input pair gives 15.3 nV/rtHz of the held-state density and the six poly resistors of the feedback network give 14.0 nV/rtHz, together 81% of the noise power. Most of the resistors' part comes from the four R2, which by hand give 12.9 nV/rtHz (4kTR of 10 kohm each, at the gain of 0.5), so the kit's poly resistors do make their thermal noise in .noise. The rise towards 1 MHz is flicker noise of amplifier A.

The estimate leaves out two things. Noise that is not limited by the loop's bandwidth, such as the converter devices' own, also folds onto the sidebands from near the LO's harmonics. Even if all of the remaining 19% were of that kind, the estimate would rise by only about 1 dB. Noise that the quad and the LO driver add while the quad switches is not estimated at all.

![Output noise](datasheet/noise.png)

## Supply ripple

Ripple on VDD reaches the output mainly as phase modulation. The LO driver's delay falls as VDD rises, so the quad commutates earlier and the output tone's phase follows the supply. The LO swing into the quad also makes AM, but the replica switches, whose gates sit at VDD as well, make the opposite AM, and the two nearly cancel. With 20 mV peak at 1 MHz on VDD and the RF chokes (run R), the sidebands around the wanted tone are:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worse ripple sideband (dBc) | -47.1 | -38.3 | -53.3 |
| AM part (dBc) | -81.8 | -78.8 | -83.3 |
| PM part (dBc) | -47.1 | -38.3 | -53.4 |
| gain modulation (% per V) | 0.81 | 1.14 | 0.69 |
| phase modulation (deg per V) | 25.3 | 69.4 | 12.3 |

The sidebands scale with the ripple amplitude (10 mV gave -53.3 dBc at tt in the design review's run), and the phase follows a DC step of VDD just as it follows ripple. An integrator who needs the sidebands of 20 mV of ripple under -50 dBc at every corner must keep the macro's VDD cleaner than about 5 mV at ss_cold. The LO, baseband and IBIAS sources were kept quiet in this run, because in a radio they come from other blocks.

## LO feedthrough

With no baseband input the output carries a line at the LO frequency. Any differential offset at the summing nodes reaches the quad amplified, at about 33 uA of main current per mV, and 39 uA at the LO is already -45 dBm into 100 ohm. Untrimmed, amplifier A's input offset and the replica pair's own offset, copied eight times, give the worst of 30 mismatch samples -30.2 to -31.2 dBm, depending on the corner, against the stretch goal of -45 dBm (run M), and the stretch row stays unmet because it judges the untrimmed part. A nominal part, without mismatch, shows about -81 dBm at tt. The carrier trim (above) cancels the offset's part of the line, and the trimmed figures are in the section on the trims.

## Linearity on the model

Records long enough for a full linearity sweep would take hours on the transistors, so they are made on the behavioural model (model/okavi.va). The model bench fits its parameters at each corner from short block runs on the extracted core and checks its gain against a transistor run of its own. Its gain agrees within 0.011 dB at every corner, against the specification's 0.3 dB. The block document "Okavi behavioural model" gives the equations and the fit.

`make linearity` runs the model bench at each corner and then two-tone records of 20 us on the model, from -40 dBm per tone upward until the output has compressed by 1 dB:

| corner | gain at -40 dBm (dB) | IM3 at -26 dBm (dBc) | IM3 at -20 dBm (dBc) | 1 dB point in, per tone (dBm) | 1 dB point out, per tone (dBm) |
|---|---|---|---|---|---|
| tt | -6.11 | -83.7 | -71.8 | -7.2 | -14.3 |
| ss_cold | -6.97 | -84.7 | -73.8 | -6.3 | -14.2 |
| ff_hot | -5.06 | -80.6 | -69.1 | -8.3 | -14.4 |

These are two-tone figures. The envelope of two equal tones peaks 6 dB above either tone, so each tone compresses about 6 dB below the single-tone op1db of the transistor table. IM3 stays under -40 dBc up to -12 dBm per tone at ff_hot (-45.5 dBc) and -10 dBm at ss_cold (-44.6 dBc), and at tt it reaches -39.2 dBc at -10 dBm. The model steps the level by 2 dB, and the 1 dB points above are interpolated between steps. Below -26 dBm per tone the IM3 products fall under about -120 dBm, which is the floor of the model's transient at its 20 ps step, so the figures there are upper bounds and the curve is flat rather than falling 2 dB per dB.

![Output power and IM3 against input level, model](datasheet/linearity.png)

The model's spectrum at -26 dBm per tone, from the tt model bench of the CI run named under the wake-up plot, shows the same products as the transistor spectrum above, at a lower floor because the record is 20 times longer.

![Two-tone spectrum, model](datasheet/twotone_model.png)

## How this sheet is made

| output | made by |
|---|---|
| gain over temperature | `make gain-temperature`, which writes build/gain_temperature/gain_temperature.csv (tools/gain_temperature.py) |
| noise figures and spectra | `make noise` (benches/noise.sp at tt, ss_cold and ff_hot) |
| supply ripple | `make ripple` (benches/ripple.sp at tt, ss_cold and ff_hot), which writes build/ripple/table.md (tools/ripple_table.py) |
| power-up | `make powerup` (benches/por.sp and benches/powerup.sp at tt, ss_cold and ff_hot, and every power-up state of the sequencer's flops on the RTL), which writes build/powerup/table.md (tools/powerup_table.py) |
| trims held over temperature | `make trim-drift`, which writes build/trim_drift/table.md (tools/trim_drift.py) |
| plots in doc/datasheet/ | `make datasheet` (tools/datasheet_plots.py), after `make signoff`, `make noise`, `make gain-temperature` and the model's linearity run |

`make datasheet` reads the sign-off's twotone, top and loop runs at tt, the model's two-tone record and build/linearity/linearity.csv. It stops with an error, and draws none of the missing plots, when any input is missing or unreadable. A single plot can be redrawn with `python3 tools/datasheet_plots.py --only NAME`.
