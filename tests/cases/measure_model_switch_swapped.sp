measure_model_switch_swapped: nmos phase first, as with ctrl inverted
* ==============================================================================
* measure_model_switch_swapped.sp    Switch drops in the wrong phases
* ==============================================================================
* A swapped ctrl puts lx near ground in the first window and near vin in the
* second, which must not read as two small resistances.
* expect r_pmos_ohm  121   0.5
* expect r_nmos_ohm -118.5 0.5

Vin    vin      0       1.8
Vlx    lx       0       PWL(0 0  2.1u -0.015  2.6u -0.015  2.7u 1.7775  3.5u 1.7775)

.tran 1n 3.5u

.include $ROOT/benches/measure/model_switch.sp
.end
