* ==============================================================================
* profile.sp    Figures of the profile bench
* ==============================================================================

.control
run

* plateau means, last 4 us of each idle plateau and last 1 us of each switching one
meas tran vmean_0p3 avg v(vout) from=4u  to=8u
meas tran vmean_1   avg v(vout) from=12u to=16u
meas tran vmean_3   avg v(vout) from=20.5u to=21.5u
meas tran vmean_10  avg v(vout) from=26u   to=27u
meas tran vmean_15  avg v(vout) from=31.5u to=32.5u
meas tran il_15     avg i(Lout) from=31.5u to=32.5u

* worst plateau
let error = abs(vmean_0p3 - 1.2)
if abs(vmean_1 - 1.2) > error
  let error = abs(vmean_1 - 1.2)
end
if abs(vmean_3 - 1.2) > error
  let error = abs(vmean_3 - 1.2)
end
if abs(vmean_10 - 1.2) > error
  let error = abs(vmean_10 - 1.2)
end
if abs(vmean_15 - 1.2) > error
  let error = abs(vmean_15 - 1.2)
end
let error_mv = 1000*error
let share_15_pct = 100*il_15/15m
print error_mv share_15_pct
rusage all
.endc
