# IBIAS drew its full current in power-down

## Failure

In power-down at ff_hot 19.9 uA still flowed into IBIAS, with the pin at 0.756 V, while the powerdown row read only the VDD pin (design review finding R-10). The bench's source was an ideal 20 uA with 10 Mohm in parallel, which would have pulled a switched-off pin to 200 V.

## Cause

The IBIAS diode had no switch, because its gate line also holds VSREF at VSS in power-down.

## Fix

The diode now hangs from the pin through a transmission gate driven by the internal enable, and XIBH holds the gate line `ib` at VSS in power-down. The pin then floats up to the source's compliance and draws only leakage. A separate NMOS (XVP) now holds VSREF at VSS, since the IBIAS copy that did it before is off. Without it, VSREF floated and the bias bench's off_rail_mv rose from 0.06 to 142 mV at ss_cold.

The benches model the host's source as a PMOS mirror on its own supply at VDD with 1 pF at the pin, so the pin cannot rise above VDD, and the powerdown bench adds the pin's current to the supply's.

The first transmission gate had a PMOS of W = 12, L = 0.5, and at ss_cold the pin sat at 1.31 V with the diode at 0.83 V. The NMOS of the gate is off there, because its source sits at the diode level with body effect, and the PMOS's threshold is near 1 V at -40 C, so the PMOS alone carries the current. It is now W = 40, L = 0.25, and the pin sits at 1.17 V at ss_cold with 22 uA, 0.84 V at tt and 0.78 V at ff_hot (bias bench, schematic). The source therefore needs about 0.45 V of headroom at 1.62 V.
