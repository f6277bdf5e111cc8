# Trim drift table read a different part from the trim run

## Failure

The first `make trim-drift` table gave carriers of -36.3 to -49.3 dBm at 27 C with the codes that the carrier search had just found, where the search's own check runs had read -65.1 to -80.7 dBm for the same eight samples at tt. The deck was the same file, with the same header and netlist. Run again by hand in the trim run's folder it gave -42.69 dBm for the sample that the search had read at -71.01 dBm.

## Cause

signoff starts ngspice with a .spiceinit of its own (one thread, `ngbehavior=hsa` and a few more settings), and the kit's models give other mismatch draws and other figures without the hsa compatibility mode. tools/trim_drift.py ran the held decks outside signoff, with no .spiceinit, so every sample was in effect another part.

## Fix

tools/trim_drift.py copies the .spiceinit of the signoff run it reads into each of its run folders and stops when there is none. The hand run with that file beside the deck read -71.01 dBm again.
