measure_model_switch: 1.5 ohm pmos and 1.0 ohm nmos at 15 mA
* ==============================================================================
* measure_model_switch.sp    Known switch drops
* ==============================================================================
* expect r_pmos_ohm  1.5  0.01
* expect r_nmos_ohm  1.0  0.01

Vin    vin      0       PWL(0 0  1u 1.8  2.6u 1.8  2.7u 1.9)
Vlx    lx       0       PWL(0 0  1.5u 0  1.6u 1.7775  2.5u 1.7775  2.6u -0.015
+                           3.6u -0.015)

.tran 1n 3.5u

.include $ROOT/benches/measure/model_switch.sp
.end
