Deck whose includes the model bench resolves
.include $ROOT/spice/sa.sp
.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/colcore.sp
.include $ROOT/benches/trim_code.inc
VDD vdd 0 {vdd}
.end
