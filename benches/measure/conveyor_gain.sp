* ==============================================================================
* conveyor_gain.sp    Figures of the conveyor bench
* ==============================================================================
* The deck feeds x through the 0-V source Vx, takes z through Vn and supplies
* the conveyor from Vconv. Its schedule: 2.5 uA until 0.3 us, a 0.3 uA/ns
* ramp to 15 uA, down again from 0.5 us to -10 uA, 10 uA from 0.9 us, and y
* falling 100 mV in 10 ns at 1.1 us.

.control
run
let iz = i(vn)
let dxy = 1000*(v(x) - v(y))

* supply current at 2.5 uA
meas tran supply avg i(vconv) from=0.2u to=0.3u
let iq_ua = -1e6*supply

* current gain on three plateaus, the worst one kept
meas tran ix_a avg i(vx) from=0.2u to=0.3u
meas tran iz_a avg iz    from=0.2u to=0.3u
meas tran ix_b avg i(vx) from=1.0u to=1.1u
meas tran iz_b avg iz    from=1.0u to=1.1u
meas tran ix_c avg i(vx) from=0.4u to=0.5u
meas tran iz_c avg iz    from=0.4u to=0.5u
let gain_2u5 = iz_a/ix_a
let gain_10u = iz_b/ix_b
let gain_15u = iz_c/ix_c
let gain = gain_2u5
if abs(gain_10u - 1) > abs(gain - 1)
  let gain = gain_10u
end
if abs(gain_15u - 1) > abs(gain - 1)
  let gain = gain_15u
end

* x to y offset on the same plateaus
meas tran offset_a avg dxy from=0.2u to=0.3u
meas tran offset_b avg dxy from=1.0u to=1.1u
meas tran offset_c avg dxy from=0.4u to=0.5u
let offset_mv = offset_a
if abs(offset_b) > abs(offset_mv)
  let offset_mv = offset_b
end
if abs(offset_c) > abs(offset_mv)
  let offset_mv = offset_c
end

* tracking delay on the ramps, at the comparator's two trip points
meas tran x_up   when i(vx)=10u  rise=1 from=0.3u
meas tran z_up   when iz=10u     rise=1 from=0.3u
meas tran x_down when i(vx)=2.5u fall=1 from=0.5u
meas tran z_down when iz=2.5u    fall=1 from=0.5u
let track_rise_ns = 1e9*(z_up - x_up)
let track_fall_ns = 1e9*(z_down - x_down)
let track_ns = track_rise_ns
if track_fall_ns > track_ns
  let track_ns = track_fall_ns
end

* reversed replica current
meas tran reverse_offset_mv avg dxy from=0.7u to=0.8u
meas tran reverse_z avg iz from=0.7u to=0.8u
let reverse_z_ua = 1e6*reverse_z

* lag of x behind y falling at 10 V/us
meas tran slewing find dxy at=1.108u
let slew_lag_mv = slewing - offset_b

print iq_ua
print gain_2u5 gain_10u gain_15u gain offset_mv
print reverse_offset_mv reverse_z_ua slew_lag_mv
print track_rise_ns track_fall_ns track_ns
rusage time
.endc
