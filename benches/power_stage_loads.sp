Power stage at three loads, in hold and at start-up
* ==============================================================================
* power_stage_loads.sp    Power stage block bench
* ==============================================================================

.include $ROOT/ip/bias.sp
.include $ROOT/ip/power_stage.sp

* Every case starts from a power-up (uic), because the operating point of the
* block does not converge reliably. The first microsecond lets the bias and
* the switch node settle before the first pulse.

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* sel 1 light, 2 medium, 3 heavy then hold, 4 supply ramp in hold
* The light and medium cases run in discontinuous mode with a fixed peak
* current. The heavy case starts with one long pulse that brings the inductor
* to its mean current, then runs at a fixed duty.

.param ipeak_light   = 6m
.param ipeak_medium  = 8m
.param on_light      = {ipeak_light*22u/(vdd-1.2)}
.param on_medium     = {ipeak_medium*22u/(vdd-1.2)}
.param period_light  = {on_light + ipeak_light*22u/1.2 + 220n}
.param period_medium = {on_medium + ipeak_medium*22u/1.2 + 150n}
.param period_heavy  = 143n
.param duty_heavy    = {1.32/vdd}
.param ramp_heavy    = {363n/(vdd-1.335)}
.param start         = 1u
.param hold_start    = {start + ramp_heavy + 1.9u}
.param ramp_time     = 5u

.csparam vddc          = {vdd}
.csparam period_light  = {period_light}
.csparam period_medium = {period_medium}
.csparam hold_start    = {hold_start}
.csparam start         = {start}

Vsel  sel  0 1

Vcl   cl   0 pulse(0 1 {start} 1n 1n {on_light}  {period_light}  3)
Vcm   cm   0 pulse(0 1 {start} 1n 1n {on_medium} {period_medium} 3)
Vchp  chp  0 pulse(0 1 {start} 1n 1n {ramp_heavy} 10u 1)
Vchc  chc  0 pulse(0 1 {start+ramp_heavy+(1-duty_heavy)*period_heavy} 1n 1n
+                 {duty_heavy*period_heavy} {period_heavy})
Veh   eh   0 pwl(0 1 {hold_start} 1 {hold_start+1n} 0)

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

Bsup  sup    0      v = {vdd} * (v(sel) > 3.5 ? min(1, time/{ramp_time}) : 1)
Rsup  sup    sup1   0.1
Lsup  sup1   vin    1n
Vblk  vin    vin_ps 0

Iref  iref   0      5u
Rrefi iref   0      10meg
Xbias vin    0      iref nb bias

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------

Xdut  vin_ps 0 iref nb vout ctrl enable lx power_stage

* comparator and soft-start outputs
Bctl  ctl_s  0      v = v(sup) * (v(sel) < 1.5 ? v(cl) : v(sel) < 2.5 ? v(cm)
+                       : max(v(chp), v(chc)))
Rctl  ctl_s  ctrl   100
Ben   en_s   0      v = v(sup) * (v(sel) > 3.5 ? 0 : v(sel) > 2.5 ? v(eh) : 1)
Ren   en_s   enable 100

* inductor
Lind  lx     lm     22u
Rind  lm     vout   6.91

* output, with the regulator as a 1.2 V source behind 1 ohm
XCout vout   0      cap_cmim w=577u l=577u
Breg  reg    0      v = v(sel) > 3.5 ? min(1.2, 2*v(sup)/3) : 1.2
Rreg  reg    vout   1
Bload vout   0      i = v(sel) < 1.5 ? 1.8m : v(sel) < 2.5 ? 3m : v(sel) < 3.5 ? 15m : 0

.save v(lx) v(vout) v(ctrl) v(vin_ps) v(xdut.pg) v(xdut.ng) i(Lind) i(Vblk)

.control
let vh = vddc - 0.5

* ------------------------------------------------------------------------------
* Light load, 1.8 mA
* ------------------------------------------------------------------------------

* Every switching case caps its step at 0.5 ns. A 0.1 ns step everywhere
* gave the same delays and currents within 0.01 ns and 0.01 mA, at three
* times the CPU time.

* three pulses, then idle
let t_end  = start + 3*period_light
let t_stop = t_end + 600e-9
tran 0.1n $&t_stop 0 0.5n uic
meas tran t_nmos  when v(xdut.ng)=0.5 fall=3 from=$&start > /dev/null
meas tran izcd_light_ma find i(Lind) at=$&t_nmos > /dev/null
let izcd_light_ma = izcd_light_ma * 1e3
meas tran lx_min_light_v min v(lx) from=$&start to=$&t_stop > /dev/null
let t_ring     = t_nmos + 50e-9
let t_ring_end = t_nmos + 250e-9
meas tran lx_top max v(lx) from=$&t_ring to=$&t_ring_end > /dev/null
meas tran lx_bot min v(lx) from=$&t_ring to=$&t_ring_end > /dev/null
let ring_light_mv = (lx_top - lx_bot) * 1e3
let t_idle = t_stop - 200e-9
meas tran iq_idle_ua avg i(Vblk) from=$&t_idle to=$&t_stop > /dev/null
let iq_idle_ua = iq_idle_ua * 1e6
let p_block  = v(vin_ps)*i(Vblk)
let p_switch = v(lx)*i(Lind)
meas tran p_in  avg p_block  from=$&start to=$&t_end > /dev/null
meas tran p_lx  avg p_switch from=$&start to=$&t_end > /dev/null
meas tran il_avg_light_ma avg i(Lind) from=$&start to=$&t_end > /dev/null
let loss_light_mw   = (p_in - p_lx) * 1e3
let il_avg_light_ma = il_avg_light_ma * 1e3
print izcd_light_ma lx_min_light_v ring_light_mv iq_idle_ua loss_light_mw il_avg_light_ma

