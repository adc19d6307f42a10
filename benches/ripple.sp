ripple: steady output ripple at 10 mA
* ==============================================================================
* ripple.sp    Output ripple and switching frequency at 10 mA
* ==============================================================================

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

Iload  vout     0       PWL(0 0.3m  1u 0.3m  2u 10m)

.tran 1n 25u
.save v(vout) v(xdut.ctrl)

.control
run

* ripple over the last 10 us
meas tran vmax max v(vout) from=15u to=25u
meas tran vmin min v(vout) from=15u to=25u

* four switching periods
meas tran t_first when v(xdut.ctrl)=0.9 rise=2 from=15u
meas tran t_last  when v(xdut.ctrl)=0.9 rise=6 from=15u

let vpp_mv  = 1000*(vmax - vmin)
let fsw_mhz = 4/(t_last - t_first)/1e6
print vpp_mv fsw_mhz
rusage time
.endc
.end
