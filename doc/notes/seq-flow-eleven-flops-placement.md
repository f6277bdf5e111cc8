# Sequencer placement failed with eleven flops on eight rows

## Failure

The first run of `flow/seq_flow.sh` after TAILS_ON and its two synchroniser flops were added stopped in detailed placement with DPL-0036. The placer could not legalise sync[0], sync[1], tails[0] and tails[1], and the flow stopped before clock tree synthesis.

## Cause

The core was still 53 sites by 8 rows (530.5 um2), sized for nine flops. Synthesis and port buffering brought the cells to 487 um2, 92% of the core, and global placement reported 94.7% against a PLACE_DENSITY of 0.95, which left the detailed placer no room for four of the flops.

## Fix

The core now has 9 rows (24.38 by 24.48 um, die 25.30 by 29.92 um), given exactly as before with one 2.72 um row of margin above and below. The PDN straps stay more than 7 um from the core edges. After the tree and repair the cells other than fill cover 509 um2, 85% of the core, and the flow ran through with no route violation and no DRC error.
