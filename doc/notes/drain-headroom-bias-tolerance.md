# Converter pairs in triode with IBIAS 10% high

## Failure

In the two-tone bench at ss with high resistors, 1.62 V and 85 C, the least saturation margin was +26.7 mV at IBIAS = 20 uA and -19.7 mV at 22 uA, set by the converter pairs, with IM3 at -66.9 dBc. At ff, 1.62 V, 85 C with 22 uA, amplifier A's output cascodes were down to 22.4 mV (extracted core, design review finding R-11).

## Cause

Every tail is 25 times IBIAS, so 10% more bias current lowers the converter drains and raises their gates together. The choke drop and the quad's VGS take the drains down, and the pair's VGS and its degeneration drop take the gates up, about 47 mV in all. The higher gates also squeeze amplifier A's PMOS cascodes, which sit between VDD and the gate lines.

## Fix

We tried each lever on the schematic at ss, 1.62 V, 85 C, 22 uA (`signoff sim signoff/okavi.toml twotone --corner ss_cold --samples 0 --schematic --at vdd=1.62 --at temp=85 --at ibias=22e-6` in a copy of the tree):

| change | pairs (mV) | amplifier A (mV) | IM3 (dBc) |
|---|---|---|---|
| none | -21.4 | 24.0 | -67.2 |
| degeneration 200 to 100 ohm | 6.2 | 55.5 | -71.6 |
| degeneration 200 to 50 ohm | 19.7 | 70.7 | -74.0 |
| quad W 48 to 72 | 12.7 | 35.2 | -76.5 |
| 100 ohm and quad W = 60 | 28.9 | 61.2 | -77.3 |
| 100 ohm and quad W = 72 | 34.9 | 63.7 | -81.4 |

A quad of W = 72 loads the LO driver by half as much again, and the phase crossing at ff_hot fell from 0.110 to 0.049 V above VDD - 0.35 V. Scaling the driver's output stage restored the crossing but moved the skew between the phases from 1.4 ps to 19 to 34 ps, so we kept the driver and took W = 60 (crossing margin 0.077 V at ff_hot). Lowering VSREF was not used, because the tails have only 46 mV at ss_cold, -40 C.

The degeneration is now 100 ohm (res_high_po, w = 5.73, l = 1.12), the quad W = 60 and the replica switches W = 7.5, drawn by tools/core_layout.py, with okavi_core clean in drc, lvs and pex. On the extracted core the least margin is now 30.5 mV (pairs, IM3 -77.5 dBc) at ss, 1.62 V, 85 C, 22 uA, 42.0 mV (amplifier A) at ff, 1.62 V, 85 C, 22 uA, and 45.8 mV (tails) at ss_cold (`signoff sim signoff/okavi.toml twotone --samples 0` with the same `--at` settings). The project's row saturation_low_supply_hot runs at both bias currents.

## Cost

Less degeneration makes a threshold mismatch between a main unit and the replica move more current. Over the eight mismatch samples at tt the gain now spans 0.256 dB instead of 0.095 dB, and the worst of 30 untrimmed LO feedthrough samples rose from -34.1 to -30.9 dBm at tt and to -30.2 dBm at ff_hot (`make mismatch`, extracted core, doc/mismatch.md). The gain keeps 0.37 dB to its window over the samples. The larger offset current, about 210 uA of main current for the worst sample, is what a carrier trim must cover.
