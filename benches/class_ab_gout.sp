class_ab_gout: output conductance and standing current of the linear stage
* ==============================================================================
* class_ab_gout.sp    Output conductance and standing current against load
* ==============================================================================
* The regulator runs closed-loop without the 500 pF load, so the admittance
* seen at vout is the linear stage's own. Run at the linear currents of the
* idle switch (--at iload=...). The standing current is the sink's, since the
* pass carries the load on top of it.

.param iload=1m
.include $ROOT/benches/linear_fixture.sp
Vdiv   vout     div_top 0

* load and test current
Iload  vout     0       dc {iload} ac 1

.control
op
let standing_ma = 1000*@n.xout.xmn.nsg13_hv_nmos[ids]
print standing_ma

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
