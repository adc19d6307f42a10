level shifter levels, delays and power-up with the sequencer driving in
* ==============================================================================
* level_shifter_levels.sp    Level shifter driven by the soft-start RTL
* ==============================================================================

.include $ROOT/ip/level_shifter.sp

.param hold = 4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vin ramps from 0.1 us to 1.1 us. The second shifter sees the same ramp with
* vlogic and in held at 0.

Vvin      vin        0  PWL(0 0 0.1u 0 1.1u {vdd})
Vlogic    vlogic     0  {vlogic}
Vvin_off  vin_off    0  PWL(0 0 0.1u 0 1.1u {vdd})
Vlog_off  vlogic_off 0  0

* ------------------------------------------------------------------------------
* Sequencer stimulus
* ------------------------------------------------------------------------------

Vclk      clk_src    0  PULSE(0 {vlogic} 0 1n 1n 49n 100n)
Rclk      clk_src    clk  100
Vrst      rst_n      0  PWL(0 0 1.5u 0 1.501u {vlogic})
Ven       en         0  PWL(0 0 2.02u 0 2.021u {vlogic} 3.52u {vlogic} 3.521u 0)

.include $ROOT/benches/sequencer.sp

* ------------------------------------------------------------------------------
* Shifters and loads
* ------------------------------------------------------------------------------

* Each output drives the enable gates of the power stage (request gate pair),
* whose pmos bulk at vin couples the ramp into out.
Xls       vin      vlogic      0  release  out      level_shifter
Xlp       next     out      vin      vin      sg13_hv_pmos w=2u  l=0.4u
Xln       next     out      0        0        sg13_hv_nmos w=8u  l=0.45u
Cwire     out      0        20f

Xls_off   vin_off  vlogic_off  0  0        out_off  level_shifter
Xlp_off   next_off out_off  vin_off  vin_off  sg13_hv_pmos w=2u  l=0.4u
Xln_off   next_off out_off  0        0        sg13_hv_nmos w=8u  l=0.45u
Cwire_off out_off  0        20f

.control
save v(vin) v(vlogic) v(release) v(out) v(out_off) i(Vvin) i(Vlogic)
tran 0.2n 4.5u

let vin_level   = v(vin)[length(v(vin)) - 1]
let half_in     = 0.5 * v(vlogic)[0]
let half_out    = 0.5 * vin_level

* release edges and the windows where in is low
meas tran t_in_rise  when v(release)=$&half_in rise=1
meas tran t_in_fall  when v(release)=$&half_in fall=1
let low_end    = t_in_rise - 1n
let low_start  = t_in_fall + 100n
meas tran out_low_ramp  max v(out) from=0 to=$&low_end
meas tran out_low_after max v(out) from=$&low_start to=4.5u
meas tran out_low_off   max v(out_off) from=0 to=4.5u

* output swing and delays
meas tran out_high_v avg v(out) from=3.2u to=3.5u
meas tran t_out_rise when v(out)=$&half_out rise=1
meas tran t_out_fall when v(out)=$&half_out fall=1

* static current of both supplies, in low and in high
let idd = -i(Vvin) - i(Vlogic)
meas tran idd_low  avg idd from=1.7u to=2.0u
meas tran idd_high avg idd from=3.2u to=3.5u

let out_low_max_v  = max(out_low_ramp, max(out_low_after, out_low_off))
let delay_rise_ns  = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns  = (t_out_fall - t_in_fall) * 1e9
let idd_static_na  = max(idd_low, idd_high) * 1e9
let idd_low_na     = idd_low * 1e9
let idd_high_na    = idd_high * 1e9
print out_low_max_v out_high_v delay_rise_ns delay_fall_ns idd_static_na
print out_low_ramp out_low_after out_low_off idd_low_na idd_high_na
rusage time
.endc

.end
