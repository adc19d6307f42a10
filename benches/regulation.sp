regulation: mean output at 0, 3 and 15 mA
* ==============================================================================
* regulation.sp    Mean output error over load
* ==============================================================================
* CPU time at tt: 590 s (signoff sim, one thread, 8-core machine)

.param hold=0
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp

* plateaus of 10 us; a 0.2 mA pulse at 4 us tests that no load stays quiet
Vset   load_set 0       PWL(0 0  4u 0  4.1u 0.2m  4.9u 0.2m  5u 0  10u 0
+                           11u 3m  20u 3m  21u 15m  30u 15m)

.tran 5n 30u 0 1n uic
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
