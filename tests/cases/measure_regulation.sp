measure_regulation: worst plateau first, 6 mV low at no load
* ==============================================================================
* measure_regulation.sp    Worst plateau at no load
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 12 us and the no-load figure after it.
* expect error_mv      6    0.05
* expect noload_pp_mv  1.5  0.05

Vout   vout     0       PWL(0 1.15  7.5u 1.15  7.9u 1.194  9u 1.194
+                           9.5u 1.198  10u 1.194  10.5u 1.19  11u 1.194
+                           12u 1.194  12.5u 1.19475  13u 1.194  13.5u 1.19325
+                           14u 1.194  15u 1.194  15.5u 1.15  22.5u 1.15
+                           22.9u 1.203  30u 1.203  30.5u 1.15  37.5u 1.15
+                           37.9u 1.196  45u 1.196)

.tran 10n 45u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
