# Core resistor implant spacing

## Failure

The first drawn core failed the KLayout deck with nine rpm.2 errors (minimum rpm spacing 0.84 um), one in every converter unit. Magic's full rules passed. Seen in `signoff run signoff/okavi_core.toml --only drc,lvs`.

## Cause

The two degeneration resistors of a unit sit 1.0 um apart, and each carried its own rpm 0.2 um beyond its poly, which leaves 0.6 um between the two rpm shapes.

## Fix

One rpm rectangle now covers both resistors of a unit, so there is no rpm gap at all. The same run then passed drc in both decks and lvs (51 devices and 12 ports match).
