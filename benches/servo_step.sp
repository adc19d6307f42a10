servo_step: settling of the standing-current servo after a load step
* ==============================================================================
* servo_step.sp    Servo time constant after a load step
* ==============================================================================
* The load steps from 0.3 mA, where the switch is idle, to iload with a 1 us
* edge, as the ripple and efficiency benches do. The servo node y is read
* through a 200 ns average, which strips the switching-frequency content.

.param iload=10m
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

Vset   load_set 0       PWL(0 0.3m  3u 0.3m  4u {iload})

* probe filter on the servo node
Ey     y_copy   0       xdut.xota.y 0 1
Ry     y_copy   y_avg   200k
Cy     y_avg    0       1p

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 14u 0 0.5n uic
.save v(y_avg) v(vout)

.include $ROOT/benches/measure/servo_step.sp
.end
