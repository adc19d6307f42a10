# bioradio-hybrid-supply

bioradio-hybrid-supply is a linear-assisted 1.2 V supply macro for the radio of a wearable biosensor patch, on IHP SG13G2. It delivers 0 to 15 mA from a 1.6 to 2.0 V input across -20 to 85 C. A class-AB linear regulator sets the output. A 1:200 replica of its output stage, a first-generation current conveyor (CCI) and a hysteretic current comparator run a PMOS buck switch, so the external 22 uH inductor carries most of the load while the linear stage carries between 0.5 and 2 mA.

```
 vin ─┬──────────────┬───────────────────────────────────┬────────────┐
      │              │                                   │            │
  ┌───┴───┐  gate_p ┌┴─────────────┐ vout                │      ┌─────┴──────┐  lx   22 uH
  │  ota  ├─────────┤ class_ab     ├──────┬─────────┬────│──────┤ power_stage├──────L──┐
  │ fold. ├─────────┤ main  1      │      │         │    │      │ P, N, ZCD  │         │
  └─┬─┬─┬─┘  gate_n │ replica 1/200├─┐  divider   cmim  │      └─────┬──────┘        vout
 vref fb │          └──────────────┘ │ vsense      500p  │            │ ctrl, enable
    ▲    └── Cc to vout             ┌┴─────────┐       ┌─┴──────────┐ │
    └── divider (fb)                │ conveyor ├─sense─►│ comparator ├─┘
                                    │ x, y=vout│ in_n  │ in_p ◄ 5 uA│
                                    └──────────┘       └────────────┘
 soft_start (RTL, vlogic) ── release ── level_shifter ── enable of power_stage
```

## 1 Results

The figures below come from `signoff run signoff/hybrid.toml` in clean clones of commits 940717f and 93751b8 (same figures in both) on this 8-core machine, on schematics with the kit's junction areas and estimated wire loads. Rows marked open are on the pending list, `signoff/pending`, with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Mean output error, 0 to 15 mA, 1.6 and 2.0 V | 48 mV | 7.96 mV | 6.97 mV | 10.06 mV | met |
| Mean output error, 8 mismatch samples at tt | 48 mV | 38.6 mV worst | | | met |
| Ripple at 10 mA | 40 mV | 287.8 mV | 247.0 mV | 348.6 mV | open |
| Ripple at 10 mA, 8 mismatch samples at tt | 40 mV | 302.9 mV worst | | | open |
| Efficiency at 15 mA, 1.8 V | 72 % | 84.5 % | 84.4 % | 84.4 % | met |
| Inductor share of 15 mA, 1.8 V | 80 % | 86.7 % | 86.5 % | 87.0 % | met |
| Undershoot, 1 to 15 mA step | 80 mV | 158.6 mV | 143.4 mV | 177.5 mV | open |
| Supply rejection at 100 kHz | 24 dB | no operating point | | | open |
| Quiescent current, 1.8 V | 600 uA | 134.9 uA | | | met |
| Loop phase and gain margin | 45 deg, 10 dB | no operating point | | | open |
| Start-up settling, 80 ohm | 20 us | not settled | 18.95 us | not settled | open |
| Switch gate drop during the hold (project row) | 0.3 V | 0.130 V | 0.153 V | 0.104 V | met |
| No-load output after a 0.2 mA pulse (project row) | 2 mV | 1.41 mV | 1.01 mV | 1.83 mV | met |
| Load profile 0.3 to 15 mA, worst plateau | 48 mV | 2.22 mV | | | met |
| Sequencer testbench failures and unknown outputs | 0 | 0 and 0 | | | met |
| Model switching frequency, sequencer flow | | not built | | | open |

At 10 mA the loop switches at 3.05 MHz at tt (2.27 MHz at ss_cold, 3.52 MHz at ff_hot). In the profile the inductor carries 86.6 % of the 15 mA load at tt.

The table below gives the CPU time of each bench at tt, measured with `signoff sim` while other runs shared the machine. One ngspice run uses one thread. The whole `.ci/run` took 2486 s of wall time in the clone of 93751b8, of which 2484 s were the sign-off's simulations.

| Bench | Simulated time | CPU at tt |
|---|---|---|
| regulation | 30 us | 590 s |
| ripple | 12 us | 263 s |
| efficiency | 12 us | 256 s |
| step | 14 us | 185 s |
| startup | 20 us | 384 s |
| quiescent | 10 us | 42 s |
| profile | 100 us | 1198 s |
| psrr | AC | 57 s |
| loop | AC, three loads | 175 s |

The block benches are run by hand with `signoff sim` and hold no row yet. The table below gives their main figures at tt, each from the named bench.

| Figure | Value | Bench |
|---|---|---|
| Comparator trip points (in_n current) | 9.82 uA rising, 2.69 uA falling | `comparator_trip` |
| Comparator delay, threshold crossing to out | 4.9 ns rising, 5.2 ns falling | `comparator_trip` |
| Conveyor current gain, 2.5 to 20 uA | 0.997 to 0.999 | `conveyor_gain` |
| Conveyor x to y offset, worst | 4.0 mV | `conveyor_gain` |
| Conveyor settling, 2.5 to 10 uA step | 11.4 ns | `conveyor_gain` |
| Power stage dead times, P off to N on and N off to P on | 1.42 ns and 1.12 ns | `power_stage_loads` |
| Inductor current when the low-side switch opens, 3 mA load | 0.47 mA | `power_stage_loads` |
| Linear-stage output conductance at 5 MHz, 0.5, 1 and 2 mA | 7.8, 12.3 and 19.1 mS | `class_ab_gout` |
| Dominant pole at the pass gate, no load | 19 Hz | `ota_pole` |
| Level shifter output while its input is low, vin ramp included | 0.031 V | `level_shifter_levels` |

## 2 Use

The project needs the `signoff` command installed on the machine, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer image and runs `signoff run` on every configuration in `signoff/` |
| `make typ` | runs the whole circuit through the 0.3 to 15 mA load profile at the typical corner |
| `make corners` | runs the whole-circuit benches at the three corners |
| `make mc` | runs the regulation and ripple benches over 8 fixed-seed mismatch samples |

## 3 Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and `hybrid_supply.sp` over them |
| `rtl/`, `tb/` | the soft-start sequencer and its self-checking Icarus testbench |
| `benches/` | ngspice decks and the shared harness |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `doc/` | design review table and design notes |
