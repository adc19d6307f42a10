measure_efficiency: 18 mW out of 22.5 mW, 10.5 mA in the inductor
* ==============================================================================
* measure_efficiency.sp    Known supply, load and inductor waveforms
* ==============================================================================
* The input is 2.0 V x 11 mA plus 1.0 V x 0.5 mA (22.5 mW), the output
* 1.2 V x 15 mA (18 mW). Every waveform differs before 5.1 us.
* expect eta_pct    80  0.5
* expect share_pct  70  0.5

* comparator output, 1 us period
.subckt efficiency_stub ref
Vctrl  ctrl     ref     PULSE(0 1.8 0.2u 10n 10n 0.49u 1u)
.ends
XDUT   0        efficiency_stub

* input supply, 22 mA pulses at half duty
Vsup   vsup     0       2.0
Isup   vsup     0       PWL(0 30m  5u 30m  5.1u 0)
Ipul   vsup     0       PULSE(0 22m 0.3u 10n 10n 0.49u 1u)

* logic rail
Vlog   vlogic   0       1.0
Ilog   vlogic   0       0.5m

* output, 1.2 V with a 20 mV triangle
Vbase  vbase    0       PWL(0 1.0  5u 1.0  5.1u 1.2)
* ngspice reads a zero pulse width as TSTOP, so the triangles get a 1 ns top.
Vrip   vout     vbase   PULSE(-10m 10m 0 0.4995u 0.4995u 1n 1u)

* inductor, 10.5 mA with a 4 mA triangle
Lout   lx       0       22u
Ilx    0        lx      PWL(0 5m  5u 5m  5.1u 10.5m)
Ilrip  0        lx      PULSE(-2m 2m 0.1u 0.4995u 0.4995u 1n 1u)

.tran 1n 16u
.save v(vout) v(vsup) v(vlogic) i(Vsup) i(Vlog) i(Lout) v(xdut.ctrl)

.include $ROOT/benches/measure/efficiency.sp
.end
