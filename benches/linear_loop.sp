linear_loop: loop gain of the regulator alone
* ==============================================================================
* linear_loop.sp    Regulator loop gain broken at the divider tap
* ==============================================================================
* The linear regulator alone with the 500 pF load, so the margins hold for
* the amplifier and the output stage without the idle inductor branch.

.param iload=0
.include $ROOT/benches/linear_fixture.sp

XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       {iload}

* loop break
Lbreak fb_div   fb_amp  1k
Cinj   fb_amp   inj     1
Vinj   inj      0       dc 0 ac 1
Vloopi loop_in  fb_amp  0
Vloopo loop_out fb_div  0

.include $ROOT/benches/measure/loop.sp
.end
