# bioradio-hybrid-supply

bioradio-hybrid-supply is a linear-assisted 1.2 V supply macro for the radio of a wearable biosensor patch, on IHP SG13G2. It delivers 0 to 15 mA from a 1.6 to 2.0 V input across -20 to 85 C. A class-AB linear regulator sets the output. A 1:200 replica of its output stage, a first-generation current conveyor (CCI) and a hysteretic current comparator run a PMOS buck switch, so the external 22 uH inductor carries most of the load while the linear stage carries between 0.5 and 2 mA.

The output stage is a 10 mm pass and a 3 mm sink with their 1:200 replicas on the same gates. A servo in the error amplifier holds a standing current of about 0.2 mA at no load and near 1 mA while the switch runs, and each gate follows vout by 1.6 to 2.2 times at 10 mA through a capacitor returned by a common-gate device of the amplifier (current-buffer coupling). The output stage and the conveyor are drawn as one core, `sense_core`, which every whole-circuit bench simulates from its extraction.

```
 vin ─┬──────────────┬───────────────────────────────────┬────────────┐
      │              │                                   │            │
  ┌───┴───┐  gate_p ┌┴──────────────────┐ vout           │      ┌─────┴──────┐  lx   22 uH
  │  ota  ├─────────┤ sense_core        ├──────┬────┬────│──────┤ power_stage├──────L──┐
  │ fold. ├─────────┤  class_ab 1:200   │      │    │    │      │ P, N, ZCD  │         │
  │ servo │  gate_n │  conveyor ─ sense ├──┐   │  cmim   │      └─────┬──────┘        vout
  └┬─┬──┬─┘         └───────────────────┘  │   │  500p   │            │ ctrl, enable
   │ │  └── comp_p, comp_n ── coupling ── vout           │  ┌─────────┴──┐
 vref fb ◄── divider ◄── kelvin (tied to vout)           └──┤ comparator │◄─ in_p 5 uA
                                           └─── in_n ──────►│            │
                                                            └────────────┘
 soft_start (RTL, vlogic) ── release ── level_shifter ── enable of power_stage
```

The macro's ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| vin | supply | 1.6 to 2.0 V input |
| vlogic | supply | 1.2 V logic rail of the sequencer and level shifter |
| gnd | supply | ground |
| iref | input | 5 uA reference current, sunk by the bench |
| vref | input | 0.5 V reference |
| release | input | switch enable from the soft-start sequencer, on vlogic |
| vout | output | 1.2 V output, 0 to 15 mA, with the 500 pF domain load and the inductor |
| kelvin | input | sense of the output for the divider, tied to vout at the load |
| lx | output | switch node to the 22 uH inductor |

## 1 Results

The figures below come from one rehearsal of `.ci/run` in a clean clone of commit d68b89c on this 8-core machine, which ran `signoff run` on both configurations. Whole-circuit rows simulate the drawn core from its extraction (Magic, capacitance only, fingers merged) with the other blocks as schematics with the kit's junction areas and estimated wire loads; block rows are schematics. The commits after d68b89c change only the pending list, the documents, hand targets of the Makefile and the profile bench's time-out (30 to 90 minutes, because the profile run was stopped at 30 minutes in the rehearsal). Rows marked open are on the pending list, `signoff/pending`, with their reasons.

