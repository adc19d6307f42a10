model_switch: on-resistance of the buck switches at 15 mA
* ==============================================================================
* switch.sp    Switch on-resistance for the loop model
* ==============================================================================
* ctrl turns the pmos switch on at 1.5 us and off at 2.5 us, after which the
* armed nmos switch carries the current until the idle limit opens it, 0.5 to
* 0.8 us later. The source at lx draws 15 mA throughout, so lx stays below
* ground in the nmos phase and the zero-current detector keeps the nmos
* switch closed.

.include $ROOT/ip/bias.sp
.include $ROOT/ip/power_stage.sp

Vsup   vin      0       PWL(0 0  1u {vdd})
Iref   iref     0       5u
Rrefi  iref     0       10meg
Xbias  vin      0       iref nb bias

Vout   vout     0       1.2
Ven    en_s     0       PWL(0 0  1u {vdd})
Ren    en_s     enable  100
Vctl   ctl_s    0       PWL(0 0  1.5u 0  1.501u {vdd}  2.5u {vdd}  2.501u 0)
Rctl   ctl_s    ctrl    100

Xdut   vin 0 iref nb vout ctrl enable lx power_stage
Ilx    lx       0       PWL(0 0  1.2u 0  1.3u 15m)

.tran 0.1n 3u 0 0.3n uic
.save v(vin) v(lx)

.include $ROOT/benches/measure/model_switch.sp
.end