* ------------------------------------------------------------------------------
* Medium load, 3 mA
* ------------------------------------------------------------------------------

alter Vsel dc=2
let t_end  = start + 3*period_medium
let t_stop = t_end + 300e-9
tran 0.1n $&t_stop 0 0.5n uic
meas tran t_nmos  when v(xdut.ng)=0.5 fall=3 from=$&start > /dev/null
meas tran izcd_ma find i(Lind) at=$&t_nmos > /dev/null
* lead over the zero crossing, from the down-slope just before the opening
let t_slope = t_nmos - 20e-9
meas tran il_slope find i(Lind) at=$&t_slope > /dev/null
let zcd_lead_ns = izcd_ma / (il_slope - izcd_ma) * 20
let izcd_ma     = izcd_ma * 1e3
meas tran lx_min_medium_v min v(lx) from=$&start to=$&t_stop > /dev/null
let t_ring     = t_nmos + 50e-9
let t_ring_end = t_nmos + 250e-9
meas tran lx_top max v(lx) from=$&t_ring to=$&t_ring_end > /dev/null
meas tran lx_bot min v(lx) from=$&t_ring to=$&t_ring_end > /dev/null
let ring_medium_mv = (lx_top - lx_bot) * 1e3
meas tran il_avg_medium_ma avg i(Lind) from=$&start to=$&t_end > /dev/null
let il_avg_medium_ma = il_avg_medium_ma * 1e3
print izcd_ma zcd_lead_ns lx_min_medium_v ring_medium_mv il_avg_medium_ma

* ------------------------------------------------------------------------------
* Heavy load, 15 mA, then hold
* ------------------------------------------------------------------------------

alter Vsel dc=3
let t_stop = hold_start + 600e-9
tran 0.1n $&t_stop 0 0.5n uic
* a late cycle before hold
let t_from = hold_start - 400e-9
meas tran t_poff  when v(xdut.pg)=$&vh rise=1 from=$&t_from > /dev/null
meas tran t_non   when v(xdut.ng)=0.5  rise=1 from=$&t_poff > /dev/null
meas tran t_noff  when v(xdut.ng)=0.5  fall=1 from=$&t_non > /dev/null
meas tran t_pon   when v(xdut.pg)=$&vh fall=1 from=$&t_noff > /dev/null
let dead_pn_ns = (t_non - t_poff) * 1e9
let dead_np_ns = (t_pon - t_noff) * 1e9
let t_from = hold_start - 1.43e-6
let t_to   = hold_start - 0.07e-6
meas tran lx_min_heavy_v min v(lx) from=$&t_from to=$&t_to > /dev/null
meas tran il_avg_heavy_ma avg i(Lind) from=$&t_from to=$&t_to > /dev/null
let p_block  = v(vin_ps)*i(Vblk)
let p_switch = v(lx)*i(Lind)
meas tran p_in avg p_block  from=$&t_from to=$&t_to > /dev/null
meas tran p_lx avg p_switch from=$&t_from to=$&t_to > /dev/null
let loss_heavy_mw   = (p_in - p_lx) * 1e3
let il_avg_heavy_ma = il_avg_heavy_ma * 1e3
print dead_pn_ns dead_np_ns lx_min_heavy_v il_avg_heavy_ma loss_heavy_mw

meas tran t_decay when i(Lind)=0.2m fall=1 from=$&hold_start > /dev/null
let hold_decay_ns = (t_decay - hold_start) * 1e9
meas tran t_hold_open when v(xdut.ng)=0.5 fall=1 from=$&hold_start > /dev/null
meas tran izcd_hold_ma find i(Lind) at=$&t_hold_open > /dev/null
let izcd_hold_ma = izcd_hold_ma * 1e3
let t_from = hold_start + 10e-9
meas tran lx_min_hold_v min v(lx) from=$&hold_start to=$&t_stop > /dev/null
meas tran pg_min_hold_v min v(xdut.pg) from=$&t_from to=$&t_stop > /dev/null
print hold_decay_ns izcd_hold_ma lx_min_hold_v pg_min_hold_v
let delay_from = hold_start - 400e-9
.endc

.include $ROOT/benches/measure/switch_delay.sp

.control

* ------------------------------------------------------------------------------
* Supply ramp with enable low
* ------------------------------------------------------------------------------

alter Vsel dc=4
tran 0.5n 5.5u uic
meas tran il_max max i(Lind) from=0 to=5.5u > /dev/null
meas tran il_min min i(Lind) from=0 to=5.5u > /dev/null
let il_peak_ramp_ma = (abs(il_max) + abs(il_min) + abs(abs(il_max) - abs(il_min))) * 0.5e3
let vsg = v(vin_ps)-v(xdut.pg)
meas tran vsg_max_ramp_v max vsg from=0 to=5.5u > /dev/null
meas tran iq_ramp_ua avg i(Vblk) from=5.3u to=5.5u > /dev/null
let iq_ramp_ua = iq_ramp_ua * 1e6
print il_peak_ramp_ma vsg_max_ramp_v iq_ramp_ua
rusage time
.endc

.end
