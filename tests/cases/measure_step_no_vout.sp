measure_step_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_step_no_vout.sp    Undershoot without vout
* ==============================================================================
* fails  undershoot_mv

Vout   vo       0       PWL(0 1.2  2u 1.2  2.5u 1.1  3u 1.2  5u 1.201
+                           7u 1.201  8u 1.165  10u 1.19  12u 1.201
+                           13u 1.201)

.tran 1n 13u

.include $ROOT/benches/measure/step.sp
.end
