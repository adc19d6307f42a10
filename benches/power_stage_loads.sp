Power stage at three loads, in hold and at start-up
* ==============================================================================
* power_stage_loads.sp    Power stage block bench
* ==============================================================================

.include $ROOT/ip/bias.sp
.include $ROOT/ip/power_stage.sp

* The models leave near-floating nodes inside gate stacks, and the operating
* point fails without a small shunt on every node.
.option rshunt=1e11

.csparam vddc={vdd}

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* sel 1 light, 2 medium, 3 heavy then hold, 4 supply ramp in hold

.param ipeak_light  = 6m
.param ipeak_medium = 8m
.param period_light  = 550n
.param period_medium = 587n
.param period_heavy  = 143n
.param duty_heavy    = {1.32/vdd}
.param ramp_heavy    = {363n/(vdd-1.335)}
.param start         = 100n
.param hold_start    = 3u
.param ramp_time     = 5u

Vsel  sel  0 1

Vcl   cl   0 pulse(0 1 {start} 1n 1n {ipeak_light*22u/(vdd-1.2)}  {period_light}  3)
Vcm   cm   0 pulse(0 1 {start} 1n 1n {ipeak_medium*22u/(vdd-1.2)} {period_medium} 3)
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
Breg  reg    0      v = min(1.2, 2*v(sup)/3)
Rreg  reg    vout   1
Bload vout   0      i = v(sel) < 1.5 ? 1.8m : v(sel) < 2.5 ? 3m : v(sel) < 3.5 ? 15m : 0

.save v(lx) v(vout) v(ctrl) v(vin_ps) v(xdut.pg) v(xdut.ng) i(Lind) i(Vblk)

.control
let vh = vddc - 0.5

* ------------------------------------------------------------------------------
* Light load, 1.8 mA
* ------------------------------------------------------------------------------

tran 0.1n 2.4u
* third pulse and the idle after it
meas tran t_nmos  when v(xdut.ng)=0.5 fall=3 > /dev/null
meas tran izcd_light_ma find i(Lind) at=$&t_nmos > /dev/null
let izcd_light_ma = izcd_light_ma * 1e3
meas tran lx_min_light_v min v(lx) from=650n to=2.4u > /dev/null
let t_ring = t_nmos + 50e-9
meas tran lx_top   max v(lx) from=$&t_ring to=2.2u > /dev/null
meas tran lx_bot   min v(lx) from=$&t_ring to=2.2u > /dev/null
let ring_light_mv = (lx_top - lx_bot) * 1e3
meas tran iq_idle_ua avg i(Vblk) from=2.2u to=2.4u > /dev/null
let iq_idle_ua = iq_idle_ua * 1e6
let p_block = v(vin_ps)*i(Vblk)
meas tran p_in  avg p_block from=650n to=1.75u > /dev/null
let p_switch = v(lx)*i(Lind)
meas tran p_lx  avg p_switch from=650n to=1.75u > /dev/null
meas tran il_avg_light_ma avg i(Lind)   from=650n to=1.75u > /dev/null
let loss_light_mw   = (p_in - p_lx) * 1e3
let il_avg_light_ma = il_avg_light_ma * 1e3
print izcd_light_ma lx_min_light_v ring_light_mv iq_idle_ua loss_light_mw il_avg_light_ma

* ------------------------------------------------------------------------------
* Medium load, 3 mA
* ------------------------------------------------------------------------------

alter Vsel dc=2
tran 0.1n 1.9u
meas tran t_nmos  when v(xdut.ng)=0.5 fall=3 > /dev/null
meas tran izcd_ma find i(Lind) at=$&t_nmos > /dev/null
let t_search = t_nmos - 30e-9
meas tran t_zero  when i(Lind)=0 fall=1 from=$&t_search > /dev/null
let izcd_ma     = izcd_ma * 1e3
let zcd_lead_ns = (t_zero - t_nmos) * 1e9
meas tran lx_min_medium_v min v(lx) from=690n to=1.9u > /dev/null
let t_ring = t_nmos + 50e-9
meas tran lx_top   max v(lx) from=$&t_ring to=1.86u > /dev/null
meas tran lx_bot   min v(lx) from=$&t_ring to=1.86u > /dev/null
let ring_medium_mv = (lx_top - lx_bot) * 1e3
meas tran il_avg_medium_ma avg i(Lind) from=100n to=1.86u > /dev/null
let il_avg_medium_ma = il_avg_medium_ma * 1e3
print izcd_ma zcd_lead_ns lx_min_medium_v ring_medium_mv il_avg_medium_ma

* ------------------------------------------------------------------------------
* Heavy load, 15 mA, then hold
* ------------------------------------------------------------------------------

alter Vsel dc=3
tran 0.1n 3.6u
* edges of a late cycle
meas tran t_poff  when v(xdut.pg)=$&vh rise=1 from=2.5u > /dev/null
meas tran t_non   when v(xdut.ng)=0.5  rise=1 from=$&t_poff > /dev/null
meas tran t_noff  when v(xdut.ng)=0.5  fall=1 from=$&t_non > /dev/null
meas tran t_pon   when v(xdut.pg)=$&vh fall=1 from=$&t_noff > /dev/null
let dead_pn_ns = (t_non - t_poff) * 1e9
let dead_np_ns = (t_pon - t_noff) * 1e9
meas tran lx_min_heavy_v min v(lx) from=1.5u to=2.99u > /dev/null
meas tran il_avg_heavy_ma avg i(Lind) from=1.5u to=2.93u > /dev/null
let p_block = v(vin_ps)*i(Vblk)
meas tran p_in  avg p_block from=1.5u to=2.93u > /dev/null
let p_switch = v(lx)*i(Lind)
meas tran p_lx  avg p_switch from=1.5u to=2.93u > /dev/null
let loss_heavy_mw   = (p_in - p_lx) * 1e3
let il_avg_heavy_ma = il_avg_heavy_ma * 1e3
print dead_pn_ns dead_np_ns lx_min_heavy_v il_avg_heavy_ma loss_heavy_mw

meas tran t_decay when i(Lind)=0.2m fall=1 from=3u > /dev/null
let hold_decay_ns = (t_decay - 3e-6) * 1e9
meas tran lx_min_hold_v min v(lx) from=3u to=3.6u > /dev/null
meas tran pg_min_hold_v min v(xdut.pg) from=3.01u to=3.6u > /dev/null
print hold_decay_ns lx_min_hold_v pg_min_hold_v

* ------------------------------------------------------------------------------
* Supply ramp with enable low
* ------------------------------------------------------------------------------

alter Vsel dc=4
tran 0.5n 5.5u
meas tran il_max  max i(Lind) from=0 to=5.5u > /dev/null
meas tran il_min  min i(Lind) from=0 to=5.5u > /dev/null
let il_peak_ramp_ma = (abs(il_max) + abs(il_min) + abs(abs(il_max) - abs(il_min))) * 0.5e3
let vsg = v(vin_ps)-v(xdut.pg)
meas tran vsg_max_ramp_v max vsg from=0 to=5.5u > /dev/null
meas tran iq_ramp_ua avg i(Vblk) from=5.3u to=5.5u > /dev/null
let iq_ramp_ua = iq_ramp_ua * 1e6
print il_peak_ramp_ma vsg_max_ramp_v iq_ramp_ua
.endc

.end
