measure_servo_step: servo node rising with a 1 us time constant
* ==============================================================================
* measure_servo_step.sp    Known servo time constant, rising step
* ==============================================================================
* The node enters 5% of its step 3 us after the start of the edge, 2 us after
* its end.
* expect settle_us  2.0   0.03
* expect dy_mv      200   1

Bavg   y_avg    0       V = time < 3u ? 0.6 : 0.6 + 0.2*(1 - exp(-(time - 3u)/1u))

.tran 2n 14u

.include $ROOT/benches/measure/servo_step.sp
.end
