measure_step: 36 mV dip below a 1.201 V mean
* ==============================================================================
* measure_step.sp    Known undershoot after the load step
* ==============================================================================
* A deeper dip at 3.5 us lies outside both windows, and the ripple before
* 15 us has zero mean.
* expect undershoot_mv  36  0.1

Vout   vout     0       PWL(0 1.2  3u 1.2  3.5u 1.1  4u 1.2  10u 1.201
+                           11u 1.201  11.5u 1.205  12u 1.201  12.5u 1.197
+                           13u 1.201  15u 1.201  16u 1.165  18u 1.19
+                           20u 1.201  25u 1.201)

.tran 1n 25u
.save v(vout)

.include $ROOT/benches/measure/step.sp
.end
