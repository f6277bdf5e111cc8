# Okavi over mismatch at every locked corner

The sign-off takes its mismatch samples at tt only. `make mismatch` runs the gain, twotone, loop and lo_leak benches with their samples at ss_cold and ff_hot as well, on the extracted core with the other blocks as schematics, through `signoff sim signoff/okavi.toml BENCH --corner CORNER --samples N`. The samples use the kit's mismatch models with signoff's fixed seeds, eight for gain, twotone and loop and 30 for lo_leak, and each corner's nominal run is listed beside them. The target writes build/mismatch/table.md and is not part of CI.

## Results

Extracted core, `make mismatch` on 2026-12-20 (tree at the commit "Amplifier A block note: cascode bias"). The loop figures are the ranges that signoff prints for the samples, because the loop rows themselves take no samples.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (dB), 8 samples | -7.5 to -4.5 | -6.172 to -6.077 | -7.035 to -6.935 | -5.115 to -5.023 |
| gain (dB), nominal | | -6.104 | -6.960 | -5.052 |
| im3 (dBc), 8 samples | at most -40 | -82.5 to -80.0 | -83.1 to -80.6 | -80.5 to -77.4 |
| im3 (dBc), nominal | | -81.0 | -81.5 | -79.0 |
| loop phase margin (deg), 8 samples | at least 55 | 72.7 to 75.1 | 68.3 to 72.5 | 75.8 to 77.6 |
| CMFB phase margin (deg), 8 samples | at least 55 | 70.1 to 72.7 | 68.9 to 74.6 | 68.3 to 69.8 |
| loop gain at 6 MHz (dB), 8 samples | | 20.1 to 22.1 | 19.1 to 21.8 | 20.6 to 22.2 |
| lo_feedthrough (dBm), 30 samples, stretch | at most -45 | -56.1 to -34.1 | -60.4 to -35.2 | -74.9 to -32.7 |

## Gain margins

Over mismatch the gain keeps 0.465 dB above -7.5 dB at ss_cold and 0.477 dB below -4.5 dB at ff_hot. The aim was 0.5 dB at each end. The samples span 2.01 dB from the lowest at ss_cold to the highest at ff_hot, so no choice of R1 could leave more than 0.49 dB at both ends, and R1 = 534 ohm already splits the difference within 0.012 dB. The spread is the resistor corners themselves, as the note "Gain window filled by the resistor spread at the crossings" explains.

## LO feedthrough

The stretch row stays unmet at every corner, with the worst of 30 samples between -35.2 and -32.7 dBm against -45 dBm. The cause is the one that the design review expected: offsets at the summing nodes reach the quad at about 33 uA per mV.
