# Narrow trim switches leaked above 10 pA/um

## Failure

The first side switches of okavi_trim for bits 0 to 2 were nfet_01v8 of W = 0.42, L = 0.25. A plain ngspice operating point of single off devices (gate and source at 0 V, drain at 1.98 V, ff models, 85 C) gave 38.7 pA per um of width for that size, against the project's bound of 10 pA/um for a switch that is off in power-down.

## Cause

The leakage per um rises steeply at the minimum width. The same operating point gave these values at ff_hot:

| W (um) | L = 0.25 | L = 0.35 | L = 0.5 | L = 0.8 |
|---|---|---|---|---|
| 0.42 | 38.7 pA | 25.1 pA | 11.5 pA | 9.5 pA |
| 0.84 | 3.8 pA | 6.6 pA | 5.9 pA | 3.1 pA |
| 1.68 | 4.4 pA | 5.1 pA | 4.4 pA | 2.7 pA |
| 3.36 | 6.0 pA | 5.0 pA | 3.9 pA | 2.8 pA |

At L = 0.15 a W = 3.36 device leaks 73 pA/um.

## Fix

Bits 0 to 3 use W = 0.84, L = 0.25, and bits 4 and 5 keep W = 1.68 and 3.36 at the same length, so every switch is at or under 6 pA/um. The capacitance that the DAC adds at YP (AC at 1 GHz in benches/trim_dac.sp, tt) went from 7.2 to 8.0 fF on the chosen side and from 4.6 to 5.4 fF on the other.
