regulation: mean output at 0, 3 and 15 mA
* ==============================================================================
* regulation.sp    Mean output error over load
* ==============================================================================

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

* plateaus of 10 us; a 0.2 mA pulse at 1 us tests that no load stays quiet
Iload  vout     0       PWL(0 0  1u 0  1.1u 0.2m  1.9u 0.2m  2u 0  10u 0
+                           11u 3m  20u 3m  21u 15m  30u 15m)

.tran 5n 30u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
