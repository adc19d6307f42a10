measure_model_sense: conveyor output 3% high at 0.5 mA and 4% low at 2 mA
* ==============================================================================
* measure_model_sense.sp    Known signed sense gain
* ==============================================================================
* A swept source stands for the pass gate. The main stage's current into vout
* is 1.1 mA per volt of Vgp, and the conveyor output follows it with a gain that
* falls from 1.03 at 0.5 mA to 0.96 at 2 mA.
* expect gain_low   1.03  0.002
* expect gain_high  0.96  0.002

Vgp    gp       0       0
Bmain  0        vset    I = 1.1m*v(gp)
Vout   vset     vout0   0
Rload  vout0    0       1
Bz     zload    0       I = 1.1m*v(gp)*(1.03 - 0.07*(1.1m*v(gp) - 0.5m)/1.5m)/200
Vzm    zload    0       0

.include $ROOT/benches/measure/model_sense.sp
.end
