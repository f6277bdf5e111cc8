# CI time of the okavi configuration

A whole CI run must stay under 100 CPU-minutes, with no run over 15 minutes, once the drawn core, the okavi_core configuration, the Verilog-A model bench and the sequencer's flow are added. We aimed the schematic okavi configuration at about 40 CPU-minutes. Most of the old cost was simulated time that no figure used and a 20 ps step limit that most figures did not need, so the benches now stop sooner and take larger steps where every figure stays where it was.

## What the time figure is

Each deck ends with `rusage time`, and `tools/cputime.py` reads the "Total analysis time" lines from every run.log under the build folders it is given. It prints a table of runs, a total per configuration and bench, the longest run and a grand total in CPU-minutes, and it fails when a folder holds no run.log:

    python3 tools/cputime.py build/signoff/okavi build/signoff/okavi_core

Two things about this figure were found while making the table below.

- ngspice counts the analysis time again from zero at every `reset`. The compression deck resets before each of its seven levels, so its one line at the end held only the last level (22.9 s, for a run that took 179 s of user CPU under `/usr/bin/time` at tt). The deck now prints the time after each level, and `cputime.py` adds up the lines of a log. The 196 CPU-minutes of the clean-clone CI run therefore left out about six sevenths of compression.
- In the ngspice build here the analysis time is wall-clock time. A small deck printed 1.52 s alone and 3.30 s while sharing its core with a busy process, for 2.26 s of user CPU. On a free core it equals the CPU time. This host was shared with other jobs while these runs were made, and the same run printed up to about 30% more at busy times (the old top bench at tt printed 214.5 s alone and 261.8 s next to another run).

## Changes and their figures

