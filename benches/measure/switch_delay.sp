* ==============================================================================
* switch_delay.sp    Delay from ctrl to the lx edge, both ways
* ==============================================================================
* Reads the current transient and the vector delay_from, which the deck sets
* to a time before a switching cycle that has settled.

.control
meas tran vin_level find v(vin_ps) at=$&delay_from
let half = 0.5 * vin_level

meas tran t_ctrl_rise when v(ctrl)=$&half rise=1 from=$&delay_from
meas tran t_lx_rise   when v(lx)=$&half   rise=1 from=$&t_ctrl_rise
meas tran t_ctrl_fall when v(ctrl)=$&half fall=1 from=$&t_lx_rise
meas tran t_lx_fall   when v(lx)=$&half   fall=1 from=$&t_ctrl_fall

let ctrl_lx_on_ns  = (t_lx_rise - t_ctrl_rise) * 1e9
let ctrl_lx_off_ns = (t_lx_fall - t_ctrl_fall) * 1e9
let ctrl_lx_ns     = max(ctrl_lx_on_ns, ctrl_lx_off_ns)
print ctrl_lx_on_ns ctrl_lx_off_ns ctrl_lx_ns
.endc
