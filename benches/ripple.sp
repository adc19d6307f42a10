ripple: steady output ripple at 10 mA
* ==============================================================================
* ripple.sp    Output ripple and switching frequency at 10 mA
* ==============================================================================

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

Iload  vout     0       PWL(0 0.3m  1u 0.3m  2u 10m)

.tran 5n 12u
.save v(vout) v(xdut.ctrl)

.include $ROOT/benches/measure/ripple.sp
.end
