* ==============================================================================
* startup.sp    Figures of the startup bench
* ==============================================================================

.control
run
meas tran t_release when v(release)=0.6 rise=1
meas tran t_low  when v(vout)=1.152 cross=last
let t_enter = t_low

* the upper edge of the band counts only where the output overshoots it
meas tran v_peak max v(vout) from=1u
if v_peak > 1.248
  meas tran t_high when v(vout)=1.248 cross=last from=1u
  if t_high > t_enter
    let t_enter = t_high
  end
end

* an output that ends outside the band has no settling time
let v_end = v(vout)[length(v(vout)) - 1]
if abs(v_end - 1.2) < 0.048
  let settle_us = 1e6*(t_enter - 1u)
  print settle_us
end

* switch held off through the hold, running after it
let gate_drop = v(vin) - v(xdut.xpwr.pg)
meas tran hold_gate_drop_v max gate_drop from=0 to=$&t_release
meas tran t_switch when v(lx)=0.9 rise=3 from=$&t_release
let switch_start_us = 1e6*(t_switch - t_release)
print hold_gate_drop_v
print switch_start_us
rusage all
.endc
