psrr: supply rejection at 100 kHz, 0.3 mA, switch idle
* ==============================================================================
* psrr.sp    Supply rejection at 100 kHz
* ==============================================================================
* CPU time at tt: 57 s, most of it in the operating point search that fails (signoff sim, one thread)

Vsup   vsup     0       dc {vdd} ac 1
.include $ROOT/benches/idle_fixture.sp

Vfb    fb_div   fb_amp  0
Iload  vout     0       0.3m

.include $ROOT/benches/measure/psrr.sp
.end
