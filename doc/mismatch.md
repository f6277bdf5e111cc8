# Okavi over mismatch at every locked corner

The sign-off takes its mismatch samples at tt only. `make mismatch` runs the gain, twotone, loop and lo_leak benches with their samples at ss_cold and ff_hot as well, on the extracted core with the other blocks as schematics, through `signoff sim signoff/okavi.toml BENCH --corner CORNER --samples N`. The samples use the kit's mismatch models with signoff's fixed seeds, eight for gain, twotone and loop and 30 for lo_leak, and each corner's nominal run is listed beside them. The target writes build/mismatch/table.md and is not part of CI.

## Results

Extracted core, `make mismatch` on 2026-12-20 (tree at the commit "Supply detector release row on the por bench", with the 100 ohm degeneration and the W = 60 quad). The loop figures are the ranges that signoff prints for the samples, because the loop rows themselves take no samples.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (dB), 8 samples | -7.5 to -4.5 | -6.258 to -6.002 | -7.127 to -6.852 | -5.191 to -4.953 |
| gain (dB), nominal | | -6.103 | -6.959 | -5.050 |
| im3 (dBc), 8 samples | at most -40 | -81.5 to -79.8 | -81.9 to -80.1 | -79.7 to -78.2 |
| im3 (dBc), nominal | | -80.5 | -80.9 | -78.9 |
| loop phase margin (deg), 8 samples | at least 55 | 71.6 to 73.4 | 67.0 to 69.9 | 75.0 to 76.4 |
| CMFB phase margin (deg), 8 samples | at least 55 | 70.3 to 72.7 | 69.4 to 74.3 | 67.9 to 69.6 |
| loop gain at 6 MHz (dB), 8 samples | | 21.0 to 22.7 | 20.3 to 22.6 | 21.4 to 22.7 |
| lo_feedthrough (dBm), 30 samples, stretch | at most -45 | -78.7 to -30.9 | -81.2 to -31.2 | -72.0 to -30.2 |

## Gain margins

Over mismatch the gain keeps 0.373 dB above -7.5 dB at ss_cold and 0.453 dB below -4.5 dB at ff_hot. The aim was 0.5 dB at each end. Before the degeneration went from 200 to 100 ohm for the bias tolerance (the note on drain headroom) the samples spanned 0.095 dB at tt and left 0.465 and 0.477 dB. The eight samples now span 0.256 dB at tt, because with less degeneration a threshold mismatch between a main unit and the replica moves more current. The spread of the resistor corners themselves, as the note "Gain window filled by the resistor spread at the crossings" explains, is the rest.

## LO feedthrough

The stretch row stays unmet at every corner, with the worst of 30 samples between -31.2 and -30.2 dBm against -45 dBm (-35.2 to -32.7 dBm with the 200 ohm degeneration). The cause is the one that the design review expected: offsets at the summing nodes reach the quad at about 33 uA per mV.
