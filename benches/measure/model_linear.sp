* ==============================================================================
* model_linear.sp    Figures of the linear stage bench
* ==============================================================================

.control
op
let standing_ma = 1000*(i(Vcore) - @iload[dc])
print standing_ma

ac dec 20 10k 100meg
* the test current leaves vout, so the stage's admittance is -1/v(vout)
let conductance = real(-1/v(vout))
meas ac gout_1mhz  find conductance at=1meg
meas ac gout_5mhz  find conductance at=5meg
let gout_1mhz_ms = 1000*gout_1mhz
let gout_5mhz_ms = 1000*gout_5mhz
print gout_1mhz_ms gout_5mhz_ms
.endc
