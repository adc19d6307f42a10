measure_model_linear_no_ground: core supplied without its sense source
* ==============================================================================
* measure_model_linear_no_ground.sp    Linear stage without Vcore
* ==============================================================================
* fails  standing_ma

Vsup   vin      0       1.8
Rsink  vin      0       1.8k

Rs     vout     vs      12.5
Cs     vs       0       6.366n
Iload  vout     0       dc 0 ac 1

.include $ROOT/benches/measure/model_linear.sp
.end
