# Okavi at the crossing corners

The locked corners pair the slow process with low supply, -40 C and high resistors and capacitors (ss_cold), and the fast process with high supply, 85 C and low resistors and capacitors (ff_hot). A part in the field can also see the other pairings. We run each block's shortest bench at eight of them, defined in crossings/okavi_crossings.toml:

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hi_cold | ss | 1.98 | -40 | high |
| ss_lo_hot | ss | 1.62 | 85 | high |
| ff_lo_hot | ff | 1.62 | 85 | low |
| ff_hi_cold | ff | 1.98 | -40 | low |
| ss_cold_rlow | ss | 1.62 | -40 | low |
| ff_hot_rhigh | ff | 1.98 | 85 | high |
| tt_rhigh | tt | 1.80 | 27 | high |
| tt_rlow | tt | 1.80 | 27 | low |

The benches are bias (okavi_bias), lodrv (okavi_lodrv), loop (okavi_amp and the replica loop), and gain, twotone and compression (okavi_core and okavi_fb), with the specification's limits and the project's own rows. `make crossings` runs them without mismatch on the schematic of every block, writes build/crossings/table.md and fails when a row is missed. It is not part of CI. The core's own wiring is not in these runs, because okavi_analog carries only the wiring between blocks. At the locked corners that wiring moved the gain by under 0.02 dB and IM3 by up to 2.5 dB, with every row still far inside its limit (README, schematic against extracted).

## Results

Schematic, `make crossings` on 2026-12-20 (tree at the commit "Supply detector release row on the por bench", with the 100 ohm degeneration, the W = 60 quad, R1 at 535 ohm and the switched IBIAS input):

| row | unit | ss_hi_cold | ss_lo_hot | ff_lo_hot | ff_hi_cold | ss_cold_rlow | ff_hot_rhigh | tt_rhigh | tt_rlow | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| bias_startup | ns | 152.9 | 149.2 | 109.5 | 126.4 | 122.9 | 158.0 | 156.3 | 126.3 | at most 400 |
| op1db | dBm | -8.02 | -8.99 | -9.50 | -9.20 | -8.72 | -8.85 | -8.55 | -9.23 | at least -14 |
| gain | dB | -6.938 | -7.459 | -5.092 | -4.539 | -4.502 | -7.497 | -7.205 | -4.754 | -7.5 to -4.5 |
| s_follows_vsref | mV | -0.20 | 0.19 | 0.49 | -0.02 | -0.35 | 0.66 | 0.12 | 0.06 | -10 to 10 |
| lo_crossing | V | 0.169 | 0.224 | 0.136 | 0.061 | 0.215 | 0.077 | 0.162 | 0.162 | at least 0 |
| loop_phase_margin | deg | 64.3 | 71.1 | 76.0 | 71.9 | 71.3 | 70.4 | 68.7 | 73.0 | at least 55 |
| cmfb_phase_margin | deg | 73.6 | 75.3 | 70.6 | 69.1 | 68.1 | 76.0 | 75.2 | 69.6 | at least 55 |
| im3 | dBc | -84.1 | -81.1 | -77.6 | -76.0 | -78.9 | -83.0 | -83.4 | -79.2 | at most -40 |
| saturation | mV | 65.4 | 66.3 | 71.3 | 65.1 | 47.7 | 105.5 | 79.2 | 79.0 | at least 0 |

Every block works at every crossing and every row is met. The gain is the row with no room left. It sits 0.002 dB inside the window with the resistors low at -40 C on slow transistors and 0.003 dB inside with them high at 85 C on fast transistors, so the mismatch spread of about 0.05 dB sigma puts about half the parts outside at those two crossings. The note "Gain window filled by the resistor spread at the crossings" has the analysis, and signoff/pending lists the case.

The least saturation margin is now 47.7 mV, at ss_cold_rlow, where the tails sit lowest. Before the drain headroom change it was 24.6 mV at ss_lo_hot, set by the converter pairs (the note on drain headroom). The wider quad loads the LO driver more, so the LO crossing margin fell from 0.097 to 0.061 V at ff_hi_cold, its least.

## Failures found and mended

The first runs at the crossings found three failures, each with a note in doc/notes/:

| crossing | failure | fix |
|---|---|---|
| ss_cold_rlow, tt_rlow | S 108 and 71 mV below VSREF, the converter tails 98 and 43 mV into triode, IM3 -64 dBc at ss_cold_rlow | two-stage common-mode loop and a VSREF that tracks the tail VDSAT ("S sat tens of mV below VSREF", "VSREF followed the resistor corner") |
| ff_lo_hot, ss_lo_hot | amplifier A's PMOS cascodes 1.0 and 9 mV from triode | cascode bias diode at W = 2 ("Amplifier A's PMOS cascodes at the edge of saturation at 1.62 V and 85 C") |
| ss_lo_hot, ff_hot_rhigh | gain -7.53 and -7.59 dB | R1 at 534 ohm to centre the gain ("Gain window filled by the resistor spread at the crossings") |

Two of these cases are also rows of signoff/okavi.toml, so that CI keeps them: gain_hot_rhigh is the gain at the slow corner's process and resistors at 85 C (ss_lo_hot), and saturation_low_supply_hot is the saturation margin at the slow and fast corners' process and resistors at 1.62 V and 85 C (ss_lo_hot and ff_lo_hot). signoff's `at` sets only supply and temperature, so the crossings that change the resistor corner (ss_cold_rlow, ff_hot_rhigh, tt_rhigh, tt_rlow) stay with `make crossings`. The common-mode fault that showed there also showed at ss_cold, where the rows s_follows_vsref and saturation hold it in CI.
