* ==============================================================================
* regulation.sp    Figures of the regulation bench
* ==============================================================================

.control
run

* plateau means
meas tran vmean_0  avg v(vout) from=6u  to=9u
meas tran vmean_3  avg v(vout) from=13.5u to=14.5u
meas tran vmean_15 avg v(vout) from=19u   to=20u

* no-load decay
meas tran vmax_0   max v(vout) from=7u  to=9u
meas tran vmin_0   min v(vout) from=7u  to=9u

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
rusage all
.endc
