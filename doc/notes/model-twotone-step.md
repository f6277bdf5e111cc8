# Model two-tone floor from the time step and reltol

## Failure

At ff_hot the model's IM3 came out at -56.6 dBc at -26 dBm per tone and -58.5 dBc at -20 dBm, with every product near -88 dBm at both levels (`signoff sim signoff/okavi.toml model --corner ff_hot --samples 0`, 25 ps step limit). At tt the same floor had shown with a 100 ps limit (-55.3 dBc at -26 dBm). With a 20 ps limit the first `make linearity` at tt still gave -58.9 dBc at -18 dBm after -72.3 dBc at -20 dBm.

## Cause

Products that keep their level while the tones rise are not the model's. With a step limit of 25 ps or more, ngspice's step control shortens some steps near the LO edges and the resampled record carries a floor near -88 dBm. At 20 ps every step is 20 ps long, but the default reltol of 1e-3 lets the Newton solution wander enough to leave products near -83 dBm at the higher levels.

## Fix

The model's decks set reltol=1e-5 and its two-tone records a 20 ps limit. At tt and -18 dBm per tone the IM3 is then -67.67 dBc, against -67.68 dBc at 10 ps, and at -14 dBm -57.08 dBc against -57.03 dBc at 10 ps with reltol=1e-6. A 20 us record costs about 9 s of CPU either way.
