# VSREF followed the resistor corner

## Failure

With S held on VSREF (after the CMFB fix), the gain bench at the ss_cold_rlow crossing still left the converter tails only 9 mV above VDSAT (schematic, the plain ngspice deck of the gain bench's fixture that the note "S sat tens of mV below VSREF" describes). VSREF was 0.158 V there against a tail VDSAT of 0.146 V, and at tt_rlow the margin was 30 mV.

## Cause

VSREF was IBIAS/4 into a 54 kohm res_high_po, so it moved with the sheet resistance. The tail VDSAT moves with the transistor process and the temperature and not with the resistor, so every crossing of a low resistor with a slow or cold transistor ate into the margin.

## Fix

VSREF is now the difference of two VGS. A long NMOS diode (W = 3.2, L = 5.8) at a copy of IBIAS drives a follower (W = 3.2, L = 0.8) whose source is VSREF and which runs at the tails' current per square, so VSREF is VDSAT-like and independent of the resistor. The diode's length sets the margin. At L = 5.5 the bias bench gave 47 mV at ss_cold, so it went to 5.8. A first cut at W = 0.8 with IBIAS/4 copies gave copies 10 to 30% low from the narrow-width shift, which moved VSREF by up to 45 mV, so both copies are now the full W = 3.2 of the IBIAS diode. The block draws about 50 uA more at tt, because each of the three VSREF branches now carries a full copy of IBIAS instead of a quarter.

The gain bench (`signoff sim signoff/okavi.toml gain` and `signoff sim crossings/okavi_crossings.toml gain`, each with `--samples 0`, schematic) now gives tail_margin_mv of 49 mV at ss_cold and at the worst crossing (ss_cold_rlow), against -29 and -98 mV before, and 80 and 105 mV at tt and ff_hot. The bias bench gives VSREF of 0.266, 0.201 and 0.321 V at tt, ss_cold and ff_hot.
