ripple: steady output ripple at 10 mA
* ==============================================================================
* ripple.sp    Output ripple and switching frequency at 10 mA
* ==============================================================================
* CPU time at tt: 263 s (signoff sim, one thread, 8-core machine)

.param hold=0
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp

Vset   load_set 0       PWL(0 0.3m  2u 0.3m  3u 10m)

.tran 5n 8.5u uic
.save v(vout) v(xdut.ctrl)

.include $ROOT/benches/measure/ripple.sp
.end
