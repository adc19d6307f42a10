* ==============================================================================
* loop.sp    Figures of the loop bench
* ==============================================================================

.control
op
ac dec 40 1k 1g
let loop_gain = -v(vout)/v(kelvin)
let gain_db   = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
meas ac f_180 when phase_deg=-180 fall=1
meas ac gain_180 find gain_db at=f_180
let pm_deg = 180 + phase_unity
let gm_db  = -gain_180
print pm_deg
print gm_db
.endc