Every figure is from the schematic. Old runs used the tree before these changes and new runs the tree after them, each with the command in the last column and `--out` into a folder of its own. `--samples 2` runs the first two mismatch samples at tt and the nominal tt run. CPU seconds are the analysis time of one run, from `tools/cputime.py`, except compression, whose old deck does not print them all (user CPU from `/usr/bin/time ngspice -b run.sp` in the run's folder).

| bench | setting, old | setting, new | corner | figure, old | figure, new | CPU s, old | CPU s, new | command |
|---|---|---|---|---|---|---|---|---|
| gain | step limit 20 ps | 30 ps | tt | gain_db -6.1750, power_mw 8.6615, lo_cross_v 1.6359 | -6.1754, 8.6619, 1.6386 | 21.2 | 14.5 | `signoff sim signoff/okavi.toml gain --corner tt --samples 2` |
| gain (`--samples 2`) | | | tt | gain_db -6.2112 to -6.2038, lo_cross_v 1.6339 to 1.6593 | -6.2117 to -6.2042, 1.6341 to 1.6507 | | 15.4 per sample | `signoff sim signoff/okavi.toml gain --corner tt --samples 2` |
| twotone | 1150 ns at 20 ps, window from 150 ns | 1050 ns at 30 ps, window from 50 ns | tt | im3_dbc -81.571 | -81.869 | 66.5 | 46.7 | `signoff sim signoff/okavi.toml twotone --corner tt --samples 0` |
| twotone | | | ss_cold | -82.276 | -82.271 | 60.1 | 41.4 | `signoff sim signoff/okavi.toml twotone --corner ss_cold --samples 0` |
| twotone | | | ff_hot | -79.527 | -79.374 | 57.4 | 38.6 | `signoff sim signoff/okavi.toml twotone --corner ff_hot --samples 0` |
| twotone (`--samples 2`) | | | tt | -82.486 to -81.776 | -82.663 to -81.924 | | 38 to 51 per sample | `signoff sim signoff/okavi.toml twotone --corner tt --samples 2` |
| compression | 350 ns from 150 ns at 20 ps | 250 ns from 50 ns at 50 ps | tt | op1db_dbm -8.840, drain_margin_mv -6.6 | -8.869, -2.2 | 139 to 179 | 54 | `signoff sim signoff/okavi.toml compression --corner tt --samples 0` |
| compression | | | ss_cold | -8.169, -144.9 | -8.171, -144.8 | | 43.5 | `signoff sim signoff/okavi.toml compression --corner ss_cold --samples 0` |
| lo_leak (`--samples 2`) | 350 ns at 20 ps, 200 ns window from 150 ns | 50 ns at 100 ps, 20 ns window from 30 ns | tt | lo_dbm -44.413 and -41.467 | -44.413 and -41.466 | 22.8 and 18.3 | 1.1 and 1.0 | `signoff sim signoff/okavi.toml lo_leak --corner tt --samples 2` |
| top | EN falls at 2.7023 us, 3.2 us at 20 ps | EN falls at 1.6023 us, 1.9 us at 40 ps | tt | rf_peak_v 0.27503, wake_us 1.14, gain_db -6.1753, quad_hold_drop_mv 0.428 | 0.27495, 1.14, -6.1751, 0.43 | 214.5 | 89.5 | `signoff sim signoff/okavi.toml top --corner tt --samples 0` |
| top | | | ss_cold | 0.24593, 1.14, -7.0280, 0.586 | 0.24472, 1.14, -7.0294, 0.582 | 286.4 | 88.0 | `signoff sim signoff/okavi.toml top --corner ss_cold --samples 0` |
| top | | | ff_hot | 0.27673, 1.14, -5.1260, 0.269 | 0.27670, 1.14, -5.1260, 0.268 | 308.7 | 90.2 | `signoff sim signoff/okavi.toml top --corner ff_hot --samples 0` |
| powerdown | 500 ns, average from 100 to 500 ns | 300 ns, average from 100 to 300 ns | ff_hot | idd_ua 0.18093, lodrv_idd_ua 0.00020 | 0.18094, 0.00021 | 66.8 | 34.1 | `signoff sim signoff/okavi.toml powerdown --corner ff_hot --samples 0` |
| powerdown | | | tt | -0.0059 (as printed) | -0.0058 | 63.7 | 36.9 | `signoff sim signoff/okavi.toml powerdown --corner tt --samples 0` |

The bias, lodrv and loop benches were not changed (3.0 to 3.4 s, 3.2 to 4.5 s and 0.3 to 0.5 s a corner). The nominal lo_dbm at tt is -269 dBm, because only mismatch makes feedthrough, so lo_leak was compared on samples.

Step limits that failed the comparison were left out. With 40 ps the two-tone IM3 was -81.916 dBc at tt and -82.329 dBc at ss_cold, both close, but -81.201 dBc at ff_hot, 1.7 dB from the 20 ps figure. With 50 ps it was -83.454 dBc at tt. The IM3 products sit near -114 dBm, 82 dB under the tones, so they are close to what the integration can resolve and move first. With 50 ps in the gain bench, gain_db held (-6.1769) but lo_cross_v moved by 17 mV in one sample, and 100 ps in powerdown moved idd_ua to 0.1741 uA. We also checked the shorter windows on the old 20 ps records with `tools/spectrum.py`. IM3 at tt was the same within 0.02 dB for window starts of 30, 50, 100 and 150 ns, and lo_dbm was within about 0.003 dB for a 20 ns window starting anywhere from 20 ns, and within 0.03 dB for a 10 ns window at 10 ns.

## The top bench

At the old 20 ps limit, the top bench cost 1.23 ms per accepted time point and the gain bench 1.04 ms (214.5 s for 175101 points against 19.0 s for 18346, both run alone). The sequencer under d_cosim, the kit buffers and the READY inverter therefore add about a fifth per step. The rest was the number of steps, because 3.2 us at 20 ps is at least 160000 of them, and every step was at the limit.

EN now falls at 1.6023 us, 22 REF periods (220 LO periods) earlier than before, so its edge keeps the same place against the REF and LO edges. READY rises at 1.252 us at every corner, so the last 200 ns gain window runs from 141 to 341 ns after READY. On the old records the gain was within 0.003 dB of its final value from 50 ns after READY, at tt and at ss_cold. The run ends 298 ns after EN falls. In the new runs both RF pins were within 0.04 mV of VDD from 200 ns after EN falling at all three corners, so the ramp-down of the tails is inside the run. rf_peak_v is set at the LO enable (1.058 us) at tt and ff_hot, and 2.8 ns after EN falls at ss_cold.

The 40 ps limit stays below the 50 ps output delay of the d_cosim model, which the note "Top bench voided by the d_cosim handshake" requires. With it the top wrote 59109 points in 1.9 us. From LO enable to EN falling the median step was 29 ps, set by the LO edges, and elsewhere it sat at the limit. A limit above the output delay was not tried. The bench's time-out (minutes in signoff/okavi.toml) is now 15, the longest that one CI run may take, in place of 40.

## Compression

The bisection still takes seven levels (-26 dBm, then six steps between -16 and 8 dBm), because every level decides the next, and a different set of levels moves op1db by up to the step. The second level is always -4 dBm and was uncompressed at every corner, so starting from it would save a seventh. We left it, because a design that compressed there would report the -26 dBm output as op1db rather than search lower. The window must stay 200 ns, one period of the 5 MHz tone.

## Estimate of a whole CI run

The estimate below counts the runs of the current configuration at the times measured here with the new settings. It assumes that a row with samples runs its tt samples and the nominal tt run, and that a fault reruns its bench at the three corners without samples.

| run | runs | s per run | s |
|---|---|---|---|
| gain (tt, 8 samples at tt, ss_cold, ff_hot) | 11 | 15 | 165 |
| twotone (likewise) | 11 | 45 | 495 |
| lo_leak (30 samples at tt, ss_cold, ff_hot) | 32 | 1.1 | 35 |
| compression | 3 | 42 to 49 | 134 |
| top | 3 | 88 to 90 | 270 |
| powerdown | 3 | 31 to 37 | 102 |
| bias, lodrv, loop | 9 | 0.3 to 4.5 | 22 |
| fault bias_startup (bias) | 3 | 3.1 | 9 |
| fault main_unit_on_replica (gain) | 3 | 15 | 45 |
| seq_bench and fault ready_with_lo_en | 2 | Icarus, not counted | |
| schematic okavi configuration | | | 1277 (21 min) |

A second pass of the new gain, twotone, compression and powerdown decks at tt, made while an old top run shared the host, printed 19.2, 54.9, 57.7 and 42.3 s, so the total can read up to about a quarter higher at busy times. The same count with the old settings comes to about 3140 s (52 min), with compression taken from its user CPU.

For the later parts we assume that the extracted core makes every run that contains it twice as slow, the upper end of the expected 1.5 to 2. That is every bench but bias and lodrv (the loop bench holds the core too), so the okavi configuration would take about 2520 s (42 min). The okavi_core configuration adds the twotone bench at three corners at the same slowdown, about 270 s (4.5 min). The model bench should add well under a minute, since a 20 us two-tone record of a throw-away Verilog-A model took about 2 s on this machine. The stock flow took 1.5 to 3 minutes on four threads for a throw-away sequencer of the same size, so we allow 12 CPU-minutes for the sequencer's flow. The whole CI run would then be about 59 CPU-minutes, and the longest run the top bench on the extracted core, about 3 minutes.

The clean-clone CI run printed 1218 s for a top run that printed 214.5 s here, and 3387 s for 30 lo_leak samples that printed about 20 s each here, both about 5.7 times longer. Because the printed figure is wall-clock time, this is most likely that host running more ngspice jobs than it had free cores, but it was not measured there. If a host really is that much slower per run, the estimate above grows by the same factor. The largest single item is now the twotone bench with its samples (495 s), and after the core is drawn the twotone runs of both configurations will be about a third of the total.

## With the model and the flow

The clean-clone CI run of the commit "Model fit reads records through the spectrum reader; datasheet spectra use the benches' grids" (`.ci/run`, HOME unset, 2026-12-20), with the model bench at three corners, its fault at three corners and the sequencer's flow added, took 55.5 CPU-minutes of user time (`times`), in 10.4 minutes of wall time on eight cores. The ngspice analysis time of the plain decks was 44.3 minutes over 87 runs, the longest the top bench at ff_hot with 2.4 minutes (tools/cputime.py). The model bench printed 71 to 78 s of CPU a corner (its cpu_s figure in the release run of the commit "Review entries for the model, the flow and the drawn core's configuration", with the same benches), and the flow took 74 s of user CPU (`/usr/bin/time` on `flow/seq_flow.sh`). A two-core machine would need about half an hour of wall time for the same work.

## With the bias tolerance, power-down and power-up work

This work adds runs to CI: the two-tone bench at 22 uA at both 1.62 V, 85 C crossings, the compression bench at 18 uA, the powerdown bench with the baseband pins at 0 V and the supply detector's bench. The first clean-clone CI run with them (commit "Mismatch table on the current circuit, the cost of the lower degeneration, pending figures", `.ci/run` with HOME unset, 2026-12-20) printed 120.0 minutes of ngspice analysis time over 96 runs and 137.5 CPU-minutes of user time (`times`), in 23.8 minutes of wall time on eight cores.

The host was slower than the one of the records above. The same CI run on the tree of the commit "CI note names the release run's tree", the last one before this work, printed 89.5 minutes of analysis time over 87 runs and 107.4 CPU-minutes of user time on this host the same day (18.9 minutes of wall time), against 44.3 and 55.5 in its own record. A two-tone run of that tree alone took 157 s at tt here, against 61 to 71 s in the record, and the present tree's took 161 to 167 s beside it.

Three cuts followed, none of which drops a run that a row of the specification or a gate of the project needs:

| change | runs saved | analysis time saved in the first run (s) |
|---|---|---|
| the fault r1_at_r2_width fails gain_every_corner (three nominal runs) instead of the gain row, which reran its eight samples | 5 | 314 |
| op1db_low_bias and por_release are judged at their worst corners only (ff_hot and ss_cold), with the other corners' figures recorded from `make schematic` and the first run | 4 | 313 |
| the stretch row powerdown_current_every_corner is gone; its tt and ss_cold figures were below what the transient resolves, as the configuration said | 2 | 220 |

The CI run of the commit "CI time: gain fault on the nominal gain row, bias-tolerance compression and detector release at their worst corners, no every-corner power-down stretch row" then printed 105.3 minutes of analysis time over 85 runs, the longest the top bench at ff_hot with 6.3 minutes, and 124.6 CPU-minutes of user time, in 22.1 minutes of wall time. Both configurations ended SIGNOFF PASS with 60 tests passed.

The CI run of the commit "README: CI time and open items", with the same 85 runs, printed 86.9 minutes of analysis time and 103.8 CPU-minutes of user time, in 18.9 minutes of wall time, half an hour later on the same idle host. The host therefore moves the figure by about a fifth from one run to the next, and the aim of 100 minutes is met by tools/cputime.py's total in the last run but not with margin. The earlier tree, at 89.5 and 107.4 on this host, already sat at the aim.

Against that tree the work costs about 16 minutes of analysis time, most of it the two two-tone runs at 22 uA (about 320 s), the compression run at 18 uA (about 150 s), the power-down run with grounded pins (about 100 s) and slower top runs (365 s a run against 275 s in the two CI runs, of which run-to-run spread on the busy host is most: alone at tt the top bench took 216 s against 198 s for the earlier tree). A two-core host as slow as this one would need about 124.6 / 2, or 63 minutes, for the parallel part, plus a few minutes of flow, DRC and tests, which is inside 120 minutes. signoff/pending lists the thin margin.

## With the supply dips and the tail flag

This work adds the dip bench at three corners (the detector with the sequencer's transistor netlist, 10.2 us at a 200 ps step limit, the note "Dip bench over its CPU aim") and two flops to the sequencer's netlist in the powerdown and dip runs. The clean-clone CI run of the commit "Bias bench: a missing tail-flag edge is a note, so a bias that fails to start still gives start_ns; datasheet power-up section with the dips and a late or missing IBIAS" (`.ci/run` with HOME unset and CI=true, 2026-12-20, nothing else running on the eight-core host) ended SIGNOFF PASS for both configurations and printed 111.6 minutes of ngspice analysis time over 88 runs and 129.4 CPU-minutes of user time (`times`), in 23.0 minutes of wall time. The dip runs took 25.2 of the analysis-minutes, and the ss_cold dip run (531 s) was the longest run.

The host was the slow one again. The two-tone runs took 142 to 166 s each, against 61 to 71 s in the record of the model and flow work, and the tree of the commit "README: which run the CI time figures come from", which printed 53 CPU-minutes on an idle machine elsewhere, printed 103.8 to 124.6 on this kind of host. So this run misses the aim of 100 CPU-minutes here, and on a host of the faster kind it would come to roughly 60. A two-core host as slow as this one would need about 129 / 2, or 65 minutes, for the parallel part, plus the flow, DRC and tests, inside the 120 minutes that CI has. signoff/pending keeps ci_time with these figures.

Part of the slowness is the eight parallel runs sharing the host. The ss_cold dip deck of that CI run, rerun alone on the idle host with five more nodes saved, took 295 s of analysis time against 531 s in the CI run.

## With the trims

The trims add the gain search at three corners and two crossings, the carrier search over 16 samples at tt, and a fault on the gain search at three corners. tools/cputime.py now also reads the `cpu_s` figure that a command bench prints in its command.log, so the model bench and the trim searches count as well, where before only the decks' run.log files did.

The first clean-clone CI run of the trims (commit "Trim drift table runs with signoff's ngspice settings; ...") failed: every run of okavi_analog took about 2.7 times as long as before, and the top bench at tt passed its 15 minute time-out. The first carrier DAC had 164 transistors, and the note "Carrier DAC doubled the analog benches' time" has the cause and the fix. The CI run of the commit "Carrier DAC on one summing node with fingered bits (66 transistors in place of 164), ..." (`.ci/run` with HOME unset and CI=true, nothing else running on the eight-core host, 2026-12-21) ended SIGNOFF PASS for both configurations and took 285.7 CPU-minutes of user time in 50.4 minutes of wall time. tools/cputime.py printed 291.9 minutes over 118 runs:

| bench | minutes |
|---|---|
| twotone (15 runs in okavi, 3 in okavi_core) | 86.1 + 16.3 |
| top (3 runs) | 30.9 |
| dip (3 runs) | 30.2 |
| model and its fault (6 runs) | 30.6 |
| carrier_trim (16 samples) | 26.7 |
| gain and its fault (15 runs) | 30.0 |
| compression (4 runs) | 21.0 |
| gain_trim and its fault (8 runs) | 8.2 |
| powerdown, lo_leak and the rest | 11.9 |

The top bench's time-out is now 30 minutes, because its runs took 10 to 11 minutes each here and a loaded host took over 15 with the first DAC. The trims' devices cost about 1.8 times on every bench of okavi_analog, which is most of the rise from 129.4 CPU-minutes, and the searches add 34.9 minutes with their fault. A two-core host would need 143 minutes at these figures, more than CI's 120, but eight runs sharing this host slow each one down (the ss_cold dip run took 295 s alone against 531 s in the earlier CI run), so the two-core figure is not known. The ways to bring it down are fewer transistors in the analog benches (the DAC's static logic and the trim switches), fewer runs where a row allows it, and the faster host of the earlier records.
