# Tail-flag check voided the start-up fault

## Failure

The first clean-clone CI run with the tail flag (commit "Power-up table: no gain figure where READY never rose; sequencer document points to the detector's") ended SIGNOFF FAIL on faults. Under the planted fault bias_startup_gate every bias run stopped with "Error: TAILS_ON stayed high after the enables fell", so bias_startup gave no value at any corner and the fault was not seen to fail the row.

## Cause

The bias bench printed a missing edge of TAILS_ON as an `Error` line, and any such line voids the run. With the start-up device cut, the multiplier never starts, VBP stays at VDD and the flag's reference PMOS is off, so TAILS_ON rises with the tails alone and stays high after the enables fall, as AMPON does.

## Fix

A missing edge of the flag is now a `note:` line, and start_ns is measured as before (1129 ns at tt under the fault, against 145 ns without it). The flag's behaviour with a failed start-up is written into the bias block's description.
