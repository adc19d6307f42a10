regulation: mean output at 0, 3 and 15 mA
* ==============================================================================
* regulation.sp    Mean output error over load
* ==============================================================================

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

* plateaus of 15 us; a 0.2 mA pulse at 2 us tests that no load stays quiet
Iload  vout     0       PWL(0 0  2u 0  2.1u 0.2m  3u 0.2m  3.1u 0  15u 0
+                           16u 3m  30u 3m  31u 15m  45u 15m)

.tran 2n 45u
.save v(vout)

.control
run

* plateau means
meas tran vmean_0  avg v(vout) from=8u  to=15u
meas tran vmean_3  avg v(vout) from=23u to=30u
meas tran vmean_15 avg v(vout) from=38u to=45u

* no-load decay
meas tran vmax_0   max v(vout) from=12u to=15u
meas tran vmin_0   min v(vout) from=12u to=15u

let error = abs(vmean_0 - 1.2)
if abs(vmean_3 - 1.2) > error
  let error = abs(vmean_3 - 1.2)
end
if abs(vmean_15 - 1.2) > error
  let error = abs(vmean_15 - 1.2)
end
let error_mv   = 1000*error
let noload_pp_mv = 1000*(vmax_0 - vmin_0)
print error_mv noload_pp_mv
rusage time
.endc
.end
