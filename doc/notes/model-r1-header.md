# Model gain 1.05 dB low from the R1 header

## Failure

The first model bench at tt fitted R1 = 607 ohm against the 534 ohm that okavi_fb is drawn for, and the model's gain came out at -7.16 dB against -6.10 dB on the transistors (gain_error_db = 1.05, `signoff sim signoff/okavi.toml model --corner tt --samples 0`, extracted core).

## Cause

The fit swept one Y node with the other held and took the slope of its own current. Both R1 go to VDD through the shared power-down header (about 50 ohm at 0.5 mA), so a single-ended sweep sees R1 plus the header in parallel with the other R1. The differential signal never moves the header node, so the model must not carry it.

## Fix

The Y sweep also records the other side's current, and the fit takes the difference of the two slopes, which is the differential conductance 1/R1 + 1/R2. The same run then gave R1 = 533.3 ohm and gain_error_db = 0.002. tests/test_model_fit.py solves the network with its header by hand and checks that leaving the other side out reads R1 too high.
