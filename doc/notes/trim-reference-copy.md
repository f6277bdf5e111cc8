# Trim DAC reference ran low at ss_cold

## Failure

The first reference of okavi_trim copied NTAIL into a half-width device (W = 1.6, L = 0.8, about 10 uA) and halved that in a PMOS mirror into the DAC's five-unit diode. benches/trim_dac.sp (plain ngspice, schematic, the corner's model lines ahead of the deck) gave a unit of 0.92 uA at tt, 0.81 uA at ss_cold and 1.01 uA at ff_hot, so the full code fell from 58.2 uA at tt to 50.8 uA at ss_cold. That met the 40 uA floor, but the copy and not the tails set most of the spread over the corners, while the unit is meant to follow IBIAS.

## Cause

The narrow copy sits in another width bin than the IBIAS diode. With 1 V on its drain it carries 5% less than half of the diode's current at tt and 11% less at ss_cold, as the narrow VSREF copies in okavi_bias did. On top of that its drain sits lower at ss_cold, where the PMOS diode needs a larger VSG, which costs a few percent more.

## Fix

The copy is now the IBIAS diode's own geometry (W = 3.2, L = 0.8, 20 uA), and the PMOS mirror divides by four (four diode units, one output unit, W = 4, L = 2 each) into the same five-unit diode. The same bench gives 0.98, 0.91 and 1.02 uA per unit and 61.5, 57.3 and 64.0 uA at full code at tt, ss_cold and ff_hot. The remaining 7% between tt and ss_cold is the lower drain voltage of the copy. The reference draws 23 to 25 uA from VDD instead of 12 to 15 uA.
