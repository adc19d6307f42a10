linear_offset: output error of the regulator alone
* ==============================================================================
* linear_offset.sp    DC output error at 1 mA, for the mismatch spread
* ==============================================================================

.param iload=1m
.include $ROOT/benches/linear_fixture.sp
Vdiv   vout     div_top 0

Iload  vout     0       {iload}

.control
op
let offset_mv = 1000*(v(vout) - 1.2)
print offset_mv
.endc
.end
