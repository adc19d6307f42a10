* ==============================================================================
* profile.sp    Figures of the profile bench
* ==============================================================================

.control
run

* plateau means, last 10 us of each
meas tran vmean_0p3 avg v(vout) from=10u to=20u
meas tran vmean_1   avg v(vout) from=30u to=40u
meas tran vmean_3   avg v(vout) from=50u to=60u
meas tran vmean_10  avg v(vout) from=70u to=80u
meas tran vmean_15  avg v(vout) from=90u to=100u
meas tran il_15     avg i(Lout) from=90u to=100u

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
rusage time
.endc
