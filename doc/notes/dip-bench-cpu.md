# Dip bench over its CPU aim

## Failure

The dip bench was to take under about 2 CPU-minutes per corner. It takes 376 s at tt, 369 s at ss_cold and 333 s at ff_hot (`rusage time` in the runs of `signoff sim signoff/okavi.toml dip --corner CORNER --samples 0`, schematic, on a shared eight-core host).

## Cause

The sequencer's transistor netlist needs a step limit of 200 ps or less, so a run has about 5,300 time points per simulated microsecond whatever the circuit does, and with one detector and one sequencer (about 340 devices) each microsecond costs about 35 s here, at 2.9 Newton iterations per point. The bench must run the sequence to READY (1.6 us after a fast power-up), then for each of the four dips spend the two edges and 0.5 us at the bottom and run the sequence again for READY after the release (1.15 us), which is 10.2 us in all. Four copies side by side, each on its own supply, took 947 s for 4 us at tt, because every copy is evaluated at every time point; the dips in turn on one copy took 391 s on the same detector. The KLU solver and device bypass changed the time by under 10%.

## What would bring it down

Leaving out READY after the release would need each dip to start from READY some other way, either from initial conditions, which is not a run of the sequence, or from a sequence of its own, which costs the same. Two of the four dips would halve it but drop cases that the design review asks for. The bench is therefore left at about 6 CPU-minutes per corner, which adds about 18 CPU-minutes at the three locked corners to a run of the okavi configuration.

With the eleven-flop sequencer and its tail flag, the clean-clone CI run of the commit "Bias bench: a missing tail-flag edge is a note, so a bias that fails to start still gives start_ns; datasheet power-up section with the dips and a late or missing IBIAS" printed 505, 531 and 478 s of analysis time for the three dip runs (tools/cputime.py), 25 of the run's 111.6 analysis-minutes, and the ss_cold dip run was the longest run of the CI.
