# Plain tanh overstated the converter's distortion

## Failure

With each converter modelled as its tail current times tanh(gm vg / itail), the model gave -75.3 dBc of IM3 at -26 dBm per tone at tt, against -81.0 dBc on the transistors (twotone bench on the extracted core, README table from `make signoff`), and the tanh missed the replica's swept current by 11% of its tail (`signoff sim signoff/okavi.toml model --corner tt --samples 0`).

## Cause

The 200 ohm source degeneration makes the pair more linear near rest than a plain pair. Its normalised cubic term is about -0.11 where a tanh has -1/3, and the loop passes the replica's residual distortion straight on to the eight main units.

## Fix

The model uses isat tanh(u + c u^3) with u = gm vg / isat, where c comes from the cubic term of the swept replica current and isat from the current at the sweep's ends. The fit's worst error fell to 1.5% of isat, and the model's IM3 at -26 dBm moved to -85.1 dBc at tt in the same run, and to -83.4 dBc once the records took reltol 1e-5 (the note on the two-tone floor).
