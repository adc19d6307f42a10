measure_sense: sensed current 3 % high at 0.5 mA and 6 % high at 2 mA
* ==============================================================================
* measure_sense.sp    Known ratio errors, worst at 2 mA
* ==============================================================================
* expect error_low        3  0.05
* expect error_high       6  0.05
* expect ratio_error_pct  6  0.05

* linear current falls from 3 mA at 0.2 V by 2 mA per volt of pass gate
Vgp    gate_p   0       1
Vout   vset     0       1.2
Blin   0        vset    I = 3m - 2m*(v(gate_p) - 0.2)

* conveyor output sinks the linear current over 200 with a growing error
Vz     zload    0       1
Vzm    sense    zload   0
Bz     sense    0       I = (i(vout)/200)*(1 + 0.03 + 0.02*(i(vout)/1m - 0.5))

.include $ROOT/benches/measure/sense.sp
.end
