regulation: mean output at 0, 3 and 15 mA
* ==============================================================================
* regulation.sp    Mean output error over load
* ==============================================================================
* CPU time at tt: 956 s at 1.6 V, 1668 s at 2.0 V (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)

Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

* The no-load plateau and its 0.2 mA pulse at 3 us keep their times. Each
* switching plateau gives the servo 3.5 us to settle (3.43 us at most in
* make servo) before its 1 us window.
Vset   load_set 0       PWL(0 0  3u 0  3.1u 0.2m  3.9u 0.2m  4u 0  9u 0
+                           10u 3m  14.5u 3m  15.5u 15m  20u 15m)

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 20u 0 0.5n uic
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
