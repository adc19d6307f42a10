* ==============================================================================
* sense.sp    Figures of the sense bench
* ==============================================================================

.control
dc Vgp 0.2 2.0 2m

* net current of the main stage into vout, and the conveyor output; both
* flow into their sources' positive ends
let linear = i(vout)
let sensed = -200*i(vzm)
meas dc at_low  when linear=0.5m cross=1
meas dc at_high when linear=2m   cross=1
meas dc sensed_low  find sensed at=$&at_low
meas dc sensed_high find sensed at=$&at_high

let error_low  = 100*abs(sensed_low - 0.5m)/0.5m
let error_high = 100*abs(sensed_high - 2m)/2m
let ratio_error_pct = error_low
if error_high > error_low
  let ratio_error_pct = error_high
end
print error_low error_high ratio_error_pct
.endc
