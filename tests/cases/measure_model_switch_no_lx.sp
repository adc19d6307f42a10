measure_model_switch_no_lx: switch node named sw instead of lx
* ==============================================================================
* measure_model_switch_no_lx.sp    Switch resistance without lx
* ==============================================================================
* fails  r_pmos_ohm
* fails  r_nmos_ohm

Vin    vin      0       1.8
Vlx    sw       0       PWL(0 0  1.5u 0  1.6u 1.7775  2.5u 1.7775  2.6u -0.015)

.tran 1n 3.5u

.include $ROOT/benches/measure/model_switch.sp
.end
