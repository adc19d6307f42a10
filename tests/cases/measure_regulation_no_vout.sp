measure_regulation_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_regulation_no_vout.sp    Regulation without vout
* ==============================================================================
* fails  error_mv

Vout   vo       0       PWL(0 1.15  7.5u 1.15  7.9u 1.194  9u 1.194
+                           9.5u 1.198  10u 1.194  10.5u 1.19  11u 1.194
+                           12u 1.194  12.5u 1.19475  13u 1.194  13.5u 1.19325
+                           14u 1.194  15u 1.194  15.5u 1.15  22.5u 1.15
+                           22.9u 1.203  30u 1.203  30.5u 1.15  37.5u 1.15
+                           37.9u 1.196  45u 1.196)

.tran 10n 45u
.save v(vo)

.include $ROOT/benches/measure/regulation.sp
.end
