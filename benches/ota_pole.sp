ota_pole: pass-gate pole of the error amplifier
* ==============================================================================
* ota_pole.sp    Pass-gate pole with the loop opened at the divider's top
* ==============================================================================
* The pass gate is the amplifier's output and carries the pass's gate
* capacitance and the Miller capacitor. The pole is taken where the gain from
* fb to the pass gate has fallen 3 dB from its 1 kHz value.

.param iload=0
.include $ROOT/benches/linear_fixture.sp

XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       {iload}

* loop break
Lbreak vout     div_top 1k
Cinj   div_top  inj     1
Vinj   inj      0       dc 0 ac 1

.control
op
ac dec 40 10 100meg
let gate_gain = vdb(gate_p) - vdb(fb)
meas ac gain_low find gate_gain at=10
let gain_corner = gain_low - 3
meas ac pole_hz when gate_gain=gain_corner fall=1
let pole_khz = pole_hz/1000
print pole_khz
.endc
.end
