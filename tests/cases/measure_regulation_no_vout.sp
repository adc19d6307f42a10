measure_regulation_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_regulation_no_vout.sp    Regulation without vout
* ==============================================================================
* fails  error_mv

Vout   vo       0       PWL(0 1.15  5.5u 1.15  5.9u 1.194  6u 1.194  6.25u 1.198
+                           6.5u 1.194  6.75u 1.19  7u 1.194  7.5u 1.19475
+                           8u 1.194  8.5u 1.19325  9u 1.194  9.5u 1.15  13u 1.15
+                           13.4u 1.203  14.5u 1.203  15u 1.15  18.5u 1.15  18.9u 1.196
+                           20u 1.196)

.tran 10n 20u
.save v(vo)

.include $ROOT/benches/measure/regulation.sp
.end
