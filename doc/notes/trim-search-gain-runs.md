# Gain trim search took two full gain runs at every case

## Failure

The first gain_trim bench took its first code from the conductance at Y alone and measured each code with a copy of the gain bench's analysis (350 ns at a 30 ps step limit, window from 150 ns). At tt, ss_cold, ff_hot and the two crossings it took 152 to 225 s of CPU per case, with a levels run of the whole fixture, the conductance run, two gain runs and a loop run (`signoff sim signoff/okavi.toml gain_trim --samples 0 -j 5`, schematic leaves with the extracted core). Every case needed its second gain run, because the first code's gain came out 0.10 to 0.14 dB below -6.0 dB (tt: GT = 0 read -6.102 dB), so the 16 carrier samples would have added most of an hour to CI.

## Cause

N (2/pi) R_L G leaves out the quad's on-resistance and the load's capacitance, which take about 0.12 dB off at every corner, so the nearest code to the ideal conductance was one step low. The 150 ns settling window was the gain bench's, which also measures the LO crossing and the tails' margin.

## Fix

The first code now aims at the conductance for -6.0 dB plus 0.12 dB of loss, and the gain run is 250 ns at a 50 ps limit with its window from 50 ns. On the tt record the gain read -6.1009 dB with the window from 50 ns and from 150 ns, and -6.1019 dB at 50 ps. Run side by side in the folder of a signoff run, with its .spiceinit, the shorter run took 91 s of user CPU against 153 s. The levels run went too, because Y and X at nominal levels change the conductance by much less than a step. The first code is now usually the final one (both tt samples of `signoff sim signoff/okavi.toml carrier_trim --corner tt --samples 2` took one gain run).

