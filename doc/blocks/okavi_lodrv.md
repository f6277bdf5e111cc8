# LO driver (okavi_lodrv)

The LO driver turns the 200 MHz LO pin into two gate drives for the switching quad. LOP follows LO and LON is its complement. Each phase drives two quad switches (nfet_01v8, W=60 L=0.15) and about 30 fF of wire. The two phases overlap high, so both quad switches are never partly off together and the main converter's drains stay out of triode at every crossing.

## Structure

Each phase has its own chain of five stages, and the chains share nothing but the LO and LO_EN pins.

| stage | P phase (LOP) | N phase (LON) |
|---|---|---|
| LO gate | clocked inverter, held low | clocked inverter, held high |
| buffer | inverter 3/1.5 | inverter 3/1.5 |
| delay match | always-on TG, NMOS 3, PMOS 6 | inverter 1.4/0.56 |
| predrivers | PMOS gate 3/3, NMOS gate 0.5/1.5 | same |
| output | PMOS 16 (l=0.15), NMOS 5 | same |

Widths are in um, PMOS first. The LO transistors sit in the middle of each gate's stacks (PMOS 3, NMOS 1, both stacked with an LO_EN device), so the toggling LO never reaches a supply node. A small hold device forces each gate node while LO_EN is low: gate_p is pulled low and gate_n high, and after their three and four inversions both outputs end up at VDD. Each gate node also carries an always-off dummy of the other hold device, so both see the same drain load.

The TG in the P phase stands in for the extra inverter of the N phase. It sits two stages before the output, so a rising output edge passes the TG's PMOS in one chain and an inverter's PMOS in the other, and the two phases track over corners. The note on LO driver skew at ss_cold explains why it is not placed right after the gate.

The overlap comes from the last stage. The output PMOS gate is driven by a strong predriver, so the output rises fast. The output NMOS gate is driven through a 0.5 um PMOS, so it rises late and slowly and the output falls about 150 ps after its complement rises (tt). LOP and LON then cross near VDD - 0.16 V at tt. The predrivers also give break-before-make in the output stage, since each output device is turned off by the strong side of its predriver.

Every PMOS that is off in power-down is drawn at l=0.18 to keep its leakage down, as the note on power-down leakage at ff_hot describes. The output PMOS is on in power-down and stays at l=0.15.

There is no cross-coupled pair between the phases. Alignment comes from matched delay alone, so nothing fights the held-high state.

## Testbench

benches/lodrv.sp drives LO from a 50 ohm pulse source (0 to VDD, 100 ps edges, 5 ns period) and LO_EN through 300 ohm with a 1 ns edge at 100 ns. Each output is loaded with two real W=60 quad switches, whose drains sit at VDD - 0.25 V and sources at 0.65 V, plus 30 fF. Every measurement is checked before any figure is printed, and a failed check prints an error and no figures.

| figure | definition |
|---|---|
| lo_cross_v | lowest LOP/LON crossing over four LO periods, from 151 ns |
| lo_cross_margin_v | lo_cross_v - (VDD - 0.35 V), must be positive |
| lo_rise_ps, lo_fall_ps | 20-80% of LOP |
| lo_skew_ps | worst difference between the LOP and LON delays of like edges, each taken from the LO edge that started it (at VDD/2) |
| lo_duty_pct | LOP high time at VDD/2 over one period |
| lo_hold_v | lower of LOP and LON from 41 to 99 ns (LO_EN low) |
| lo_wake_min_v | lowest level of the higher phase from 99 to 120 ns (enable edge and first cycles) |
| idd_ma | VDD current from 156 to 176 ns (four LO periods, enabled) |
| idd_off_ua | VDD current from 41 to 91 ns (ten LO periods, LO_EN low, LO running) |

The skew compares like edges on purpose. LOP's rising edge and LON's falling edge are offset by the designed overlap, so comparing them would measure the overlap rather than the mismatch between the chains. Note that the duty cycle at VDD/2 sits above 50% by the same overlap (about 3% at tt), in both phases alike.

## Results

Schematic, bench lodrv, from the CI run of the commit "Mismatch table on the current circuit, the cost of the lower degeneration, pending figures" (the bench holds no core). The quad grew from W = 48 to 60 for the bias tolerance (the note "Converter pairs in triode with IBIAS 10% high"), which slowed the rising edge by about 10 ps and lowered the crossing by 30 to 33 mV. The driver itself is unchanged.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| lo_cross_v (V) | 1.612 | 1.485 | 1.707 | |
| lo_cross_margin_v (V) | 0.162 | 0.215 | 0.077 | > 0 |
| lo_rise_ps | 71.5 | 99.4 | 64.4 | 100 or less at tt |
| lo_fall_ps | 102.0 | 128.6 | 98.5 | 100 or less at tt |
| lo_skew_ps | 1.5 | 18.1 | 3.4 | a few ps |
| lo_duty_pct | 53.1 | 54.6 | 52.4 | |
| lo_hold_v (V) | 1.800 | 1.620 | 1.980 | within a few mV of VDD |
| lo_wake_min_v (V) | 1.633 | 1.494 | 1.718 | no dip below the crossing |
| idd_ma | 0.165 | 0.140 | 0.191 | 0.6 or less at tt |
| idd_off_ua | -0.0005 | -0.0008 | 0.0088 | under 0.6 at ff_hot |

The fall at tt is now 2 ps over its 100 ps aim. Scaling the output stage and its predrivers by half again restored the old edges and crossing in a trial, but moved the like-edge skew to 19 ps at tt, so it was not kept.

The power-down current at tt and ss_cold is below the transient's resolution, and its sign there is numerical. In power-down the LO still couples into the two gate nodes through the LO transistors, and gate_n ripples by about 0.32 V and gate_p by about 0.13 V at ff_hot, but the buffer nodes behind them move by under 6 mV and no later node toggles.

## Open items

- The like-edge skew is 18 ps at ss_cold. The LO gate's rising and falling edges enter the two chains in opposite order, so the gate's PMOS-to-NMOS balance, which shifts with corner, shows up as skew. A faster gate stage would shrink it.
- The duty cycle at VDD/2 includes the overlap. If the quad needs it closer to 50%, a faster output fall with the same delay would keep the crossing and cut the overlap.
- Internal wire loads are not yet estimated in the schematic. The outputs carry the 30 fF of wire from the bench.
- Only one LO_EN phase (LO low, just before an LO rising edge) is in the bench. A scratch run with LO_EN rising while LO was high showed no dip either.
