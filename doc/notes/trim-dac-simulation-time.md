# Carrier DAC doubled the analog benches' time

## Failure

With the first okavi_trim (every unit a separate device, each bit with its own YP and YN switches and a NOR for each, 164 transistors) the first clean-clone CI run of the trims ran every bench of okavi_analog about 2.7 times longer than before, and the top bench at tt passed its 15 minute time-out. The gain bench at tt took 133 s of analysis time against 66 s with the DAC left out and 53 s with the old feedback network as well (three copies of the tree run side by side, `signoff sim signoff/okavi.toml gain --corner tt --samples 0`).

## Cause

The time goes into evaluating the transistors. With `rusage all` the two gain runs took exactly the same 41110 transient iterations and 12543 time points, and the matrix load time was 62.8 s against 32.1 s. The DAC had added 164 BSIM4 instances to a netlist of a similar number, most of them units and static logic.

## Fix

The bits' drains now meet at one summing node behind one pair of side switches, so each bit needs one switch and an inverter after its input NAND, and each bit is one device of 2^k one-micron fingers rather than 2^k devices. The cell has 66 transistors. At tt, ss_cold and ff_hot its unit, full code, DNL, INL, Y capacitance and power-down current stay as they were (trim_dac bench), and over 30 samples at tt the worst DNL is -0.35 LSB. The gain bench at tt then took 102 s against 73 s without the DAC and 58 s with the old feedback network (the same three-way run), so the trims still cost about 1.8 times the old run time, about a quarter of it in the feedback network's switches and logic and the rest in the DAC.
