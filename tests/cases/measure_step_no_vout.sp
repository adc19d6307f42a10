measure_step_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_step_no_vout.sp    Undershoot without vout
* ==============================================================================
* fails  undershoot_mv

Vout   vo       0       PWL(0 1.2  3u 1.2  3.5u 1.1  4u 1.2  10u 1.201
+                           15u 1.201  16u 1.165  18u 1.19  20u 1.201
+                           25u 1.201)

.tran 1n 25u

.include $ROOT/benches/measure/step.sp
.end
