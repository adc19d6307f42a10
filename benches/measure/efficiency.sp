* ==============================================================================
* efficiency.sp    Figures of the efficiency bench
* ==============================================================================

.control
run

* eight whole switching cycles, 3.5 us after the load edge
meas tran t_first when v(xdut.ctrl)=0.9 rise=1 from=6.5u
meas tran t_last  when v(xdut.ctrl)=0.9 rise=9 from=6.5u
let pin_vec  = -v(vsup)*i(Vsup) - v(vlogic)*i(Vlog)
let pout_vec = v(vout)*15m
meas tran pin  avg pin_vec  from=$&t_first to=$&t_last
meas tran pout avg pout_vec from=$&t_first to=$&t_last
meas tran il   avg i(Lout)  from=$&t_first to=$&t_last

let eta_pct   = 100*pout/pin
let share_pct = 100*il/15m
print eta_pct share_pct
rusage all
.endc
