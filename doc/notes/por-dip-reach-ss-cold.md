# Supply detector reach at ss_cold

## Failure

With the held supply and the dip flag in place, the detector alone (plain ngspice with the kit's combined models, 1 ns step limit, dips 1.6 us after a 50 ns power-up, 0.5 us at the bottom) missed dips to 0.6 to 0.8 V with 50 ns edges, and to 0.6 V with 200 ns edges, at ss_cold: the enable never went below 10% of VDD while VDD was above 1 V. The flag PMOS was then W = 1, L = 0.5. At tt every dip up to 0.9 V and at ff_hot every dip up to 0.8 V was caught, with 50 ns and 200 ns edges. The required dips, to 0 V and 0.4 V, were caught at every corner.

With the dip deck run at ss_cold and its first dip moved to 0.75 V (plain ngspice of the deck that `signoff sim signoff/okavi.toml dip --corner ss_cold --samples 0` writes, on the final circuit), the enable stayed high through the dip and the flops kept the READY state: 7 flops set at the return, READY still high.

## Cause

D rises when the PMOS from H, whose gate is VDD, outruns the long pull-down, whose gate is also VDD. At ss_cold the PMOS needs about 0.85 V between H and VDD. H is about 1.57 V 1.6 us after a fast power-up (it closes the last diode drop with its time constant, 0.55 us at ss_cold), and while D is low it drains towards VDD through its charging path, to about 1.38 V over the 0.5 us at the bottom of a 0.7 V dip. So by the end of the bottom D needs VDD below about 0.55 V. The level detector `up` catches dips whose bottom lies in its window (about 0.85 to 1.2 V at ss_cold) or whose edges are slow, but with 0.7 V on its pull-down's gates at -40 C it cannot empty `up` in 0.5 us.

## Fix

A flag PMOS of L = 0.25 (W = 2) carries 17 times the current of L = 0.5 near its threshold at ss_cold and still leaks only picoamperes at ff_hot, and the pull-down became two L = 8 NMOS in series. Dips to 0.6 V are now caught at ss_cold with 50 ns and 200 ns edges. L = 0.18 still missed the 0.7 V dip with 50 ns edges and leaks about 1.4 nA per um at ff_hot, so it was not taken.

Dips to 0.7 to 0.8 V with 50 ns edges at ss_cold remain uncaught. The flops keep a legal state in them, so the sequencer is not stuck, but READY stays high while the analog blocks recover from the dip. This is open.
