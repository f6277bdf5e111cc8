# Kit delay buffer breaks licon.8a

## Failure

The flow's KLayout DRC of the routed sequencer was clean, but Magic's full sky130A deck (`drc style drc(full)`, `drc check`) on the same 6_final.gds found 10 licon.8a errors (poly overlap of a poly contact under 0.08 um). They came in pairs 2.7 um apart, one pair inside each of the five port buffers, which repair had made clkdlybuf4s15_1.

## Cause

The kit's own layout of sky130_fd_sc_hd__clkdlybuf4s15_1 has two poly contacts with 0.07 um of poly overlap. The flow's deck does not check it, because its front-end rules are switched off.

## Fix

config.mk adds clkdlybuf4s15_1 to DONT_USE_CELLS. The next `make flow` used clkdlybuf4s25_1 for the five port buffers, and Magic's full deck then found no error on the GDS. Setup slack at the slow corner went from 1.536 to 1.355 ns, because the EN buffer is slower.
