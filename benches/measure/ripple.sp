* ==============================================================================
* ripple.sp    Figures of the ripple bench
* ==============================================================================

.control
run

* ripple over 2 us, 3 us after the load step
meas tran vmax max v(vout) from=6u to=8u
meas tran vmin min v(vout) from=6u to=8u

* four switching periods
meas tran t_first when v(xdut.ctrl)=0.9 rise=2 from=6u
meas tran t_last  when v(xdut.ctrl)=0.9 rise=6 from=6u

let vpp_mv  = 1000*(vmax - vmin)
let fsw_mhz = 4/(t_last - t_first)/1e6
print vpp_mv fsw_mhz
rusage time
.endc
