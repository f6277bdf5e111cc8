# Flow's metal fill lands on unused layers

## Failure

With USE_FILL = 1 the routed sequencer passed the flow's KLayout DRC, but the 36 metal fill shapes of its DEF (on met2, met3 and met4) were written to GDS layers 7/28, 9/28 and 11/28 in 6_final.gds. sky130 uses none of these, so the DRC neither saw nor counted the fill, and the block had no real metal fill.

## Cause

The platform's KLayout technology file maps no fill purpose to the kit's metal layers.

## Fix

config.mk sets USE_FILL = 0, and the level that places the block fills its metal. Filler cells still go into the rows. A run with the change (`bash flow/seq_flow.sh /tmp/flowtry`) gave the same slacks (1.355 ns setup, 0.161 ns hold), no route violation and no DRC error.
