efficiency: power efficiency and inductor share at 15 mA
* ==============================================================================
* efficiency.sp    Efficiency and inductor share at 15 mA
* ==============================================================================
* Input power counts the input supply and the logic rail.

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

Iload  vout     0       PWL(0 0.3m  1u 0.3m  2u 15m)

.tran 1n 25u
.save v(vout) v(vsup) v(vlogic) i(Vsup) i(Vlog) i(Lout) v(xdut.ctrl)

.control
run

* whole switching cycles after settling
meas tran t_first when v(xdut.ctrl)=0.9 rise=2 from=15u
meas tran t_last  when v(xdut.ctrl)=0.9 rise=6 from=15u
let pin_vec  = -v(vsup)*i(Vsup) - v(vlogic)*i(Vlog)
let pout_vec = v(vout)*15m
meas tran pin  avg pin_vec  from=t_first to=t_last
meas tran pout avg pout_vec from=t_first to=t_last
meas tran il   avg i(Lout)  from=t_first to=t_last

let eta_pct   = 100*pout/pin
let share_pct = 100*il/15m
print eta_pct share_pct
rusage time
.endc
.end
