# Supply ripple reaches the sideband as LO phase modulation

## Failure

With 20 mV peak at 1 MHz on VDD, the wanted tone at 205 MHz (5 MHz at -26 dBm, 200 MHz LO) carries sidebands at 204 and 206 MHz of -47.4 and -47.3 dBc at tt, while the static gain moves only 0.035 dB from 1.62 to 1.98 V (design review finding R-13). The ripple bench (benches/ripple.sp) reproduces this on the extracted core and splits the sidebands into their AM and PM parts:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain (dB) | -6.104 | -6.961 | -5.052 |
| sideband at LO + 4 MHz (dBc) | -47.4 | -38.5 | -53.6 |
| sideband at LO + 6 MHz (dBc) | -47.3 | -38.4 | -53.5 |
| AM part (dBc) | -80.3 | -76.6 | -80.3 |
| PM part (dBc) | -47.3 | -38.5 | -53.5 |
| gain modulation (% per V) | 0.97 | 1.48 | 0.97 |
| phase modulation (deg per V) | 24.6 | 68.5 | 12.1 |
| LO +/- 1 MHz against the tone (dBc) | -87.5 | -80.8 | -86.8 |

These come from `make ripple` (`signoff sim signoff/okavi.toml ripple --corner tt,ss_cold,ff_hot --samples 0 -j 2`, extracted core). The ripple is on the macro's VDD pin and the RF chokes. The LO, the baseband and the host's IBIAS source stay quiet, because in a radio they come from other blocks with supplies of their own.

## Cause

The sidebands are phase modulation, not AM. The LO driver's delay falls as VDD rises, so the quad commutates earlier and the output tone's phase follows the supply. The gain bench reads only the tone's magnitude, so it cannot see this. The path is a static one, and a DC supply step moves the tone's phase by the same amount.

To find the path we copied the ripple bench and gave each leaf of okavi_analog, the chokes and the bench's sources their own supply, then put the 20 mV ripple on one of them at a time. The runs were plain ngspice runs at tt with the extracted core (the cells.spice of the tt run above). A positive AM means that the gain rises with VDD, and a positive PM means that the phase advances.

| ripple on | worse sideband (dBc) | AM (% per V) | PM (deg per V) |
|---|---|---|---|
| every supply of the macro, as in the bench | -47.3 | +0.96 | +24.61 |
| LO driver (okavi_lodrv) | -47.7 | +9.15 | +22.89 |
| core (the replica switches' gates) | -61.1 | -8.80 | +0.37 |
| amplifier A | -77.5 | +0.91 | +0.27 |
| bias | -76.0 | -0.41 | +0.67 |
| feedback network (R1 header) | -81.6 | -0.73 | +0.19 |
| RF chokes | -80.7 | +0.84 | +0.22 |
| LO, baseband and IBIAS sources alone | -70.7 | +0.02 | +1.65 |

The six macro cases add up to the whole to within 0.01 in both columns, so the paths superpose. The LO driver carries 93% of the PM. In the same run the LOP/LON crossings move by 5.3 ps peak on the rising edge and 6.7 ps on the falling edge, in antiphase with the supply.

The LO's swing into the quad does make AM (+9.15% per V, -60.8 dBc on its own). The replica switches' gates, which sit at VDD, make the same AM with the opposite sign, because the replica switch stands for the conducting quad switch. The two cancel to below 1% per V, which is why the AM part stays near -80 dBc. The bias, amplifier A, the R1 header and the chokes each stay below -76 dBc.

A plain ngspice run of the LO driver alone with the lodrv bench's load, at VDD and at VDD + 20 mV, shows where the delay goes:

| corner | LO edge to rising crossing (ps) | shift for +20 mV (ps) | LO gate stage (ps) |
|---|---|---|---|
| tt | 338 | -5.1 | +0.1 |
| ss_cold | 508 | -14.4 | +0.05 |
| ff_hot | 258 | -2.3 | +0.2 |

Every stage after the LO gate adds a similar share, about 1.5 times the relative supply change at tt and 2.5 times at ss_cold. This is the ordinary delay sensitivity of a CMOS inverter chain and not a fault of one stage. The LO gate's own threshold against the quiet LO pin contributes almost nothing.

## Fix

None. Any CMOS buffer between a quiet LO and the quad on this supply has this phase modulation, and it scales with the buffer's delay. We do not add a regulator for the LO driver. The datasheet gives the supply rejection instead, as a ripple sideband of -47 dBc at tt, -38 dBc at ss_cold and -54 dBc at ff_hot for 20 mV peak at 1 MHz, linear in the ripple amplitude (10 mV gave -53.3 dBc at tt in the review). A shorter LO driver would lower it in proportion to its delay, but the present five stages carry the enable gate, the matched phases and the high overlap that the quad needs.
