measure_step_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_step_no_vout.sp    Undershoot without vout
* ==============================================================================
* fails  undershoot_mv

Vout   vo       0       PWL(0 1.2  3u 1.2  3.5u 1.1  4u 1.2  6u 1.201
+                           8u 1.201  9u 1.165  11u 1.19  13u 1.201
+                           14u 1.201)

.tran 1n 14u

.include $ROOT/benches/measure/step.sp
.end
