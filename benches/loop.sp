loop: regulation loop gain, switch idle
* ==============================================================================
* loop.sp    Loop gain broken at the divider tap
* ==============================================================================
* CPU time at tt: 175 s for the three loads, most of it in the operating point search that fails (signoff sim, one thread)

.param iload=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/idle_fixture.sp

* loop break
Lbreak fb_div   fb_amp  1k
Cinj   fb_amp   inj     1
Vinj   inj      0       dc 0 ac 1

Iload  vout     0       {iload}

.include $ROOT/benches/measure/loop.sp
.end
