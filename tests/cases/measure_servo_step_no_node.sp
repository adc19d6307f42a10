measure_servo_step_no_node: filtered servo node named y instead of y_avg
* ==============================================================================
* measure_servo_step_no_node.sp    Servo step without y_avg
* ==============================================================================
* fails  settle_us

Bavg   y        0       V = time < 3u ? 0.6 : 0.6 + 0.2*(1 - exp(-(time - 3u)/1u))

.tran 2n 14u

.include $ROOT/benches/measure/servo_step.sp
.end
