measure_regulation_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_regulation_no_vout.sp    Regulation without vout
* ==============================================================================
* fails  error_mv

Vout   vo       0       PWL(0 1.15  4.5u 1.15  4.9u 1.194  5.5u 1.194
+                           6u 1.198  6.5u 1.194  7u 1.19  7.5u 1.194
+                           8u 1.194  8.5u 1.19475  9u 1.194  9.5u 1.19325
+                           10u 1.194  10.5u 1.15  14.5u 1.15  14.9u 1.203
+                           20u 1.203  20.5u 1.15  24.5u 1.15  24.9u 1.196
+                           30u 1.196)

.tran 10n 30u
.save v(vo)

.include $ROOT/benches/measure/regulation.sp
.end
