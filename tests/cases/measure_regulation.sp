measure_regulation: worst plateau first, 6 mV low at no load
* ==============================================================================
* measure_regulation.sp    Worst plateau at no load
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 7 us and the no-load figure after it.
* expect error_mv      6    0.05
* expect noload_pp_mv  1.5  0.05

Vout   vout     0       PWL(0 1.15  5.5u 1.15  5.9u 1.194  6u 1.194  6.25u 1.198
+                           6.5u 1.194  6.75u 1.19  7u 1.194  7.5u 1.19475
+                           8u 1.194  8.5u 1.19325  9u 1.194  9.5u 1.15  13u 1.15
+                           13.4u 1.203  14.5u 1.203  15u 1.15  18.5u 1.15  18.9u 1.196
+                           20u 1.196)

.tran 10n 20u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
