# Supply detector

okavi_por sits between the EN pin and the sequencer's enable. EN_SEQ is the active-low asynchronous reset of all eleven flops of the sequencer and gates its REF input, so the detector must hold EN_SEQ low on every return of the supply, whatever its edge rate, and otherwise pass EN within a few ns. It has 28 devices, all nfet_01v8 and pfet_01v8, two of them NMOS gate capacitors.

## Design

EN_SEQ is EN and `up` and "timer done", from a NOR of `ensb` = not (EN and `up`) and `tb` = not T.

- Level detector `up`, for slow ramps. A PMOS (W = 2, L = 1, gate at EN's inverse) charges `up` against two long NMOS in series whose gates are VDD. The NMOS win while VDD is between about 0.6 V and one PMOS threshold, so `up` is low there, and a small PMOS gated by `ensb` adds hysteresis once EN and `up` are high. With EN low the PMOS is off and nothing conducts.
- Held supply H. H follows VDD through two PMOS of W = 0.42, L = 16 with their gates at VSS (1.0 to 1.5 Mohm over the corners) and a small series switch onto a 0.28 pF NMOS gate capacitor, a time constant of 0.3 to 0.55 us. Every well on H is H, so H cannot drain into a falling VDD through a junction.
- Dip flag D. A PMOS (W = 2, L = 0.25) from H with its gate at VDD raises D to H once VDD is about 0.7 V (ff_hot) to 0.85 V (ss_cold) below H, against two long NMOS whose gates are VDD and which fade as VDD falls. D opens the switch in H's charging path, so H holds through the dip, and D has H's swing even with VDD at 0 V.
- Release timer T. A weak PMOS (W = 0.42, L = 10, gate at VSS) charges T onto a 70 fF NMOS gate capacitor. D empties T through an NMOS, and so does a stack gated by EN and `ensb` while EN is high and `up` is low. T crosses its inverter's threshold about 45 ns after it is let go with VDD up at tt, and more slowly near `up`'s threshold, where the PMOS has little overdrive. With EN low neither path conducts and T stays charged, so EN_SEQ follows EN at once.

A fast dip therefore raises D, which empties T, and EN_SEQ stays low on the way back until D has fallen and T has charged again. A slow dip brings `up` low in its window, which empties T as well. On a slow ramp the release comes at least one timer period after `up`'s threshold.

The extra gate area over the level detector alone is about 71 um2: the two gate capacitors 45 um2 (a MIM capacitor of the same value would take about 140 um2, though above the devices), the long PMOS and NMOS 24 um2, the rest about 2 um2.

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | the macro's supply |
| EN | in | the EN pin, may be tied high |
| EN_SEQ | out | the sequencer's enable: low resets all eleven flops and holds its clock; about 35 fF of load |

## Figures

The detector bench (benches/por.sp) runs the detector with EN tied high while VDD rises over 10 us, with the sequencer's transistor netlist as load, and a second copy on a steady supply with EN raised from 50 ohm for the delay and the current. "Held low from" is the supply above which EN_SEQ stays below 10% of VDD up to the release. Figures from `make powerup` on the tree of the commit "Power-up table: no gain figure where READY never rose; sequencer document points to the detector's" (schematic, 2026-12-20):

| corner | enable held low from (V) | released at (V) | EN to the sequencer (ns) | current with EN low (nA) | with EN high (uA) |
|---|---|---|---|---|---|
| tt | 0.617 | 1.126 | 1.09 | 0.018 | 3.54 |
| ss_cold | 0.805 | 1.248 | 1.84 | 0.015 | 2.89 |
| ff_hot | 0.453 | 1.011 | 0.77 | 0.072 | 4.23 |

The release must stay at or under 1.45 V at ss_cold (por_release). It moved from 1.051, 1.198 and 0.913 V with the level detector alone, because the timer runs slowest near `up`'s threshold. The power-down current of the detector rose from 0.010, 0.008 and 0.032 nA.

The dip bench (benches/dip.sp) holds the detector and the sequencer's transistor netlist with EN tied to VDD, REF running and the tail flag tied high. VDD comes up in 50 ns, the sequence runs to READY, and then four dips follow in turn: to 0 V and 0.4 V, each with 50 ns and 200 ns edges and 0.5 us at the bottom, with 20 mV of 1 MHz ripple throughout. "Flops set" counts the eleven flops above 10% of VDD 0.2 ns after the detector's release, and the row por_dip holds their sum at 0 at every corner. "Release after VDD back" is taken from the end of the rising edge, so a negative figure is a release during the edge. Figures from the clean-clone CI run of the commit "Bias bench: a missing tail-flag edge is a note, so a bias that fails to start still gives start_ns; datasheet power-up section with the dips and a late or missing IBIAS" (schematic detector and sequencer cells, 2026-12-20):

| dip | tt | ss_cold | ff_hot |
|---|---|---|---|
| flops set, 0 V with 50 ns edges | 0 | 0 | 0 |
| flops set, 0 V with 200 ns edges | 0 | 0 | 0 |
| flops set, 0.4 V with 50 ns edges | 0 | 0 | 0 |
| flops set, 0.4 V with 200 ns edges | 0 | 0 | 0 |
| release after VDD back, 50 ns edges, 0 V and 0.4 V (ns) | 27.7, 26.5 | 52.8, 54.6 | 17.2, 15.2 |
| release after VDD back, 200 ns edges, 0 V and 0.4 V (ns) | 3.6, -5.1 | 36.8, 32.9 | -18.4, -31.6 |
| READY after the release (us) | 1.107 to 1.149 | 1.116 to 1.150 | 1.121 to 1.137 |
| least EN_SEQ / VDD on the ripple | 0.998 | 0.998 | 0.998 |
| analysis time (s) | 505 | 531 | 478 |

The level detector alone gave 28, 28 and 21 flops set on the same bench with the nine-flop sequencer (the note "Supply detector missed fast supply dips").

The macro's power-up runs (1 us ramps, EN low through the ramp and EN tied high) are in the block description "Wake-up sequencer". EN_SEQ rises once at every corner, at 1.395, 1.483 and 1.311 V on the 1 us ramp with EN tied high, 0.26 to 0.36 V higher than with the level detector alone, and every flop is reset at the release. The level detector alone let EN_SEQ rise at 0.70 V and fall again before its release at ff_hot.

## Known limits

The flops keep their state at the bottom of a dip, and at ss_cold they act on their reset only once VDD is back above about 1.1 V. So READY shows its old state for a moment on the way back: with the dip deck of the CI run at ss_cold rerun in plain ngspice with the detector's nodes saved, the sequencer's ready output sat above VDD/2 for 12 and 15 ns after the dips with 50 ns edges and for 36 and 46 ns after those with 200 ns edges, while VDD rose from 0.8 to about 1.1 V. EN_SEQ was low throughout, and every flop was clear well before the release. A host that samples READY while its own supply is coming back can see that pulse. In the same rerun, D passed 0.8 V 46 ns after the start of the 0.4 V dip with 50 ns edges, H fell from 1.60 to 1.52 V over the 0.5 us at the bottom, T was empty through the dip, and EN_SEQ rose 55 ns after VDD was back.

At ss_cold, dips to 0.7 to 0.8 V with 50 ns edges are not caught: D needs about 0.85 V between H and VDD there, and `up`'s pull-down is too weak with 0.7 V on its gate at -40 C. In such a dip the flops kept their READY state, so the sequencer stays in a legal state, but READY does not fall while the analog blocks recover (the note "Supply detector reach at ss_cold"). Dips whose bottom stays above about 0.9 V (tt, and ff_hot with 200 ns edges) or 1.1 V (ss_cold) are not reset, and the logic still works there. Deeper dips that are not required to reset mostly do, which is harmless (detector alone, plain ngspice, dips 1.6 us after a 50 ns power-up).

H follows a fast power-up to within a diode drop at once and the rest with its time constant, so for a few microseconds after a fast power-up the detector's reach is smaller than later. A VDD overshoot charges H through the source junction at VDD. If it left H more than the flag's threshold above the settled supply, D would stay up and hold the sequencer in reset until H leaked down; that needs an overshoot of the order of 1 V and was not simulated.
