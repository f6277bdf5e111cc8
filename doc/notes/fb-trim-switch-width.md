# Gain trim switches too narrow at ss_cold

## Failure

With the planned 260 um switch (L = 0.25) on the 16-unit segment and the other switches scaled with their segments, the fb_trim bench at ss_cold gave switch_share_pct = 1.37 against the 1% budget (plain ngspice run of benches/fb_trim.sp with the ss_cold header).

## Cause

The 260 um estimate took about 5 kohm um for the switch. A pfet_01v8 at L = 0.25 with its source at H (VSG = VDD - 25 mV) and 1 mV across it measured 5.3 kohm um at tt and 6.9 kohm um at ss_cold (1.62 V, -40 C). At ss_cold the 16-unit segment is about 2.0 kohm, so the 1% budget needs at least 340 um there.

## Fix

The 16-unit switches are 384 um wide and the others scale down with their segments to 24 um, so every segment sees the same share and the steps stay equal. The bench now gives these shares:

| corner | switch_share_pct |
|---|---|
| tt | 0.76 |
| ss_cold | 0.92 |
| ff_hot | 0.73 |
| tt, 85 C | 0.75 |
| tt, -40 C | 0.75 |

The crossing ss_cold_rlow, where the segment is at its lowest and the switch at its weakest, still gives 1.26%. L = 0.22 would have saved 11% of the width at 1.3 pA/um of leakage at ff_hot, but L = 0.25 matches the header and leaks 0.55 pA/um there.
