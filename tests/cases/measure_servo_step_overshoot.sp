measure_servo_step_overshoot: servo node ringing through its final value
* ==============================================================================
* measure_servo_step_overshoot.sp    Settling of a damped ring
* ==============================================================================
* The node starts 0.1 V above its final value and rings with a 1 us period
* and a 0.8 us decay. Its last excursion beyond 5 mV ends at 5.12 us.
* expect settle_us  1.12  0.02
* expect dy_mv     -100   1

Bavg   y_avg    0       V = time < 3u ? 0.6 : 0.5 + 0.1*exp(-(time - 3u)/0.8u)*cos(6.28319*(time - 3u)/1u)

.tran 2n 14u

.include $ROOT/benches/measure/servo_step.sp
.end
