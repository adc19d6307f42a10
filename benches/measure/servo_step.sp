* ==============================================================================
* servo_step.sp    Figures of the servo step bench
* ==============================================================================
* The settling time runs from the end of the load edge at 4 us to the last
* time the servo node lies outside 5% of its step from its final value, which
* is three time constants of a first-order servo. The step is taken from the
* node's value at the start of the edge, because the node may still be moving
* after the power-up.

.control
run

* servo node at the edge and at the end of the plateau
meas tran y_edge  find v(y_avg) at=3u
meas tran y_end   avg v(y_avg) from=13u to=14u
meas tran y_late  avg v(y_avg) from=12u to=13u
let dy   = y_end - y_edge
let band = 0.05*abs(dy)

* a node still moving at the end gives no settling time
if abs(y_late - y_end) > band
  echo "servo_step: the servo node is still settling at the end of the run"
  quit 1
end

* last time outside the band after the edge
let outside   = (abs(v(y_avg) - y_end) gt band) and (time ge 4u)
let t_settle  = vecmax(time*outside)
let settle_us = 1e6*(t_settle - 4u)
if settle_us < 0
  let settle_us = 0
end
let dy_mv = 1000*dy
print settle_us dy_mv
rusage all
.endc
