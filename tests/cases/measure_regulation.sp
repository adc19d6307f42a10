measure_regulation: worst plateau first, 6 mV low at no load
* ==============================================================================
* measure_regulation.sp    Worst plateau at no load
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 8 us and the no-load figure after it.
* expect error_mv      6    0.05
* expect noload_pp_mv  1.5  0.05

Vout   vout     0       PWL(0 1.15  4.5u 1.15  4.9u 1.194  5.5u 1.194
+                           6u 1.198  6.5u 1.194  7u 1.19  7.5u 1.194
+                           8u 1.194  8.5u 1.19475  9u 1.194  9.5u 1.19325
+                           10u 1.194  10.5u 1.15  14.5u 1.15  14.9u 1.203
+                           20u 1.203  20.5u 1.15  24.5u 1.15  24.9u 1.196
+                           30u 1.196)

.tran 10n 30u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
