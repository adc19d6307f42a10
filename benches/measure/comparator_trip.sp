* ==============================================================================
* comparator_trip.sp    Figures of the comparator bench
* ==============================================================================
* The deck drives in_n through the 0-V source Vn and supplies the comparator
* from Vcomp. Its schedule: idle before 0.2 us, a 0.3 uA/ns ramp up from
* 0.2 us and down from 0.4 us, then 0.01 uA/ns ramps up from 0.6 us and
* down from 2.1 us for the trip points.

.control
run
let half = vecmax(v(out))/2

* idle supply current
meas tran supply avg i(vcomp) from=0.1u to=0.2u
let iq_ua = -1e6*supply

* delays on the fast ramps
meas tran in_up    when i(vn)=10u    rise=1 from=0.2u
meas tran out_up   when v(out)=$&half rise=1 from=0.2u
meas tran in_down  when i(vn)=2.5u   fall=1 from=0.4u
meas tran out_down when v(out)=$&half fall=1 from=0.4u
let delay_rise_ns = 1e9*(out_up - in_up)
let delay_fall_ns = 1e9*(out_down - in_down)
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end

* trip points on the slow ramps, where the delay adds about 0.05 uA
meas tran slow_up   when v(out)=$&half rise=1 from=0.6u
meas tran slow_down when v(out)=$&half fall=1 from=2.1u
meas tran in_at_up   find i(vn) at=$&slow_up
meas tran in_at_down find i(vn) at=$&slow_down
let trip_rise_ua = 1e6*in_at_up
let trip_fall_ua = 1e6*in_at_down

print iq_ua
print trip_rise_ua trip_fall_ua
print delay_rise_ns delay_fall_ns delay_ns
rusage time
.endc
