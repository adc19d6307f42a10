efficiency: power efficiency and inductor share at 15 mA
* ==============================================================================
* efficiency.sp    Efficiency and inductor share at 15 mA
* ==============================================================================
* Input power counts the input supply and the logic rail.

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

Iload  vout     0       PWL(0 0.3m  1u 0.3m  2u 15m)

.tran 5n 12u
.save v(vout) v(vsup) v(vlogic) i(Vsup) i(Vlog) i(Lout) v(xdut.ctrl)

.include $ROOT/benches/measure/efficiency.sp
.end
