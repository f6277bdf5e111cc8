# IBIAS switch in the diode's drain-to-gate link

## Failure

With the IBIAS switch in series with the pin, the pin sat at 1.172 V at ss_cold with 22 uA at 1.62 V, 0.34 V above the bare diode, because the switch's NMOS is off there and its PMOS carries the whole current near its threshold (design review finding R-18). The host's source was left with 0.45 V of headroom.

We moved the switch into the diode's drain-to-gate link, where it carries no DC, and the pin came down to 0.842 V. Two things then went wrong on the way.

- The tail ramp's pass gate still took NTAIL's charge from the gate line `ib`. That charge now had to flow through the switch, which is weak at ss_cold, so the pin rose to 1.09 V for about half a microsecond after AMP_EN and VSREF took 433 ns to settle against 305 ns before (`signoff sim signoff/okavi.toml bias --corner ss_cold --samples 0`, schematic).
- With the pass gate moved to the pin, the pin sat at VDD across the off pass gate in power-down. Its devices at L = 0.15 leaked 94 nA from the host's source into VSS at ff_hot, against 0.08 pA before (`signoff sim signoff/okavi.toml powerdown --corner ff_hot --samples 0`, ibias_pin_ua).

## Cause

A diode-connected device whose gate is reached through a resistive switch can only be fed from its drain. Every charge drawn from the gate side has to pass the switch. The pass gate's short devices were sized for on-resistance when they had no voltage across them in power-down.

## Fix

The pass gate XTGN/XTGP takes NTAIL's charge from the pin, so it comes straight from the host's current and the diode's drain. In steady state NTAIL, the pin and `ib` sit at the same level, because no DC flows through XRR or the switch. The pass gate's NMOS went to L = 0.5 and its PMOS to L = 0.35, which brought the pin's power-down current back to 0.08 pA at ff_hot. The ramp did not change (ntail_rise_ns 142, 161 and 140 ns at tt, ss_cold and ff_hot), and VSREF settles in 284, 311 and 278 ns.
