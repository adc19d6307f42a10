measure_servo_step_falling: servo node falling with a 0.4 us time constant
* ==============================================================================
* measure_servo_step_falling.sp    Known servo time constant, falling step
* ==============================================================================
* The node enters 5% of its step 1.2 us after the start of the edge.
* expect settle_us  0.2   0.03
* expect dy_mv     -300   1

Bavg   y_avg    0       V = time < 3u ? 0.9 : 0.6 + 0.3*exp(-(time - 3u)/0.4u)

.tran 2n 14u

.include $ROOT/benches/measure/servo_step.sp
.end
