* ==============================================================================
* model_sense.sp    Figures of the sense gain bench
* ==============================================================================

.control
dc Vgp 0.2 2.0 2m

* net current of the main stage into vout, and the conveyor output
let linear = i(vout)
let sensed = -200*i(vzm)
meas dc at_low  when linear=0.5m cross=1
meas dc at_high when linear=2m   cross=1
meas dc sensed_low  find sensed at=$&at_low
meas dc sensed_high find sensed at=$&at_high

let gain_low  = sensed_low/0.5m
let gain_high = sensed_high/2m
print gain_low gain_high
.endc
