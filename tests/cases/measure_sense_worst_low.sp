measure_sense_worst_low: sensed current 7 % high at 0.5 mA and 5 % low at 2 mA
* ==============================================================================
* measure_sense_worst_low.sp    Known ratio errors, worst at 0.5 mA
* ==============================================================================
* expect error_low        7  0.05
* expect error_high       5  0.05
* expect ratio_error_pct  7  0.05

Vgp    gate_p   0       1
Vout   vset     0       1.2
Blin   0        vset    I = 3m - 2m*(v(gate_p) - 0.2)

Vz     zload    0       1
Vzm    sense    zload   0
Bz     sense    0       I = (i(vout)/200)*(1 + 0.07 - 0.08*(i(vout)/1m - 0.5))

.include $ROOT/benches/measure/sense.sp
.end
