* ==============================================================================
* step.sp    Figures of the step bench
* ==============================================================================

.control
run
meas tran vmean avg v(vout) from=10u to=15u
meas tran vlow  min v(vout) from=15u to=25u
let undershoot_mv = 1000*(vmean - vlow)
print undershoot_mv
rusage time
.endc
