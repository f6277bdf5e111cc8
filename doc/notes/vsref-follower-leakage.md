# VSREF follower leaked in power-down

## Failure

With the new VSREF follower, the bias bench gave idd_off_ua = 0.016 at ff_hot against 0.0002 before (schematic, `signoff sim signoff/okavi.toml bias --corner ff_hot --samples 0`).

## Cause

In power-down the diode node vsd was held only by the diode itself, so the leakage of the off PMOS mirror lifted it until the follower, seven times stronger per square than the diode, leaked from VDD into VSREF.

## Fix

XVH pulls vsd to VSS from on_n, like the other power-down switches. The same bench now gives 0.00023 uA at ff_hot.
