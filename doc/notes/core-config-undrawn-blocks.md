# Drawn core's row not judged on its extraction

## Failure

The okavi_core configuration (kind analog) listed all five blocks with only okavi_core drawn. `signoff run signoff/okavi_core.toml` then left im3_extracted open with "okavi_bias, okavi_amp, okavi_fb, okavi_lodrv has no layout yet", although every twotone run simulated the extracted core.

## Cause

signoff judges a row after extraction only when every listed cell of its bench has a layout. The four undrawn blocks belong to the okavi configuration (kind models), which signs off what stays schematic.

## Fix

The configuration lists okavi_core alone, and its deck benches/core_twotone.sp includes the four blocks' schematics before the two-tone deck. With the change, `signoff run signoff/okavi_core.toml` judged im3_extracted on the extracted core (-81.5 to -79.0 dBc, the same figures as before) and ended SIGNOFF PASS. signoff notes the included blocks' 123 devices as kit devices in no layout.
