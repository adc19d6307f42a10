* ==============================================================================
* quiescent.sp    Figures of the quiescent bench
* ==============================================================================

.control
run
meas tran isup avg i(Vsup) from=5u to=10u
let iq_ua = -1e6*isup
print iq_ua
rusage time
.endc
