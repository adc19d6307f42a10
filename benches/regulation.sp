regulation: mean output at 0, 3 and 15 mA
* ==============================================================================
* regulation.sp    Mean output error over load
* ==============================================================================
* CPU time at tt: 956 s at 1.6 V, 1668 s at 2.0 V (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)

.param hold=0
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp

* Each plateau gives the standing-current servo three time constants (about
* 3 us) before its 3 us window. A 0.2 mA pulse at 3 us tests that no load
* stays quiet.
Vset   load_set 0       PWL(0 0  3u 0  3.1u 0.2m  3.9u 0.2m  4u 0  9u 0
+                           10u 3m  16u 3m  17u 15m  23u 15m)

.tran 5n 23u uic
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
