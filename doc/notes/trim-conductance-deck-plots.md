# Conductance reading lost its first operating point

## Failure

The gain search's conductance deck read the currents of YP and YN after one `op`, moved Y the other way, ran `op` again and took the difference. ngspice stopped at the difference ("vector ineg is not available or has zero length") and the bench exited with an error at every corner.

## Cause

Each `op` opens a new plot, and a vector made by `let` belongs to the plot that was current, so the first operating point's currents were out of reach after the second. (The first version also named them `ip` and `in`, and `in` is not taken as a vector name either.)

## Fix

The first currents are kept in control variables (`set ipos = $&first`), which every plot can read, and the difference uses `$ipos` and `$ineg`.
