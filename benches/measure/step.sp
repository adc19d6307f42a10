* ==============================================================================
* step.sp    Figures of the step bench
* ==============================================================================

.control
run
meas tran vmean avg v(vout) from=6u to=8u
meas tran vlow  min v(vout) from=8u to=14u
let undershoot_mv = 1000*(vmean - vlow)
print undershoot_mv
rusage time
.endc
