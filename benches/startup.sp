startup: power-up with enable high and 80 ohm load
* ==============================================================================
* startup.sp    Power-up through the soft-start hold
* ==============================================================================
* vin ramps in 1 us with en high. The settling time runs from the end of the
* ramp to the last entry of vout into 1.2 V +- 48 mV.

.param hold=32
Vsup   vsup     0       PWL(0 0 1u {vdd})
.include $ROOT/benches/harness.sp

Rload  vout     0       80

.tran 2n 30u uic
.save v(vout) v(vin) v(release) v(lx)

.control
run
meas tran t_release when v(release)=0.6 rise=1
meas tran t_low  when v(vout)=1.152 cross=last
meas tran t_high when v(vout)=1.248 cross=last from=1u
let t_enter = t_low
if t_high > t_enter
  let t_enter = t_high
end
let settle_us = 1e6*(t_enter - 1u)
print settle_us t_release
rusage time
.endc
.end
