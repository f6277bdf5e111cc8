# Behavioural model (model/okavi.va)

The model is a Verilog-A module, compiled by OpenVAF, with the macro's own analog pins (VDD, VSS, BBP, BBN, LO, RFP, RFN) and every enable held on. It is run in the same fixture as the transistor benches: the transmit filter's 500 ohm per side, okavi_lo (50 ohm, 100 ps edges) and okavi_rfload (100 ohm differential, 1 pF per side, chokes of Q 10). Its parameters are fitted at each corner by the model bench from short runs of the transistor blocks, so the model follows the circuit through its corners and through any change to a block. It carries the records that are too long for the transistors, the two-tone sweeps of `make linearity` in particular.

## Equations

The model follows the signal path of the circuit, and the load is left to the bench.

Input network. Each side has one R2 from its pin to the summing node X, one R2 from X to the replica node Y, and one R1 from VDD to Y, exactly as in okavi_fb. The power-down header is left out because the differential signal never moves it.

Amplifier A. One pole, with the differential gate voltage vg held on an internal node:

    (1 / (2 pi fpole)) dvg/dt + vg = a0 (V(XP) - V(XN))

Converters. The replica and the main converter are each a tail-limited tanh of the gate drive, with a cubic term that gives the degenerated pair its flatter middle:

    i_replica = isat tanh(u + c u^3),            u = gm vg / isat
    i_main    = isat_main tanh(u_m + c u_m^3) + ioffset,   u_m = n gm vg / isat_main

The replica pulls (itail + i_replica)/2 from YP and (itail - i_replica)/2 from YN. The offset current ioffset is the model's LO feedthrough, because the quad commutes it straight to the LO frequency.

LO driver. The LO pin passes through a first-order lag (time constant tlag) to a node l, and each phase is a tanh of l about its own threshold. LOP switches at VDD/2 - voverlap/2 and LON at VDD/2 + voverlap/2, so on every edge the rising phase switches first and the phases overlap high, as in okavi_lodrv:

    LOP = vlow + (vhigh - vlow) (1 + tanh((l - VDD/2 + voverlap/2) / vedge)) / 2
    LON = vlow + (vhigh - vlow) (1 + tanh((VDD/2 + voverlap/2 - l) / vedge)) / 2

Quad. The main current is steered by the phase difference:

    s = tanh((LOP - LON) / vq)
    I(RFP) = (itail_main + s i_main) / 2,   I(RFN) = (itail_main - s i_main) / 2

With high loop gain V(XP) - V(XN) goes to zero, so YP - YN = -(BBP - BBN) and the replica carries the input over R1 in parallel with R2. The main current is n times that, and the fundamental of s, 4/pi, puts 2/pi of it into each sideband:

    G = n (2/pi) R_L (1/R1 + 1/R2),   R_L = 50 ohm

At tt the fitted values give -5.97 dB from this formula, and the model's run gives -6.11 dB with the loop, the LO edges and the bench's load included.

## Parameters and the block runs that fit them

Each block runs alone with its next stage as load, at the run's corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (okavi_core as its extracted netlist, the other blocks as schematics). The fitting code is tools/model_fit.py and the bench is tools/model_bench.py.

| block run | blocks and load | what is measured |
|---|---|---|
| core_cm | okavi_bias, okavi_core, okavi_fb as replica load, okavi_rfload, gates driven about a common mode | the gate common mode that puts S on VSREF, as amplifier A's CMFB does, and the X and Y levels there |
| fb | okavi_fb alone, pins at VDD/2, X and Y held at the core_cm levels | Y and pin currents over 40 mV sweeps |
| core_dc | as core_cm, at the found common mode, LOP high and LON low | replica and main drain currents over a gate sweep of -0.8 to 0.8 V; then the RF currents with the gates 0.3 V apart while one phase is held at VDD and the other swept from 0 to VDD |
| lodrv | okavi_lodrv from okavi_lo, into the core's quad gates (core biased as above) with 10 fF of wire | LOP, LON and the LO pin over 16 ns |
| amp | okavi_amp with its inputs at the X level, into the core's gates, CMFB closed through S | differential AC gain from 10 kHz to 100 MHz |

