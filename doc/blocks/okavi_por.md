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

Every figure below is from runs of `signoff sim signoff/okavi.toml BENCH --corner CORNER --samples 0` on the circuit of this description, 2026-12-20. The detector and the sequencer's cells are schematics in all of them; only the power-up runs hold the rest of the macro, with the extracted core of `make layout`.

Por bench (10 us ramp with EN tied high, then EN raised on a steady supply):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| release_v (V) | 1.126 | 1.248 | 1.011 | at most 1.45 at ss_cold (por_release) |
| reset_from_v (V) | 0.614 | 0.803 | 0.449 | |
| en_delay_ns | 1.06 | 1.78 | 0.75 | a few ns |
| powerdown_na | 0.018 | 0.015 | 0.072 | leakage only |
| enabled_ua | 3.54 | 2.89 | 4.23 | |

Dip bench (benches/dip.sp: EN tied high, REF running, the sequence run to READY, then dips to 0 V and 0.4 V with 50 ns and 200 ns edges, each 0.5 us at the bottom, in turn, with 20 mV of 1 MHz ripple throughout). Flops set is the number of the nine flops above 10% of VDD 0.2 ns after the detector's release; "after VDD back" is the release's time from the end of the rising edge.

| dip | tt | ss_cold | ff_hot |
|---|---|---|---|
| flops set, 0 V, 50 ns | 0 | 0 | 0 |
| flops set, 0 V, 200 ns | 0 | 0 | 0 |
| flops set, 0.4 V, 50 ns | 0 | 0 | 0 |
| flops set, 0.4 V, 200 ns | 0 | 0 | 0 |
| release after VDD back, 50 ns edges, 0 V and 0.4 V (ns) | 27.6, 26.4 | 52.7, 54.5 | 17.1, 15.2 |
| release after VDD back, 200 ns edges, 0 V and 0.4 V (ns) | 3.5, -5.1 | 36.7, 32.8 | -18.5, -31.7 |
| READY after the release (us) | 1.107 to 1.149 | 1.116 to 1.150 | 1.121 to 1.137 |
| least EN_SEQ / VDD on the ripple | 0.998 | 0.998 | 0.998 |
| CPU (s, rusage) | 376 | 369 | 333 |

Power-up bench (benches/powerup.sp: the whole macro, VDD ramped over 1 us, `--at en_high=0,1`). Flops set is read 5 ns before the release, and READY after the ramp is from the ramp's end.

| corner | case | VDD at release (V) | flops set at release | legal at release and 20 ns after the ramp | READY after the ramp (us) | READY after EN (us) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | EN low through the ramp | 1.800 | 0 of 9 | yes, yes | 1.252 | 1.140 | 427 |
| tt | EN tied high | 1.395 | 0 of 9 | yes, yes | 0.902 | | 431 |
| ss_cold | EN low through the ramp | 1.620 | 0 of 9 | yes, yes | 1.253 | 1.140 | 355 |
| ss_cold | EN tied high | 1.483 | 0 of 9 | yes, yes | 1.053 | | 334 |
| ff_hot | EN low through the ramp | 1.980 | 0 of 9 | yes, yes | 1.252 | 1.140 | 329 |
| ff_hot | EN tied high | 1.311 | 0 of 9 | yes, yes | 0.802 | | 348 |

With EN tied high the enable now rises once at every corner; the earlier detector's rise at 0.70 V and fall before its release at ff_hot is gone. On the 1 us ramp the release comes 0.26 to 0.36 V higher than before (1.084, 1.224 and 0.953 V), because the timer runs slowest near `up`'s threshold. With EN low, the supply 20 to 100 ns after the ramp is 0.82 to 0.90 uA against 0.36 to 0.41 uA before: H is still charging towards VDD through its resistance, a current that dies away with H's time constant.

## Known limits

At ss_cold, dips to 0.7 to 0.8 V with 50 ns edges are not caught: D needs about 0.85 V between H and VDD there, and `up`'s pull-down is too weak with 0.7 V on its gate at -40 C. In such a dip the flops kept their READY state, so the sequencer stays in a legal state, but READY does not fall while the analog blocks recover (the note "Supply detector reach at ss_cold"). Dips whose bottom stays above about 0.9 V (tt, and ff_hot with 200 ns edges) or 1.1 V (ss_cold) are not reset, and the logic still works there. Deeper dips that are not required to reset mostly do, which is harmless (detector alone, plain ngspice, dips 1.6 us after a 50 ns power-up).

H follows a fast power-up to within a diode drop at once and the rest with its time constant, so for a few microseconds after a fast power-up the detector's reach is smaller than later. A VDD overshoot charges H through the source junction at VDD. If it left H more than the flag's threshold above the settled supply, D would stay up and hold the sequencer in reset until H leaked down; that needs an overshoot of the order of 1 V and was not simulated.
