# fb_trim bench lost its currents between operating points

## Failure

The first run of benches/fb_trim.sp printed "vector di_up is not available" for every gain code, and its conductance table was nonsense (plain ngspice run with the tt header).

## Cause

In an ngspice control loop, a vector made by `let` after `op` belongs to that op's plot. The next `op` makes a new current plot, in which the vector cannot be seen.

## Fix

The two current differences are created in the constant plot before the loop and written with the `const.` prefix, and each code ends with `destroy all` and `setplot const`. The bench then gave g_code0_ms = 1.97126 at tt, against 1.97140 for the old cell from a deck that measures the same way.
