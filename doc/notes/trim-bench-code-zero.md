# Trim bench read 57 uA at code zero

## Failure

The first run of benches/trim_dac.sp at tt (plain ngspice, schematic) printed zero_leak_na = 57287, which would mean that code zero with CT6 high sinks 57 uA from YN.

## Cause

The case ran after the sweep of codes -63 to +63, whose last code left CT0 to CT5 high. The case cleared only CT0, so it ran code 62 on YN.

## Fix

The case now clears CT0 to CT5 before it raises CT6. zero_leak_na is 0.010 nA at tt and 0.052 nA at ff_hot.
