regulation: mean output at 0, 3 and 15 mA
* ==============================================================================
* regulation.sp    Mean output error over load
* ==============================================================================

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

* plateaus of 15 us; a 0.2 mA pulse at 2 us tests that no load stays quiet
Iload  vout     0       PWL(0 0  2u 0  2.1u 0.2m  3u 0.2m  3.1u 0  15u 0
+                           16u 3m  30u 3m  31u 15m  45u 15m)

.tran 2n 45u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
