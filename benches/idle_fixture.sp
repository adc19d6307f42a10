* ==============================================================================
* idle_fixture.sp    Regulator with the switch held idle, for AC
* ==============================================================================
* The macro is rebuilt from its blocks so the loop can be opened between the
* divider tap (fb_div) and the amplifier input (fb_amp); the deck joins or
* breaks them. The power stage is held idle with enable and ctrl at ground,
* so the inductor branch and the switch node load vout as in idle. The
* comparator still loads the sense path, and its output sees its wire load.
* Driving ctrl from the comparator stopped the operating point from
* converging, and the switch does not act in a small-signal analysis.

.include $ROOT/ip/bias.sp
.include $ROOT/ip/ota.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/divider.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/comparator.sp
.include $ROOT/ip/power_stage.sp

* supply and references
Rsup   vsup     vsup_r  0.1
Lsup   vsup_r   vin     1n
XCIN   vin      cin     cap_cmim w=365u l=365u
XRIN   cin      0       0       rppd w=60u l=0.5u
Vref   vref_src 0       0.5
Rref   vref_src vref    1k
Iref   iref     0       5u
Rrefi  iref     0       10meg

* regulator
XBIAS  vin 0 iref nb                             bias
XOTA   vin 0 iref nb vref fb_amp vout gate_p gate_n ota
XOUT   vin 0 gate_p gate_n vout vsense           class_ab
XDIV   vout fb_div 0                             divider

* sense path
XCCI   vin 0 iref nb vsense vout sense           conveyor
XCMP   vin 0 nb in_p sense ctrl                  comparator
XWCT   ctrl     0       cparasitic c=30f

* idle switch
XPWR   vin 0 iref nb vout 0 0 lx                 power_stage
Lout   lx       lmid    22u
Rout   lmid     vout    6.91

* domain load
XCL    vout     0       cap_cmim w=577u l=577u