The table below gives the specification's rows and the main function, stability and start-up rows.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Mean output error, 0 to 15 mA, 1.6 and 2.0 V (extracted core) | 48 mV | 12.8, 10.4 mV | 12.8, 10.1 mV | 13.2, 10.7 mV | met |
| Mean output error, 8 mismatch samples at tt | 48 mV | 13.5 mV worst (0.6 to 13.5) | | | met |
| Ripple at 10 mA (extracted core) | 40 mV | 20.1 mV at 6.79 MHz | 16.7 mV at 4.69 MHz | 32.6 mV | met |
| Ripple at 10 mA, 8 mismatch samples at tt | 40 mV | 26.1 mV worst | | | met |
| Ripple at 10 mA, stretch | 15 mV | 20.1 mV | 16.7 mV | 32.6 mV | not met, gates nothing |
| Efficiency at 15 mA, 1.8 V | 72 % | 75.6 % | not measured | 75.8 % | open |
| Inductor share of 15 mA, 1.8 V | 80 % | 90.5 % | not measured | 90.6 % | open |
| Undershoot, 1 to 15 mA step | 80 mV | 14.0 mV | not measured | 28.4 mV | open |
| Supply rejection at 100 kHz, 0.3 mA, switch in hold | 24 dB | 27.4 to 28.0 dB over the three corners, worst at ff_hot | | | met |
| Quiescent current, 1.8 V | 600 uA | 539.7 uA | | | met |
| Loop phase margin, 0, 2 and 15 mA | 45 deg | 47.7 deg worst (tt, 2 mA), 47.7 to 75.3 over the nine runs | | | met |
| Loop gain margin, 0, 2 and 15 mA | 10 dB | 14.6 dB worst (ff_hot, 0 mA), 14.6 to 37.4 over the nine runs | | | met |
| Start-up settling, 80 ohm | 20 us | 1.26 us | 1.69 us | 3.14 us | met |
| Load profile 0.3 to 15 mA, worst plateau | 48 mV | not measured (stopped at 30 minutes) | | | see above |
| Sequencer testbench failures and unknown outputs | 0 | 0 and 0 | | | met |
| Model switching frequency, sequencer flow | | not built | | | open |
| Core: sensed current against linear current / 200, 0.5 and 2 mA (extracted) | 10 % | 0.5 to 1.7 % | | 3.7 % worst | met, SIGNOFF PASS for `signoff/core.toml` |

Efficiency, inductor share and undershoot are not measured at ss_cold because the transient stops with "timestep too small" at the supply node vsup_r at 6.9 us and 8.37 us (design notes 2.5). The profile ran to 40 us at tt in an earlier run (3.90 mV, inductor share 89.6 %, 1161 s of CPU, before the last output-stage revision).

The project's own rows, from the same run, are in the next table.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| No-load output after a 0.2 mA pulse | 2 mV | 2.36 mV at ff_hot, 1.6 V | open |
| Switch gate drop during the hold | 0.3 V | 0.158 V | met |
| Third lx edge after release | 25 us | 1.67 us | met |
| Standing current, 0 to 10 mA, switch idle | 0.15 to 1.5 mA | 0.158 and 1.487 mA | met |
| Standing current at 1.25 mA of linear current | 1.0 to 1.2 mA | 0.778 mA (ff_hot), 0.869 (tt), 0.999 (ss_cold) | open, three attempts |
| Gate coupling k at 10 mA, pass and sink | 1.5 | 1.60 and 1.64 (ff_hot) | met |
| Pass and sink inner loops, 0, 2 and 15 mA | 45 deg | 47.6 deg (pass, ss_cold, 15 mA) | met |
| Amplifier headroom, ss_cold, 15 mA | 50 mV | 87.9 mV | met |
| Regulator alone, phase and gain margin | 45 deg, 10 dB | 44.2 deg (tt, 2 mA), 19.4 dB | open (phase) |
| Output offset sigma, 8 samples at tt | 10 mV | 5.26 mV | met |
| Comparator delay on a 0.3 uA/ns ramp | 4 ns | 5.80 ns (ss_cold), 4.85 (tt), 4.94 (ff_hot) | open, three attempts |
| Conveyor tracking and gain | 2 ns, 0.95 to 1.05 | 1.50 ns, 0.967 to 1.039 | met |
| ctrl to lx edge | 3.5 ns | 3.32 ns (ss_cold) | met |
| Enable while release is low, vin ramp included | 0.1 V | 0.035 V | met |
| Inductor current when the zero-current detector opens, 3 mA; also ss at 85 C | 0 mA | 0.51 mA; 0.33 mA | met |

