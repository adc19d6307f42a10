linear_loop: loop gain of the regulator alone
* ==============================================================================
* linear_loop.sp    Regulator loop gain broken at the divider's top
* ==============================================================================
* The linear regulator alone with the 500 pF load, so the margins hold for
* the amplifier and the output stage without the idle inductor branch.

.param iload=0
.include $ROOT/benches/linear_fixture.sp

XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       {iload}

* loop break
* The break sits where the whole circuit's loop bench injects, between the
* output and the divider, so the feed-forward capacitor is inside the loop.
Lbreak vout     div_top 1k
Cinj   div_top  inj     1
Vinj   inj      0       dc 0 ac 1
Vloopi loop_in  div_top 0
Vloopo loop_out vout    0

.include $ROOT/benches/measure/loop.sp
.end
