measure_regulation_worst_last: worst plateau last, 7 mV low at 15 mA
* ==============================================================================
* measure_regulation_worst_last.sp    Worst plateau at 15 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The ripple inside them has zero
* mean, 8 mV peak to peak before 7 us and the no-load figure after it.
* expect error_mv      7    0.05
* expect noload_pp_mv  0.8  0.05

Vout   vout     0       PWL(0 1.15  5.5u 1.15  5.9u 1.1985  6u 1.1985  6.25u 1.2025
+                           6.5u 1.1985  6.75u 1.1945  7u 1.1985  7.5u 1.1989
+                           8u 1.1985  8.5u 1.1981  9u 1.1985  9.5u 1.15  13u 1.15
+                           13.4u 1.204  14.5u 1.204  15u 1.15  18.5u 1.15  18.9u 1.193
+                           20u 1.193)

.tran 10n 20u
.save v(vout)

.include $ROOT/benches/measure/regulation.sp
.end
