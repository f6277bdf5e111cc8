# R1 header leaked into grounded baseband pins

## Failure

With the baseband pins at 0 V, where a sleeping transmit filter may hold them, the power-down bench drew 1.61 uA at ff_hot against 0.18 uA with the pins at VDD/2 (extracted core, design review finding R-9). At VDD/2 the header already carried 0.174 of the 0.181 uA.

## Cause

The R1 header (pfet_01v8, W = 40, L = 0.15) is off in power-down with VDD on its source and R1, both R2 and the baseband pin on its drain. A 0.15 um PMOS leaks about 57 nA/um at ff_hot with the full supply across it, and the pins at 0 V put the whole supply there.

## Fix

The header is now W = 70, L = 0.25, which leaks about 4.5 pA/um and keeps the 25 mV drop at the replica current. The powerdown bench has a parameter for the baseband common mode, and the project's row powerdown_current_sleeping_filter runs it with the pins at 0 V. At ff_hot the bench now gives 0.0075 uA with the pins at 0 V and 0.0074 uA at VDD/2, counting the IBIAS source as well (`signoff sim signoff/okavi.toml powerdown --corner ff_hot --samples 0`, with `--at bb_level=0` for the first, extracted core).
