# Sequencer stuck with READY high after power-up with EN tied high

## Failure

With EN tied high while VDD ramps, the sequencer's nine flops start in whatever state the transistors fall into, and the logic counts on from there. We ran the RTL from each of the 512 power-up states with EN high and REF running (tb/okavi_seq_powerup_tb.sv, part of `make powerup`). Only 24 of them are states of the sequence, and only 13 led to the normal sequence. READY was high at once in 256 states and came before the enables had had their normal lead in 499. In 200 states READY stayed high while amp_en or lo_en never rose, so the macro would report ready and never transmit until EN was pulsed low.

The transistor runs alone could not show this. On the tree before the fix, `signoff sim signoff/okavi.toml powerup --corner tt --samples 0 --at en_high=0,1` (extracted core, 1 us ramp, 100 ps step limit) gave the normal wake-up with EN low through the ramp (READY 1.140 us after EN) and a legal state with EN tied high (bias_en and amp_en set 20 ns after the ramp, READY at 1.552 us, 0.55 us after the ramp ended). There was no noise in the simulation, so one flop still sat near mid-supply at 1 V until REF's edges settled it. That is one outcome, not the distribution a real part would show.

## Cause

EN is the only reset of the flops. The enables are sticky, and the counter runs only while bias_en is set and READY is not. A state with READY set and amp_en or lo_en clear therefore never changes, unless the count happens to sit at 7. Tying EN high is ordinary for a part that is always on, so a rule on EN alone would be broken in normal use.

## Fix

A supply detector (okavi_por) now sits between the EN pin and the sequencer and passes EN only once VDD has passed about one PMOS threshold. Below that it holds the sequencer's enable low, which resets every flop through its own RESET_B. The RTL is unchanged. With EN tied high, every flop was reset at the release and the sequence then ran normally at tt, ss_cold and ff_hot (`make powerup`, figures in the block description "Wake-up sequencer", section Power-up).

One weakness remained. At ff_hot with EN tied high and the 1 us ramp, the enable rose at 0.70 V and fell again before its release at 0.95 V. Every flop was clear again 5 ns before the release, so the sequence was normal. The detector that also resets on fast supply dips (the note "Supply detector missed fast supply dips") holds the enable low until its release timer has run, and with it the enable rose once, at the release, at every corner (`make powerup`).
