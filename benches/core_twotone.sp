* Okavi two-tone IM3 on the drawn core, with the undrawn blocks as their schematics
.include $ROOT/cells/okavi_bias.sp
.include $ROOT/cells/okavi_amp.sp
.include $ROOT/cells/okavi_fb.sp
.include $ROOT/cells/okavi_lodrv.sp
.include $ROOT/cells/okavi_trim.sp
.include $ROOT/benches/twotone.sp
