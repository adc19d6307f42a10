ripple: steady output ripple at 10 mA
* ==============================================================================
* ripple.sp    Output ripple and switching frequency at 10 mA
* ==============================================================================
* CPU time at tt: 963 s (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)

Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

Vset   load_set 0       PWL(0 0.3m  2u 0.3m  3u 10m)

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 9u 0 0.5n uic
.save v(vout) v(xdut.ctrl)

.include $ROOT/benches/measure/ripple.sp
.end
