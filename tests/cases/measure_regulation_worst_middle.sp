measure_regulation_worst_middle: worst plateau in the middle, 5.5 mV low at 3 mA
* ==============================================================================
* measure_regulation_worst_middle.sp    Worst plateau at 3 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 7 us and the no-load figure after it.
* expect error_mv      5.5  0.05
* expect noload_pp_mv  1.0  0.05

Vout   vout     0       PWL(0 1.15  5.5u 1.15  5.9u 1.2025  6u 1.2025  6.25u 1.2065
+                           6.5u 1.2025  6.75u 1.1985  7u 1.2025  7.5u 1.203
+                           8u 1.2025  8.5u 1.202  9u 1.2025  9.5u 1.15  13u 1.15
+                           13.4u 1.1945  14.5u 1.1945  15u 1.15  18.5u 1.15  18.9u 1.2035
+                           20u 1.2035)

.tran 10n 20u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
