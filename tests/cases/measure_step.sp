measure_step: 36 mV dip below a 1.201 V mean
* ==============================================================================
* measure_step.sp    Known undershoot after the load step
* ==============================================================================
* A deeper dip at 3.5 us lies outside both windows, and the ripple before
* 8 us has zero mean.
* expect undershoot_mv  36  0.1

Vout   vout     0       PWL(0 1.2  3u 1.2  3.5u 1.1  4u 1.2  6u 1.201
+                           6.5u 1.201  6.75u 1.205  7u 1.201  7.25u 1.197
+                           7.5u 1.201  8u 1.201  9u 1.165  11u 1.19
+                           13u 1.201  14u 1.201)

.tran 1n 14u
.save v(vout)

.include $ROOT/benches/measure/step.sp
.end
