measure_step: 36 mV dip below a 1.201 V mean
* ==============================================================================
* measure_step.sp    Known undershoot after the load step
* ==============================================================================
* A deeper dip at 2.5 us lies outside both windows, and the ripple before
* 7 us has zero mean.
* expect undershoot_mv  36  0.1

Vout   vout     0       PWL(0 1.2  2u 1.2  2.5u 1.1  3u 1.2  5u 1.201
+                           5.5u 1.201  5.75u 1.205  6u 1.201  6.25u 1.197
+                           6.5u 1.201  7u 1.201  8u 1.165  10u 1.19
+                           12u 1.201  13u 1.201)

.tran 1n 13u
.save v(vout)

.include $ROOT/benches/measure/step.sp
.end
