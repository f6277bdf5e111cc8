Design review
=============

The plan was reviewed before circuit design by reading it against the specification and
working concrete cases through it. A second reading added one case about the enable
edges. Each finding below held for the plan, and the table gives the fix that the circuit
carries and the run that shows it. "Schematic" runs are ``signoff sim`` or ``signoff run``
on the transistor netlists in ``cells/``.

.. list-table::
   :header-rows: 1
   :widths: 8 32 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ff_hot gain with R1 at 510 ohm: the loop also drives the input over R2 through the R2
       from Y, so the gain is N (2/pi) R_L (1/R1 + 1/R2), 0.43 dB above the plan's figure
       and on the -4.5 dB limit.
     - serious
     - The gain equation carries 1/R2 and R1 is 540 ohm (-6.07 dB at tt before losses).
     - gain row at every corner with eight mismatch samples at tt; model_gain once the model
       exists.
   * - DR-2
     - ss_cold at full steering with the LO phases crossing at VDD/2: 4 mA pulls the 0.75 pF
       converter drain node into triode twice a cycle, so the eight-to-one copy breaks.
     - serious
     - The LO driver's phases overlap high and cross 0.11 to 0.24 V above VDD - 0.35 V (a
       strong PMOS and a weak NMOS in the last stage).
     - ``lo_cross_v`` in the gain bench and ``lo_cross_margin_v`` in the lodrv bench at every
       corner; ``drain_margin_mv`` in the compression bench.
   * - DR-3
     - powerdown at ff_hot: a cross-coupled alignment pair between the held-high LO phases
       conducts from VDD to VSS, 200 times the 2 uA row.
     - fatal
     - No alignment pair. The two chains are matched by delay alone, with a transmission gate
       against an inverter.
     - powerdown_current at ff_hot with ``lodrv_idd_ua``; ``quad_hold_drop_mv`` in the top
       bench (both quad gates within 50 mV of VDD in the amplifier slot).
   * - DR-4
     - EN falling at ff_hot: the asynchronous reset cuts 2 mA per choke in about 0.5 ns and the
       RF pins ring 1.4 V above VDD. The reverse step at amp_en pulls them to 0.3 V at ss_cold.
     - serious
     - The tail gate line NTAIL ramps on and off through weak devices (136 ns rise and
       214 ns fall at tt in the bias bench).
     - ``rf_peak_v`` in the top bench, held to 0.3 V by the project's rf_excursion row.
   * - DR-5
     - EN rising on a REF edge in the top bench: the first synchroniser flop resolves
       differently at different corners and READY moves by a whole cycle.
     - minor
     - The top bench raises EN at 112 ns. The sequencer's own bench sweeps EN across a whole
       REF period, edge included.
     - top bench timing; seq_bench (logic_bench row).
   * - DR-6
     - A full CI run was undercounted: the top bench at transistor level would take over an
       hour, and an extracted core with a device per finger would multiply every bench.
     - serious
     - The top bench runs the sequencer's gate netlist under d_cosim and stops 300 ns after
       EN falls at 1.6 us, with a 40 ps step limit. Compression bisects in six levels over
       200 ns records after 50 ns, and lo_leak takes a 20 ns window after 30 ns. The step limits are as
       large as the figures of the 20 ps runs allow. The core is drawn with few wide fingers,
       100 devices after extraction against 51 in the schematic.
     - CPU time of every ngspice run in the CI log (``tools/cputime.py``). The clean-clone CI
       run printed 1218 s per corner for the top bench, 3387 s for lo_leak's 30 samples and
       196 minutes in all, and it counted one level of seven in compression. With the
       shorter runs, ``signoff sim`` on the schematic gives the top bench 88 to 90 s per
       corner, and the schematic sign-off comes to about 21 CPU-minutes counted run by run
       (see the note on CI time). With the drawn core, ``make signoff`` (both configurations
       and every fault) took 7.9 minutes on eight cores and 43 CPU-minutes of user time, with
       41.5 minutes of ngspice analysis time over 84 runs and 2.4 minutes for the longest.
   * - DR-7
     - tt, 30 mismatch samples of lo_leak: offsets at X reach the quad at about 33 uA per mV,
       so the untrimmed feedthrough lands near -39 dBm at one sigma.
     - serious (stretch row)
     - No change of architecture. The stretch row is printed as unmet.
     - lo_feedthrough stretch row over 30 samples at every run.
   * - Second reading, case 1
     - With the tail ramp started by bias_en, the tails are fully on when amplifier A is
       released and the main current steps into the chokes as the gates rise; at EN low the
       amplifier pulls the gates down while the tails still conduct.
     - serious
     - The tail ramp starts with AMP_EN, after the amplifier is enabled. AMPON, which enables
       amplifier A, the bias and the R1 header, is AMP_EN or "tail line still up", so at EN
       low they stay on until the tail current has decayed to about 1%.
     - ``rf_peak_v`` in the top bench at every corner, with the project's rf_excursion row
       (at most 0.3 V from VDD).
   * - R-1 (review of the first landing)
     - CI time: the clean-clone CI run took 196 CPU-minutes as counted, with 1218 s per corner
       for the top bench and 3387 s for lo_leak's 30 samples, before the drawn core, its
       configuration, the model and the flow were added.
     - serious
     - As DR-6: shorter runs and larger step limits where each figure stays within its
       tolerance of the 20 ps result, few wide fingers in the drawn core, and a table of every
       run's time with its total in the CI log.
     - ``tools/cputime.py`` in the CI log, and ``times`` at the end of ``.ci/run``.
   * - R-2
     - No figure showed that the converter pairs, tails, quad switches, replica switches and
       amplifier A's output devices stay saturated at ordinary drive. The tails turned out to
       be 1 mV from triode at tt and 29 mV into it at ss_cold.
     - serious
     - The two-tone bench prints the least Vds - Vdsat of each group over its run, from probe
       copies of the devices (the extracted core renumbers its own), and the project's row
       saturation holds the least of them at or above 0. The common-mode fix of R-3 gave the
       tails their margin.
     - saturation row at every corner on the extracted core (49 mV at ss_cold, set by the
       tails), and at the crossings (``make crossings``).
   * - R-3
     - Gain bench, mean over 150 to 200 ns: S sat 62 mV below VSREF at tt, 91 mV at ss_cold
       and 108 mV at ss, 1.62 V, -40 C with the resistors low, where IM3 rose to -64 dBc. The
       CMFB pair fed two diodes, so the sinks' current fixed its split and S carried the
       current mismatch over the pair's transconductance as an offset. VSREF also followed the
       resistor corner while the tail VDSAT follows the transistor corner.
     - serious
     - Two-stage common-mode loop with a mirror load and 290 fF Miller capacitors, a larger
       CMFB pair, and VSREF from the VGS difference of a long diode and a follower at the
       tails' density.
     - ``s_vsref_mv`` and ``tail_margin_mv`` in the gain bench, the project's row
       s_follows_vsref (within 10 mV, under 1 mV at every corner and crossing), and the
       saturation row.
   * - R-4
     - res_high_po's body has +514 ppm/K, and the locked corners pair the resistor corners with
       the temperatures that soften them. At ss, 1.62 V, 85 C with the resistors high the gain
       was -7.52 dB, at ff, 1.98 V, 85 C with them high -7.58 dB, and at ss, 1.62 V, -40 C with
       them low -4.58 dB: the spread fills the window.
     - serious
     - None within the specification's devices, which have no opposite coefficient. R1 moved
       to 534 ohm to centre the gain between the extremes. The crossings now give -7.497 dB and
       -4.502 dB, inside by 0.003 dB or less, so about half the mismatch samples would fall
       outside, and the case stands in signoff/pending with its figures.
     - ``make crossings`` (doc/crossings.md) and the note on the gain at the crossings.
   * - Crossings
     - Each block's shortest bench at ss with 1.98 V and -40 C, ss with 1.62 V and 85 C, ff
       with 1.62 V and 85 C, ff with 1.98 V and -40 C, and the resistor and capacitor corner
       against the transistor corner (ss with both low, ff with both high, tt with both high
       and with both low).
     - serious (gain only)
     - Every block works at every crossing and every row is met. Before the fixes the tails
       went into triode with the resistors low (98 mV at ss, 43 mV at tt, fixed as R-3),
       amplifier A's PMOS cascodes came within 1 mV of triode at ff, 1.62 V, 85 C (cascode
       bias diode widened), and the gain left its window as R-4 says.
     - ``make crossings`` (doc/crossings.md), and in CI the project's rows gain_hot_rhigh
       and saturation_low_supply_hot, which run the slow and fast corners at 85 C and 1.62 V.
   * - R-5 (model, flow and drawn core)
     - The first model fit read R1 from a single-ended sweep of Y, which also crossed the
       shared power-down header, so R1 came out at 607 ohm and the model's gain was 1.05 dB
       from the transistors' at tt.
     - serious
     - R1 is fitted from the differential conductance between YP and YN, which the header
       does not carry (the note on the model's R1 fit).
     - model_gain at every corner (error 0.010 dB or less), and the fault r1_at_r2_width_model,
       which moves the fitted R1 and fails the model's gain window.
   * - R-6
     - The model's two-tone products sat near -88 dBm at every tone level with 100 ps and
       25 ps steps and the default reltol, so the model's IM3 was the solver's and not the
       circuit's.
     - moderate
     - 20 ps steps with reltol = 1e-5 in the model decks (the note on the model's two-tone
       records). Below -26 dBm per tone the products still reach the solver's floor, and
       the linearity table marks those levels as upper bounds.
     - im3_m26_dbc of the model bench beside the transistors' im3_dbc, and ``make linearity``.
   * - R-7
     - The sequencer through the stock flow: the final report hung on the clock tree's dummy
       load, the first EN bound ran through the clock gate into the tree, the kit's
       clkdlybuf4s15_1 breaks licon.8a in its own layout, and the flow's metal fill landed on
       GDS layers that sky130 does not use.
     - moderate
     - No dummy loads, an EN bound that ends at the reset pins, clkdlybuf4s15_1 in
       DONT_USE_CELLS, and no metal fill in the block (the notes on the sequencer's flow).
     - seq_flow bench (logic_setup, logic_hold, logic_routing and the project's logic_drc).
   * - R-8
     - The okavi_core configuration listed all five blocks with only the core drawn, so
       signoff could not judge im3_extracted on the extracted core and the row stayed open.
     - moderate
     - The configuration lists the drawn core alone, and its two-tone deck brings in the
       other four blocks as schematics, which the okavi configuration signs off.
     - ``signoff run signoff/okavi_core.toml`` (im3_extracted judged after extraction).
   * - R-9 (release review)
     - Power-down at ff_hot with the baseband pins held at 0 V by a sleeping filter: 1.61 uA
       against 0.181 uA at VDD/2, nearly all of it through the off R1 header (W = 40,
       L = 0.15), R1, both R2 and out of the pins.
     - serious
     - The header is W = 70, L = 0.25 (about 4.5 pA/um at ff_hot), with the same drop. No
       other PMOS that is off in power-down lies between VDD and a pin: the IBIAS switch's
       PMOS is L = 0.25 as well (the note on the header's leakage).
     - The powerdown bench with a baseband level parameter, and the project's row
       powerdown_current_sleeping_filter (pins at 0 V, ff_hot) beside the locked row (pins at
       VDD/2): 0.0075 and 0.0074 uA at ff_hot.
   * - R-10
     - Power-down at ff_hot with the bias current applied: 19.9 uA into IBIAS throughout,
       which the row did not count, because the input diode had no switch.
     - serious
     - A transmission gate in series with the IBIAS diode opens in power-down and XIBH holds
       the gate line at VSS, and XVP now holds VSREF there. The benches drive IBIAS from a
       PMOS mirror on its own supply at VDD, so the pin floats up to VDD in power-down, and
       the top bench starts from there (the note on IBIAS in power-down).
     - powerdown_current with the source's pin current added to VDD's (0.0074 uA at ff_hot,
       of which 3e-5 uA at the pin); wake and bias_startup with the pin starting at VDD.
   * - R-11
     - Two-tone at ss with high resistors, 1.62 V, 85 C and IBIAS 10% high (22 uA): the
       converter pairs 19.7 mV into triode and IM3 -66.9 dBc; amplifier A's cascodes down to
       22 mV at ff, 1.62 V, 85 C.
     - serious
     - IBIAS is specified as 20 uA +/- 10%. The degeneration went from 200 to 100 ohm and the
       quad from W = 48 to 60 (replica switches 7.5), about 50 mV more drain headroom, drawn
       by tools/core_layout.py (the note on drain headroom, with the levers tried). The
       higher loop gain raised the gain by 0.016 dB, so R1 went to 535 ohm to keep it centred
       between the resistor extremes (the note on the gain at the crossings). The cost is a
       wider spread over mismatch: 0.256 dB of gain at tt instead of 0.095 dB, and the worst
       untrimmed LO feedthrough sample at -30.2 dBm instead of -32.7 dBm (``make mismatch``).
     - saturation_low_supply_hot at 20 and 22 uA at both 1.62 V, 85 C crossings (30.5 mV
       least, extracted core), and the project's row op1db_low_bias at 18 uA at every corner
       (-10.35 dBm least).
   * - R-13
     - The gain bench with 20 mV peak at 1 MHz on VDD at tt: sidebands of -47.4 and -47.3 dBc
       around the wanted tone, while the static gain moves 0.035 dB over the supply range.
     - moderate
     - The sidebands are phase modulation, not AM: the LO driver's delay falls as VDD rises,
       so the quad commutates earlier, and a DC step moves the tone's phase as much. The LO
       swing's AM is cancelled by the replica switches, whose gates also sit at VDD. This is
       the ordinary delay sensitivity of the inverter chain, so no circuit changed, and the
       datasheet gives the supply rejection (the note on supply ripple, with the per-block
       runs).
     - ``make ripple`` (benches/ripple.sp with the AM and PM split of tools/spectrum.py) at
       the three locked corners, recorded in the datasheet; not in CI.
   * - R-14 (review of the bias and power-up work)
     - EN tied high and the sequence run to READY, then VDD down to 0 V or 0.4 V with 50 ns
       or 200 ns edges and 0.5 us at the bottom: the detector's node followed VDD through
       its window, the flops kept their state, and READY was high again as soon as VDD
       returned (7 flops set at the release after every dip at tt and ss_cold).
     - serious
     - The detector keeps a copy of the supply (H, 0.3 to 0.55 us) and raises a dip flag,
       powered from H, once VDD falls about one PMOS threshold below it. The flag empties a
       release timer, and EN_SEQ is EN and the level detector and the timer, so it stays low
       on the way back until the timer has run. The level detector still handles slow
       ramps and also empties the timer (the note on the fast dip).
     - The project's row por_dip on the dip bench (benches/dip.sp: the detector with the
       sequencer's transistor netlist, REF running, the four dips in turn with 20 mV of
       1 MHz ripple) at every corner: no flop set at the release, READY 1.11 to 1.15 us
       after it. The old detector gave 28, 28 and 21 flops on the same bench. Dips to 0.7 to
       0.8 V with 50 ns edges are still missed at ss_cold and stand in signoff/pending (the
       note on the detector's reach at ss_cold). por_release and ``make powerup`` for slow
       ramps.
   * - R-15
     - EN tied high with the host's bias source starting 1 us after EN, or not at all: the
       sequencer counted REF cycles only, so READY rose 1.14 us after EN with the tails at
       zero current.
     - serious
     - The bias block drives a tail-on flag (TAILS_ON), a copy of one twenty-fifth of a tail
       against half a multiplier unit, which rises at 24 to 46% of the tail current. The
       sequencer takes it through a two-flop synchroniser and holds the count at its LO step
       until it is seen, so READY comes 2 to 3 REF cycles plus 4 cycles after the flag and
       never without it. With IBIAS present the flag comes 133 to 148 ns after amp_en, so the
       wake-up is unchanged.
     - The top bench with the host's source 1 us after EN (``make powerup``): READY 1.54,
       1.59 and 1.54 us after EN at tt, ss_cold and ff_hot, 199 to 282 ns after the tail
       gate line has settled within 2%, and the gain within 0.5 dB of its final value from
       READY on; with IBIAS absent READY never rose. The sequencer's testbench has 290
       trials of a late, missing or falling flag; wake and function at every corner.
   * - R-18
     - The bias bench at ss_cold with 22 uA and 1.62 V: the pin at 1.172 V against 0.83 V for
       the bare diode, because the switch in series with the pin carries the current near
       its threshold; the host's source kept 0.45 V of headroom.
     - minor
     - The pin goes to the diode's drain and the transmission gate sits in the drain-to-gate
       link, where it carries no DC. The tail ramp's pass gate now takes NTAIL's charge from
       the pin, because through the weak switch it lifted the pin by 0.26 V for half a
       microsecond, and its devices are longer, because in power-down they hold the whole
       supply and leaked 94 nA at ff_hot (the note on the drain-to-gate switch).
     - The bias bench prints the pin voltage: 0.838 V at ss_cold with 22 uA at 1.62 V, 0.79 V
       at tt and 0.76 V at ff_hot. powerdown_current (pin 0.08 pA at ff_hot), bias_startup
       (145, 159 and 132 ns) and wake with the pin starting at VDD.
   * - Slow supply ramp
     - EN tied high, 10 us ramp at ss_cold: the AMP_EN buffer in okavi_bias latches the port
       until VDD reaches 1.55 V.
     - minor
     - None to the circuit (signoff/pending).
     - A whole-macro deck, not kept.
   * - T-1 (review of the trim plan)
     - tt with the resistors high: a carrier nulled at GT = 0 and then used at GT = +5 gains
       about 20 uA of main current (-50.9 dBm), because the gain code scales the part of the
       offset that amplifier A makes while the DAC's current does not change.
     - serious
     - The carrier search runs the gain search first and reads the carrier at the gain code
       it found; the datasheet's procedure sets GT first, and a change of GT voids the CT
       code.
     - carrier_trimmed over 16 samples at tt, each trimmed at its own gain code: GT = 0 or
       +1, carrier -80.1 to -65.1 dBm against -67.1 to -34.3 dBm untrimmed (the CI run of the commit "Carrier DAC on one summing node with fingered bits");
       ``make trim-drift`` holds the codes found at 27 C at -40 and 85 C (-56.9 dBm worst
       over eight samples, first DAC version).
   * - T-2
     - Two gain runs of 60 to 200 s for each of 13 cases would add 26 to 87 CPU-minutes to
       CI, and the crossings of a process with the opposite resistor corner cannot be set by
       ``at``.
     - serious
     - The gain code comes from a DC reading of the feedback network's conductance at Y at
       every code (about 1 s), aimed at -6.0 dB plus the quad's 0.12 dB of loss, and is
       checked by a gain run of 250 ns at a 50 ps step limit; a second run follows only when
       the measured gain moves the code. The resistor-corner crossings run in
       ``make crossings``.
     - tools/cputime.py's table in the CI log, which now counts the command benches' own
       CPU figure: the searches took 31.9 CPU-minutes of 291.9 (34.9 with their fault) in the CI run of the commit
       "Carrier DAC on one summing node with fingered bits", one gain run in every corner
       case and in 10 of 16 samples; the crossing table (note "Gain trim search took two full
       gain runs at every case"). The trims' devices made every analog bench about 1.8
       times longer, which T-2 did not foresee, and CI misses its aim (signoff/pending).
   * - T-4
     - powerdown at ff_hot with a host driving the trim inputs high at 1.62 V on a 1.98 V
       supply: a plain inverter input would see 0.36 V of VSG, up to 6 uA for ten inputs.
     - moderate
     - Every CT and GT input goes first into a NAND with AMPON (or, for the inverted sign
       bit, a NOR with its complement), whose series stack is open in power-down.
     - powerdown_current and powerdown_current_sleeping_filter, with every trim input held
       high 0.36 V below VDD through 1 kohm: 0.0092 and 0.0095 uA at ff_hot (the CI run of the commit "Carrier DAC on one summing node with fingered bits"); the
       fb_trim and trim_dac benches read the blocks' own power-down current with their
       inputs there (1.2 and 0.15 nA at ff_hot).
   * - T-5
     - The plan's first gain trim table gave steps and a range that did not follow from its
       own unit, because the steps are equal in conductance and not in dB.
     - minor
     - The built trim has a unit of 1.7% of the loop's conductance, five bits in two's
       complement, and steps of 0.12 to 0.20 dB over -2.75 to +1.97 dB.
     - the fb_trim bench at every locked corner (gain range and step per corner); the gain
       search's codes at the corners and crossings.
   * - R-16 (review of the bias and power-up work)
     - The worst untrimmed samples need about 200 to 217 uA of main current, and a DAC of
       +/-31 units of 8 uA covers only 1.14 times the worst one.
     - moderate
     - okavi_trim: sign and six bits of units of about 1 uA at Y (8 uA of main current),
       63 units at full code, each unit a finger (nfet W = 1, L = 4) mirrored from
       the tail gate line, so the DAC ramps with the tails and is off in power-down.
     - the trim_dac bench (unit 0.91 to 1.01 uA and full code 57 to 64 uA over the locked
       corners, worst DNL -0.35 LSB over 30 samples at tt, schematic); carrier_trimmed over
       16 samples at tt, CT codes -18 to +14 (the CI run of the commit "Carrier DAC on one summing node with fingered bits").
   * - R-17
     - A 3.1% unit on four bits left 0.054 dB at the low-gain crossing, and a code chosen
       from the conductance alone misses the main-replica mismatch, which is most of the
       gain's spread over samples.
     - moderate
     - Five bits with a 1.7% unit, each segment half with its own switch; the gain search
       corrects the conductance's code from a measured gain and runs again when the code
       moves, three gain runs at most.
     - gain_trimmed at every corner (-5.958, -5.979 and -5.974 dB at GT = +1, +7 and -6),
       gain_trimmed_hot_rhigh (-6.013 dB, +11) and gain_trimmed_cold_rlow (-5.946 dB, -9),
       the trimmed gain over the carrier row's samples (-6.065 to -5.930 dB), and
       loop_phase_margin_trimmed at the codes chosen (65.5 degrees or more), all in
       the CI run of the commit "Carrier DAC on one summing node with fingered bits"; the resistor-corner crossings in ``make crossings`` (-6.081 and -6.060 dB).
