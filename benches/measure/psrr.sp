* ==============================================================================
* psrr.sp    Figures of the psrr bench
* ==============================================================================

.control
op
ac dec 10 10k 1meg
meas ac gain_db find vdb(vout) at=100k
let psrr_db = -gain_db
print psrr_db
.endc
