* ==============================================================================
* ripple.sp    Figures of the ripple bench
* ==============================================================================

.control
run

* ripple over 2.5 us, 3.5 us after the load edge
meas tran vmax max v(vout) from=6.5u to=9u
meas tran vmin min v(vout) from=6.5u to=9u

* eight switching periods
meas tran t_first when v(xdut.ctrl)=0.9 rise=1 from=6.5u
meas tran t_last  when v(xdut.ctrl)=0.9 rise=9 from=6.5u

let vpp_mv  = 1000*(vmax - vmin)
let fsw_mhz = 8/(t_last - t_first)/1e6
print vpp_mv fsw_mhz

* simulator cost, accepted time points per microsecond of the window
let in_window     = (time ge 6.5u) and (time le 9u)
let points_per_us = mean(in_window)*length(time)/2.5
print points_per_us
rusage all
.endc
