measure_sense_no_output: conveyor output source missing
* ==============================================================================
* measure_sense_no_output.sp    Sense figures without the output source
* ==============================================================================
* fails  ratio_error_pct

Vgp    gate_p   0       1
Vout   vset     0       1.2
Blin   0        vset    I = 3m - 2m*(v(gate_p) - 0.2)
Rz     sense    0       100k

.include $ROOT/benches/measure/sense.sp
.end
