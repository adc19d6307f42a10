measure_psrr_no_vout: output node named vo instead of vout
* ==============================================================================
* measure_psrr_no_vout.sp    Supply rejection without vout
* ==============================================================================
* fails  psrr_db

Vsup   vsup     0       dc 1.8 ac 1
Rflt   vsup     vo      1k
Cflt   vo       0       15.91549n

.include $ROOT/benches/measure/psrr.sp
.end
