loop: regulation loop gain, switch idle
* ==============================================================================
* loop.sp    Loop gain broken at the divider tap
* ==============================================================================
* The macro is rebuilt from its blocks here so the loop can be opened between
* the divider tap and the amplifier input. The power stage is held in idle,
* so the inductor branch and the switch node load vout as in idle.

.param iload=0
.include $ROOT/ip/bias.sp
.include $ROOT/ip/ota.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/divider.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/comparator.sp
.include $ROOT/ip/power_stage.sp

* supplies and references
Vsup   vsup     0       {vdd}
Rsup   vsup     vsup_r  0.1
Lsup   vsup_r   vin     1n
Vref   vref_src 0       0.5
Rref   vref_src vref    1k
Iref   iref     0       5u
Rrefi  iref     0       10meg

* regulator, opened at the divider tap
XBIAS  vin 0 iref nb                             bias
XOTA   vin 0 iref nb vref fb_amp vout gate_p gate_n ota
XOUT   vin 0 gate_p gate_n vout vsense           class_ab
XDIV   vout fb_div 0                             divider
Lbreak fb_div   fb_amp  1k
Cinj   fb_amp   inj     1
Vinj   inj      0       dc 0 ac 1

* sense path and idle switch
XCCI   vin 0 iref nb vsense vout sense           conveyor
XCMP   vin 0 nb in_p sense ctrl                  comparator
Ven    enable   0       0
XPWR   vin 0 iref nb vout ctrl enable lx         power_stage
Lout   lx       lmid    22u
Rout   lmid     vout    6.91

* load
XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       {iload}

.include $ROOT/benches/measure/loop.sp
.end
