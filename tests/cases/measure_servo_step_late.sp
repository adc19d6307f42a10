measure_servo_step_late: servo node that moves only after the plateau
* ==============================================================================
* measure_servo_step_late.sp    Servo step beyond the end of the run
* ==============================================================================
* fails  settle_us

Bavg   y_avg    0       V = time < 13.5u ? 0.6 : 0.8

.tran 2n 14u

.include $ROOT/benches/measure/servo_step.sp
.end
