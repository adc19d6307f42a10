measure_quiescent_no_supply: supply source named Vin instead of Vsup
* ==============================================================================
* measure_quiescent_no_supply.sp    Supply current without Vsup
* ==============================================================================
* fails  iq_ua

Vin    vsup     0       1.8
Ibase  vsup     0       PWL(0 300u  4.9u 300u  5u 20u)
Ipul   vsup     0       PULSE(0 44u 5u 1n 1n 0.499u 1u)

.tran 2n 10u

.include $ROOT/benches/measure/quiescent.sp
.end
