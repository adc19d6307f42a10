measure_model_sense_no_output: main stage never reaches 2 mA
* ==============================================================================
* measure_model_sense_no_output.sp    Sense gain out of range
* ==============================================================================
* fails  gain_high

Vgp    gp       0       0
Bmain  0        vset    I = 0.5m*v(gp)
Vout   vset     vout0   0
Rload  vout0    0       1
Bz     zload    0       I = 0.5m*v(gp)/200
Vzm    zload    0       0

.include $ROOT/benches/measure/model_sense.sp
.end
