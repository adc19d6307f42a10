ota_coupling: gate coupling of the error amplifier
* ==============================================================================
* ota_coupling.sp    Gate excursion over output excursion, 3 to 7 MHz
* ==============================================================================
* The regulator runs closed-loop with the 500 pF load, and a test current at
* vout moves the output as the inductor does.

.param iload=10m
.include $ROOT/benches/linear_fixture.sp
Vdiv   vout     div_top 0

XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       dc {iload} ac 1

.control
op
ac lin 41 3meg 7meg
let coupling_pass = abs(v(gate_p)/v(vout))
let coupling_sink = abs(v(gate_n)/v(vout))
meas ac k_pass min coupling_pass
meas ac k_sink min coupling_sink
meas ac k_pass_5mhz find coupling_pass at=5meg
meas ac k_sink_5mhz find coupling_sink at=5meg
print k_pass k_sink k_pass_5mhz k_sink_5mhz
.endc
.end
