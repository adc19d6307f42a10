measure_regulation_worst_middle: worst plateau in the middle, 5.5 mV low at 3 mA
* ==============================================================================
* measure_regulation_worst_middle.sp    Worst plateau at 3 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 12 us and the no-load figure after it.
* expect error_mv      5.5  0.05
* expect noload_pp_mv  1.0  0.05

Vout   vout     0       PWL(0 1.15  7.5u 1.15  7.9u 1.2025  9u 1.2025
+                           9.5u 1.2065  10u 1.2025  10.5u 1.1985  11u 1.2025
+                           12u 1.2025  12.5u 1.203  13u 1.2025  13.5u 1.202
+                           14u 1.2025  15u 1.2025  15.5u 1.15  22.5u 1.15
+                           22.9u 1.1945  30u 1.1945  30.5u 1.15  37.5u 1.15
+                           37.9u 1.2035  45u 1.2035)

.tran 10n 45u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
