# Gain window filled by the resistor spread at the crossings

## Failure

With the resistors at the high corner and 85 C, the gain fell below the specification's -7.5 dB: -7.53 dB at ss, 1.62 V, 85 C (ss_lo_hot) and -7.59 dB at ff, 1.98 V, 85 C (ff_hot_rhigh). With the resistors low at -40 C (ss_cold_rlow) it was -4.57 dB, just inside -4.5 dB. These are schematic figures from `signoff sim crossings/okavi_crossings.toml gain --corner CORNER --samples 0` with R1 = 540 ohm, after the common-mode fix (see "S sat tens of mV below VSREF").

## Cause

The gain is N (2/pi) R_L (1/R1 + 1/R2), so it follows the sheet resistance of res_high_po and nothing else to first order. The kit's model gives the body 325 ohm/sq with +14 and -15% corners and a temperature coefficient of +514 ppm/K (referred to 30 C), and the head 345.8 ohm um with +/-12.5% and no temperature coefficient. The locked corners pair the high resistor corner with -40 C and the low one with 85 C, which are the mild pairings. From the model alone, without switching losses:

| resistors | temperature | R1 (ohm, l = 8.24) | lossless gain (dB) |
|---|---|---|---|
| typical | 27 C | 540 | -6.06 |
| high | -40 C (ss_cold) | 598 | -6.95 |
| low | 85 C (ff_hot) | 475 | -4.96 |
| high | 85 C | 632 | -7.44 |
| low | -40 C | 450 | -4.48 |

The lossless span at the crossings is 2.96 dB against a 3.0 dB window, and the quad and load cost another 0.08 to 0.15 dB, more at the low-gain end. No allowed device has the opposite temperature coefficient, and the load is off-chip, so the ratio that sets the gain cannot be made to cancel the sheet resistance.

## Fix

The gain was centred, which is all that the specification's devices allow. R1 is now 534 ohm (l = 8.13 instead of 8.24), which raises the gain by about 0.09 dB at every corner. `make crossings` then gives -7.497 dB at ff_hot_rhigh and -4.502 dB at ss_cold_rlow (schematic, see doc/crossings.md), both inside the window by 0.003 dB or less. The mismatch sigma of the gain is about 0.05 dB, so about half the parts would still fall outside at those two crossings, and the case stays listed in signoff/pending with these figures. At the locked corners the nominal gain now sits 0.54 dB above -7.5 dB at ss_cold and 0.55 dB below -4.5 dB at ff_hot on the extracted core (`make signoff`).

We also looked at making R1 from short segments, whose heads carry no temperature coefficient in the model. Ten segments would cut R1's coefficient to about 220 ppm/K and the crossing span by about 0.3 dB, but each head has about 2.6% sigma of mismatch at this width in the model, and ten of them add about 0.06 dB to the gain's mismatch sigma of about 0.05 dB, which costs most of what the span gains. The change was not made. A trim of R1 would close the case and is outside the specification.

## After the drain headroom change

Halving the converters' degeneration for the bias tolerance (the note on drain headroom) raised the unit transconductance and with it the loop gain, so the gain rose by about 0.016 dB at every corner, and ss_cold_rlow gave -4.486 dB, outside the window. R1 moved to 535 ohm (l = 8.15) to centre it again, and `signoff sim crossings/okavi_crossings.toml gain --corner ss_cold_rlow,ff_hot_rhigh --samples 0` now gives -4.504 and -7.499 dB (schematic).
