step: undershoot for a 1 to 15 mA load step
* ==============================================================================
* step.sp    Load step from idle at 1 mA to 15 mA
* ==============================================================================
* CPU time at tt: 772 s (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)
* The load starts at 0.3 mA, where the switch is idle, and rises to 1 mA
* first. Starting at 1 mA would put the comparator inside its hysteresis band
* at the operating point.

Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

Vset   load_set 0       PWL(0 0.3m  2u 0.3m  3u 1m  7u 1m  8u 15m)

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 11u 0 0.5n uic
.save v(vout)

.include $ROOT/benches/measure/step.sp
.end
