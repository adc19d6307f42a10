measure_quiescent: 42 uA mean supply current after 5 us
* ==============================================================================
* measure_quiescent.sp    Known supply current
* ==============================================================================
* The current is 20 uA plus 44 uA pulses at half duty, after 300 uA before
* the window.
* expect iq_ua  42  0.2

Vsup   vsup     0       1.8
Ibase  vsup     0       PWL(0 300u  4.9u 300u  5u 20u)
Ipul   vsup     0       PULSE(0 44u 5u 1n 1n 0.499u 1u)

.tran 2n 10u
.save i(Vsup)

.include $ROOT/benches/measure/quiescent.sp
.end
