measure_regulation_worst_last: worst plateau last, 7 mV low at 15 mA
* ==============================================================================
* measure_regulation_worst_last.sp    Worst plateau at 15 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 12 us and the no-load figure after it.
* expect error_mv      7    0.05
* expect noload_pp_mv  0.8  0.05

Vout   vout     0       PWL(0 1.15  7.5u 1.15  7.9u 1.1985  9u 1.1985
+                           9.5u 1.2025  10u 1.1985  10.5u 1.1945  11u 1.1985
+                           12u 1.1985  12.5u 1.1989  13u 1.1985  13.5u 1.1981
+                           14u 1.1985  15u 1.1985  15.5u 1.15  22.5u 1.15
+                           22.9u 1.204  30u 1.204  30.5u 1.15  37.5u 1.15
+                           37.9u 1.193  45u 1.193)

.tran 10n 45u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
