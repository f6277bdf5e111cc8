# EN bound reached into the sequencer clock tree

## Failure

In the first flow run the repair after the clock tree found two setup violations of -0.2 ns with 50 ns REF, both ending at clkload0/X, and upsized a cell to clear them (log 4_1_cts of `flow/seq_flow.sh build/flow`). A session on the filled database then showed the worst path of the EN group running from EN through the or2b gate and both clock buffers to that pin.

## Cause

The SDC bounded EN with `set_max_delay 2.0 -from [get_ports EN]` and no end. EN also drives the clock gate, so the bound followed the clock net into the tree and ended on the dummy load's open output, where it meant nothing.

## Fix

The bound and its hold exception now end at `[all_registers -async_pins]`, the nine RESET_B pins. The worst path of the EN group is now EN to count[2]'s RESET_B, with 1.355 ns of slack at the slow corner (`make flow`).
