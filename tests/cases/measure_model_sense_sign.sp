measure_model_sense_sign: conveyor output of the wrong sign
* ==============================================================================
* measure_model_sense_sign.sp    Sense gain with the output reversed
* ==============================================================================
* expect gain_low  -1.0  0.002
* expect gain_high -1.0  0.002

Vgp    gp       0       0
Bmain  0        vset    I = 1.1m*v(gp)
Vout   vset     vout0   0
Rload  vout0    0       1
Bz     0        zload   I = 1.1m*v(gp)/200
Vzm    zload    0       0

.include $ROOT/benches/measure/model_sense.sp
.end
