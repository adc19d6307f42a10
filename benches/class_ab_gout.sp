class_ab_gout: output conductance of the linear stage
* ==============================================================================
* class_ab_gout.sp    Linear-stage output conductance above the loop band
* ==============================================================================
* The regulator runs closed-loop without the 500 pF load, so the admittance
* seen at vout is the linear stage's own. Run at iload = 0.5, 1 and 2 mA
* (--at iload=...).

.param iload=1m
.include $ROOT/benches/linear_fixture.sp
Vfb    fb_div   fb_amp  0

* load and test current
Iload  vout     0       dc {iload} ac 1

.control
op
ac dec 20 10k 100meg
* the test current leaves vout, so the stage's admittance is -1/v(vout)
let conductance = real(-1/v(vout))
meas ac gout_1mhz  find conductance at=1meg
meas ac gout_5mhz  find conductance at=5meg
let gout_1mhz_ms = 1000*gout_1mhz
let gout_5mhz_ms = 1000*gout_5mhz
print gout_1mhz_ms
print gout_5mhz_ms
.endc
.end
