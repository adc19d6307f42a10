* ==============================================================================
* profile.sp    Figures of the profile bench
* ==============================================================================

.control
run

* plateau means, last 15 us of each
meas tran vmean_0p3 avg v(vout) from=15u  to=30u
meas tran vmean_1   avg v(vout) from=45u  to=60u
meas tran vmean_3   avg v(vout) from=75u  to=90u
meas tran vmean_10  avg v(vout) from=105u to=120u
meas tran vmean_15  avg v(vout) from=135u to=150u
meas tran il_15     avg i(Lout) from=135u to=150u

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