The output's offset, estimated from the samples: the `linear_offset` bench gives a sigma of 5.26 mV over 8 samples at tt (errors -3.6 to +12.7 mV from 1.2 V), and the 8 regulation samples of the whole circuit give worst-plateau errors of 0.6 to 13.5 mV.

The table below gives the CPU time of each whole-circuit bench in the rehearsal, all runs together and the range of one run. One ngspice run uses one thread. The whole `.ci/run` took 86 minutes of wall time and 565 minutes of CPU on 8 cores, against the 30 minutes that CI aims at; the switching runs cost 40 to 170 CPU seconds per simulated microsecond at 4.5 to 7.9 MHz.

| Bench | Simulated time | Runs | CPU, all runs | CPU, one run |
|---|---|---|---|---|
| regulation | 23 us | 14 | 18,309 s | 826 to 1,683 s |
| ripple | 8.5 us | 11 | 6,700 s | 444 to 703 s |
| efficiency | 8.5 us | 3 | 1,398 s | 417 (stopped) to 510 s |
| step | 11 us | 3 | 771 s | 55 (stopped) to 379 s |
| startup | 20 us | 3 | 3,957 s | 992 to 1,580 s |
| profile | 40 us | 1 | stopped at 30 minutes of wall time | |
| power_stage_loads | 6 cases | 4 | 1,603 s | 378 to 429 s |
| quiescent | 10 us | 1 | 21 s | |
| loop, psrr | AC after a 6 us settle | 12 | about 150 s | 10 to 13 s |
| block benches | | | under 200 s | 1 to 25 s |

The block benches give the figures below at tt, each from the named bench.

| Figure | Value | Bench |
|---|---|---|
| Comparator trip points (in_n current) | 9.85 uA rising, 2.71 uA falling | `comparator_trip` |
| Comparator supply current | 48.8 uA | `comparator_trip` |
| Conveyor supply current, x offset at -10 uA | 26.7 uA, -75 to -84 mV | `conveyor_gain` |
| Power stage dead times, P off to N on and N off to P on | 1.93 ns and 0.86 ns | `power_stage_loads` |
| Linear-stage output conductance at 5 MHz, 0.5 to 2 mA | 65 to 105 mS | `class_ab_gout` |
| Core area | 64,075 um2 | `signoff/core.toml` |

The drawn core is shown below: four pass rows and two sink rows around the two replica rows, with dummies and ties in every row, and the conveyor beside the trunks.

![sense_core layout](doc/sense_core.png)

## 2 Use

The project needs the `signoff` command installed on the machine, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make, Python with the `klayout` module (`$PYTHON_EXE`, which CI installs from PyPI where it is missing) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer image and the drawn core, runs the measurement and layout tests, and runs `signoff run` on every configuration in `signoff/` (the README's test command; `.ci/run` calls it) |
| `make core` | draws `sense_core` into `build/layout/`, extracts it, merges its fingers into `build/extracted/sense_core_merged.spice`, and runs DRC, LVS and extraction through `signoff/core.toml` |
| `make typ` | runs the whole circuit through the 0.3 to 15 mA load profile at the typical corner |
| `make corners` | runs the whole-circuit benches at the three corners |
| `make mc` | runs the regulation and ripple benches over 8 fixed-seed mismatch samples |
| `make crossings` | runs every block's shortest bench at the crossings of the specification's ranges, a long sweep outside CI (design notes 3) |
| `make doc/sense_core.png` | writes the layout picture of the core from its GDS |

## 3 Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, `sense_core.sp` over the drawn blocks, and `hybrid_supply.sp` over them all |
| `layout/` | the core's layout script, the finger merge of its extraction and the picture generator |
| `rtl/`, `tb/` | the soft-start sequencer and its self-checking Icarus testbench |
| `benches/` | ngspice decks, the shared harness, the settled AC runner and the crossing configurations |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `tests/` | known-answer cases of the measurements, the finger-merge test and the planted faults |
| `doc/` | design review table, design notes and the layout picture |
