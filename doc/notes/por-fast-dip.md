# Supply detector missed fast supply dips

## Failure

With EN tied high and the sequence run to READY, a VDD dip to 0 V or 0.4 V with 50 ns or 200 ns edges and 0.5 us at the bottom left the sequencer's flops in their READY state, and READY was high again as soon as VDD returned (design review, R-14). The dip bench (benches/dip.sp: the detector and the sequencer's transistor netlist, REF running, the four dips in turn) on the detector of the commit "README: which run the CI time figures come from" gave 7 flops still set at the release after every dip, 28 in all, at tt and at ss_cold, with READY high 0.2 ns after the release. At ff_hot it gave 21: the dip to 0 V with 200 ns edges was reset, and after the one with 50 ns edges the flops sat between the rails at the release and READY came 1.08 us after it, about a cycle early, so they had not started from reset (`signoff sim signoff/okavi.toml dip --corner CORNER --samples 0` with that commit's cells/okavi_por.sp). Seven is every flop that the READY state sets. After the 0.4 V dips the enable never fell at all.

## Cause

The detector was a level detector: a PMOS charges the node `up` against a long pull-down whose gate is VDD, and the pull-down wins only while VDD is between about 0.6 V and one PMOS threshold (0.86 to 1.2 V at ss_cold). A fast edge spends 15 to 60 ns in that window, far too little for the pull-down to empty `up`, and below the window the pull-down is off, so `up` stayed high through the dip and followed VDD back up. The flops hold their state through such a dip, in simulation as on silicon, so nothing reset them.

## Fix

The detector now keeps a copy of the supply and compares VDD against it (the block description "Supply detector"):

- H follows VDD through about 1 Mohm onto 0.28 pF, a time constant of 0.3 to 0.55 us, so it keeps most of the old supply when VDD falls in a few hundred ns. Every well on H is H itself, so H cannot drain into a falling VDD through a junction.
- The dip flag D is a PMOS from H with its gate at VDD against two long NMOS with their gates at VDD. It rises to H once VDD is about 0.7 to 0.85 V below H, and it opens the switch between H and its charging resistor, so H then holds through the dip.
- D empties the timer node T through an NMOS with H's swing on its gate, which works with VDD at 0 V. EN_SEQ is EN and `up` and T done, so it stays low on the way back until D has fallen and T has charged again, 15 to 55 ns after VDD is back from a dip with 50 ns edges. T is also emptied while EN is high and `up` is low, so on a slow ramp the release comes at least one timer period after `up`'s threshold.

With the new detector every flop was reset at the release after each of the four dips at tt, ss_cold and ff_hot, and READY rose 1.107 to 1.150 us after the release (dip bench at each corner, schematic). The slower edges overlap: with edges of 50 ns to 5 us and dips to 0 V and 0.4 V, the enable stayed below 10% of VDD with VDD above 1 V for at least 42 ns at every corner, D rising in every case but the 0.4 V dip with 5 us edges at ss_cold, which `up` caught (detector alone, plain ngspice with the kit's combined models, 1 ns step limit).

## First attempt

The first version charged H through one PMOS of W = 0.42, L = 20 with its gate at D, onto a 16 um2 gate capacitor. Its time constant was only about 0.12 us, and its own gate, 70 fF on D, took a quarter of H's charge when D rose. In the 0.4 V dip with 200 ns edges at tt, H had fallen to 1.34 V by the bottom, and the flag PMOS, then at W = 0.42, L = 0.5, stayed below its threshold, so D never rose and no reset came. The charging resistor is now two long PMOS with their gates at VSS, and only a small switch (W = 0.42, L = 0.5) carries D, so D's load is a few fF.

## Costs

The detector grew from 12 to 28 devices. The new gate area is about 71 um2, of which 45 um2 are the two NMOS gate capacitors and 24 um2 the long PMOS and NMOS. The release on the 10 us ramp of the por bench moved from 1.051, 1.198 and 0.913 V to 1.126, 1.248 and 1.011 V at tt, ss_cold and ff_hot (limit 1.45 V at ss_cold), because the timer runs slowest near `up`'s threshold, where its PMOS has little overdrive. The power-down current of the detector rose from 0.010, 0.008 and 0.032 nA to 0.018, 0.015 and 0.072 nA, and the EN delay stayed at 1.06, 1.78 and 0.75 ns (por bench, schematic).
