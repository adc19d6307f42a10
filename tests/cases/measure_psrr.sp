measure_psrr: RC low-pass with its corner at 10 kHz
* ==============================================================================
* measure_psrr.sp    Known supply-to-output attenuation
* ==============================================================================
* At 100 kHz the gain is 1/sqrt(1 + 10^2), which is -20.04 dB.
* expect psrr_db  20.04  0.05

Vsup   vsup     0       dc 1.8 ac 1
Rflt   vsup     vout    1k
Cflt   vout     0       15.91549n

.include $ROOT/benches/measure/psrr.sp
.end
