* ==============================================================================
* step.sp    Figures of the step bench
* ==============================================================================

.control
run
meas tran vmean avg v(vout) from=5u to=7u
meas tran vlow  min v(vout) from=7u to=11u
let undershoot_mv = 1000*(vmean - vlow)
print undershoot_mv
rusage all
.endc
