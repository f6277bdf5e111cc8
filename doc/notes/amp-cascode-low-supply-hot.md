# Amplifier A's PMOS cascodes at the edge of saturation at 1.62 V and 85 C

## Failure

At the crossings with the low supply and 85 C, the two-tone bench's saturation margin fell to 9 mV (ss, 1.62 V, 85 C) and 1.0 mV (ff, 1.62 V, 85 C), against 49 to 108 mV at the locked corners. Both were set by amplifier A's PMOS output cascodes xpc1 and xpc2. These come from `make crossings` on the schematic.

## Cause

The converter gates, and with them amplifier A's outputs, sit at S + VGS + I R, which is about 1.13 V at ff, 1.62 V, 85 C. That leaves 0.49 V for the folding sources xp1 and xp2 and the cascodes together. The cascode gate VBPC came from a W = 1, L = 0.25 PMOS diode at 10 uA, which put 165 mV of margin on the folding sources and none on the cascodes there.

## Fix

The diode is now W = 2, which raises VBPC by about 50 to 60 mV. The least margins over the locked corners and the crossings are then 55 mV for the cascodes (ff, 1.62 V, 85 C) and 46 mV for the folding sources (ss, 1.62 V, -40 C with the resistors low), against 0.9 mV and 78 mV before. These were read from 300 ns two-tone runs of the schematic at the eight corners concerned, with the folding sources' and sinks' Vds - Vdsat added to a copy of the deck (not committed). The figures of `make crossings` and `make signoff` after the change are in doc/crossings.md and the README.