| parameter | meaning | run and fit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| r1 (ohm) | replica load | fb: differential conductance of the Y sweep (own slope less the other side's) less 1/R2 | 533.3 | 589.8 | 470.3 |
| r2 (kohm) | input and feedback resistor | fb: slope of the pin sweep | 9.99 | 11.01 | 8.83 |
| n | main over replica transconductance | core_dc: ratio of the linear terms of fifth-order fits over 0.2 V | 8.000 | 8.006 | 7.997 |
| gm (mS) | replica unit's differential transconductance at rest | core_dc: linear term | 1.701 | 1.744 | 1.690 |
| c | cubic term of the converter shape | core_dc: cubic term of the replica fit, normalised, plus 1/3 | 0.218 | 0.224 | 0.206 |
| isat (uA) | replica's current at full steering | core_dc: half the difference between the sweep's ends | 519.6 | 517.6 | 512.9 |
| itail (uA), itail_main (mA) | tail currents at rest | core_dc: sums of the drain currents at zero drive | 500.5, 4.003 | 503.3, 4.028 | 495.5, 3.961 |
| a0 (dB), fpole (kHz) | amplifier A into the core's gates | amp: gain at 10 kHz, and the pole that gives the gain at 6 MHz | 47.8, 608 | 48.7, 450 | 45.7, 923 |
| tlag (ps) | LO lag | lodrv: the lag whose output crosses VDD/2 midway between the two phase crossings, delayed as in the record | 478 | 725 | 361 |
| vedge, voverlap | phase edge and overlap | lodrv: the mean 20-80% edge of the phases, and the lag's output at the two phase crossings | see model_params.json | | |
| vq (mV) | quad steering | core_dc: least-squares fit of atanh(s) against LOP - LON | 234 | 209 | 258 |
| ioffset | main offset current | core_dc: main current where the replica's is zero | below 1 pA | | |

The figures are from `make linearity`, which runs `signoff sim signoff/okavi.toml model --corner C --samples 0 --out build/linearity/C` at each corner, with the extracted core. The bench writes every fitted value, and the operating point it found, to model_params.json in its run folder. The converter fit's worst error against the swept replica current was 1.5%, 1.8% and 1.0% of isat at the three corners.

The nominal runs have no mismatch, so ioffset fits to almost nothing and the model shows no LO feedthrough. A run with mismatch samples would fit the sample's own offset.

## Model against transistors

The bench makes its own transistor gain run with okavi_analog in okavi_fixture, as benches/gain.sp does (5 MHz at -26 dBm, 350 ns, 200 ns window from 150 ns), and measures both with tools/spectrum.py.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain, model (dB) | -6.112 | -6.970 | -5.057 |
| gain, transistors (dB) | -6.104 | -6.960 | -5.052 |
| gain_error_db (the specification's limit is 0.3) | 0.008 | 0.010 | 0.005 |
| IM3 at -26 dBm per tone, model (dBc) | -83.4 | -84.7 | -82.2 |
| IM3 at -20 dBm per tone, model (dBc, stretch row at most -40) | -72.2 | -73.6 | -69.3 |
| CPU of the bench (s) | 51.5 | 51.9 | 56.3 |

Runs: `make linearity` (the model bench at each corner, extracted core). The transistors' own IM3 at -26 dBm, for comparison, is -81.0, -81.5 and -79.0 dBc on the extracted core in the README's table (`make signoff`), so the model reads 1.5 to 3 dB low there.

The model's two-tone records run 20 us after 1 us of start-up at 20 ps steps with vntol=1n and reltol=1e-5, and are resampled onto 2^19 points (the note "Model two-tone floor from the time step and reltol" explains the settings). The -26 dBm record stays in the run folder as model_twotone.dat (wrdata with time, v(rfp), v(rfn), v(bbp), v(bbn)).

## Linearity

`make linearity` runs the model bench at tt, ss_cold and ff_hot, then two-tone records on the fitted model from -40 dBm per tone up in 2 dB steps until the weaker tone's gain has fallen 1 dB from its value at -40 dBm. It writes build/linearity/linearity.csv and build/linearity/table.md, and a level or corner that fails is written into both as failed.

| corner | gain at -40 dBm (dB) | IM3 at -26 dBm (dBc) | IM3 at -20 dBm (dBc) | 1 dB point in, per tone (dBm) | 1 dB point out, per tone (dBm) |
|---|---|---|---|---|---|
| tt | -6.11 | -83.4 | -72.2 | -7.3 | -14.4 |
| ss_cold | -6.97 | -84.7 | -73.6 | -6.3 | -14.2 |
| ff_hot | -5.06 | -82.2 | -69.2 | -8.4 | -14.5 |

Run: `make linearity` (model, parameters fitted on the extracted core), every level of every corner ran. From -26 to -20 dBm per tone the IM3 rises 11 dB at tt, close to the 2 dB per dB of a third-order product, and faster above as the replica nears its tail (-50.2 dBc at -12 dBm and -22.0 dBc at -8 dBm). Below -26 dBm the products fall under about -120 dBm, where the solver's tolerance sets a floor, so the IM3 there reads between -80 and -92 dBc and is an upper bound. Tighter reltol did not help, because ngspice then shortens steps unevenly and the resampling adds its own error (-79.5 and -83.5 dBc at -26 dBm with reltol 1e-6 and 1e-7 at tt).

Two tones of equal amplitude reach the same peak current as one tone of twice the amplitude, so the per-tone 1 dB point sits about 6 dB below a single-tone figure. The transistors' single-tone op1db is -8.81 dBm at tt on the extracted core (README, `make signoff`), against about -8.4 dBm that the model's two-tone point implies.

## Planted fault

tests/faults/r1_at_r2_width.patch draws both R1 at the R2 width, which nearly doubles R1. The fault entry r1_at_r2_width_model reruns the project's row model_gain_window (model.gain_db within -7.5 to -4.5 dB) with it. The fb run then fits the larger R1 and the model's gain falls with the transistors'. At tt the fb run fitted R1 = 1069 ohm and the model's gain came out at -11.65 dB against -11.65 dB on the transistors, so the row misses its window while model_gain still holds (`signoff sim signoff/okavi.toml model --corner tt --samples 0` on a copy of the tree with the patch applied, extracted core). The fault was not run through `signoff run`, which reruns the row at all three corners.

## Limits of the model

The model has no supply or temperature dependence of its own beyond what the fit brings, no noise, no power-down and no start-up. The quad's drain capacitance and the main units' drain triode at full steering are not modelled, so the compression comes from the tail limit and the loop alone. Each phase has one edge rate, whereas okavi_lodrv rises fast and falls slowly, and the fit takes the mean of the two.
