# Gain trim lowers the loop phase margin at negative codes

## Failure

A copy of benches/loop.sp with the gain code held (plain ngspice, schematic core) gave these differential phase margins in degrees. The schematic core reads about 4 to 5 degrees above the extracted one.

| GT | tt | ss_cold | ff_hot |
|---|---|---|---|
| old cell, no trim | 70.6 | 66.3 | 74.2 |
| -16 | 54.6 | 49.4 | 59.5 |
| -12 | 58.6 | 53.5 | |
| -8 | 61.9 | 57.1 | |
| -4 | 64.9 | 60.3 | |
| 0 | 67.4 | 63.1 | 71.3 |
| +15 | 74.5 | 70.9 | 77.6 |

## Cause

There are two parts. A lower conductance at Y raises the loop gain, and at ss_cold the unity-gain frequency goes from 74 MHz at GT = 0 to 94 MHz at GT = -16. A plain R1 of the GT = -16 value with no trim devices gave 58.3 degrees at ss_cold, 8 degrees below the old cell. The rest comes from the segments that are off. Each one hangs its switch's junction and overlap capacitance on Y through its own resistance, and because the switches scale with their segments every segment has about the same time constant, near 0.5 ns. With the switch junctions left out (ad, as, pd and ps at 0) the margin at ss_cold was 64.2 degrees at GT = 0 and 52.1 at GT = -16.

A first version built the segments from 2.85 um elements and drew the fixed part as two 5.73 um resistors in series. Once centred at tt it stayed within 0.14% of the old R1 over the corners and crossings, but at GT = 0 it gave 61.8 degrees at ss_cold, 1.2 degrees below the 1.41 um version.

## Fix

The segment elements are 1.41 um wide and the switches are no wider than the 1% budget needs. GT = 0 then costs 3.3 degrees against the old cell (63.1 at ss_cold, so about 58 on the extracted core), and the loop row is judged there. The narrow elements track the old R1 less closely over corners, as the fb_trim bench shows at GT = 0:

| corner | old cell (mS) | GT = 0 (mS) | change |
|---|---|---|---|
| tt | 1.9714 | 1.9713 | -0.007% |
| ss_cold | 1.7828 | 1.7858 | +0.17% |
| ff_hot | 2.2350 | 2.2309 | -0.18% |
| tt, 85 C | 1.9139 | 1.9117 | -0.12% |
| tt, -40 C | 2.0230 | 2.0250 | +0.10% |
| ff_hot_rhigh | 1.6798 | 1.6754 | -0.26% |
| ss_cold_rlow | 2.3716 | 2.3767 | +0.22% |

At the two crossings that is 0.023 and 0.019 dB of gain, enough to move both just outside the window untrimmed.

Codes below about -10 at ss_cold and at -16 at tt fall under 55 degrees on the schematic core, and a part with low resistors trims towards them. This is left open here. The loop margin at the trimmed code needs a check of its own, for example a loop run in the trim search.
