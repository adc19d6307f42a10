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

The figures below come from one rehearsal of `.ci/run` in a clean clone of commit 15c1daa on this 8-core machine, which ran `signoff run` on both configurations: SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/hybrid.toml`, whose only failures are on the pending list, `signoff/pending`, and whose four planted faults were all caught. The whole `.ci/run` took 16.9 minutes of wall time and 7,325 CPU seconds (`/usr/bin/time`). Earlier rehearsals on this machine showed per-run ngspice times that differed by 15 to 35 % from one rehearsal to the next. Whole-circuit rows simulate the drawn core from its extraction (Magic, capacitance only, fingers merged) with the other blocks as schematics with the kit's junction areas and estimated wire loads, which `signoff` reports as "on the schematic"; block rows are schematics.

The table below gives the specification's rows and the main function, stability and start-up rows.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Mean output error, 0 to 15 mA, 1.6 and 2.0 V (extracted core) | 48 mV | 3.82, 3.27 mV | 3.10, 2.86 mV | 4.14, 3.71 mV | met |
| Mean output error, 8 mismatch samples at tt | 48 mV | 13.6 mV worst (1.4 to 13.6) | | | met |
| Ripple at 10 mA (extracted core) | 40 mV | 20.4 mV at 5.77 MHz | 15.6 mV at 4.05 MHz | 28.7 mV at 6.98 MHz | met |
| Ripple at 10 mA, 8 mismatch samples at tt | 40 mV | 21.0 mV worst (18.0 to 21.0) | | | met |
| Ripple at 10 mA, stretch | 15 mV | 20.4 mV | 15.6 mV | 28.7 mV | not met, gates nothing |
| Efficiency at 15 mA, 1.8 V | 72 % | 75.5 % | 75.1 % | 75.7 % | met |
| Inductor share of 15 mA, 1.8 V | 80 % | 89.8 % | 89.6 % | 90.0 % | met |
| Undershoot, 1 to 15 mA step | 80 mV | 14.3 mV | 11.0 mV | 23.1 mV | met |
| Supply rejection at 100 kHz, 0.3 mA, switch in hold | 24 dB | 36.5 dB | 37.0 dB | 35.1 dB | met |
| Quiescent current, 1.8 V | 600 uA | 517.7 uA | | | met |
| Loop phase margin, 0, 2 and 15 mA | 45 deg | 70.4 deg worst (2 mA) | 72.6 deg worst (2 mA) | 68.5 deg worst (2 mA) | met |
| Loop gain margin, 0, 2 and 15 mA | 10 dB | 21.5 dB worst (0 mA) | 25.2 dB worst (0 mA) | 21.0 dB worst (0 mA) | met |
| Start-up settling, 80 ohm | 20 us | 1.11 us | 1.23 us | 0.82 us | met |
| Load profile 0.3 to 15 mA, worst plateau | 48 mV | 3.67 mV | | | met |
| Sequencer testbench failures and unknown outputs | 0 | 0 and 0 | | | met |
| Sequencer flow, setup slack, slow and fast Liberty, 5% derate | 0 ns | 9.444 and 9.795 ns | | | met |
| Sequencer flow, hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.298 and 0.125 ns | | | met |
| Sequencer flow, detailed-route violations | 0 | 0 | | | met |
| Model switching frequency at 10 mA against the transistors (extracted core) | 20 % | 3.51 % (5.97 against 5.77 MHz) | 7.48 % (4.36 against 4.05 MHz) | 2.45 % (7.15 against 6.98 MHz) | met |
| Model efficiency at 15 mA, at the corner's input, stretch | 80 % | 77.0 % | 79.5 % | 75.4 % | not met, gates nothing |
| Core: sensed current against linear current / 200, 0.5 and 2 mA (extracted) | 10 % | 2.41 % | 1.14 % | 4.62 % | met, SIGNOFF PASS for `signoff/core.toml` |

The comparator's decision nodes carry 40 fF each and the power stage's armed latch, detector output chain and stack nodes 10 to 80 fF, so that the switching decks run at a 0.5 ns step cap with ngspice's default tolerances (design notes 1.44 and 1.47). The decision-node capacitors slowed the comparator, so the switching frequency at 10 mA fell from 7.06 to 5.77 MHz at tt. The amplifier's wider common-gate devices of design notes 2.6 lowered the ripple at ff_hot from 31.2 to 28.7 mV.

The project's own rows, from the same run, are in the next table.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| No-load output after a 0.2 mA pulse | 2 mV | 1.94 mV at ss_cold, 1.6 V | met |
| Switch gate drop during the hold | 0.3 V | 0.155 V (ss_cold) | met |
| Third lx edge after release | 25 us | 1.66 us (ss_cold) | met |
| Standing current, 0 to 10 mA, switch idle | 0.15 to 1.5 mA | 0.158 and 1.474 mA | met |
| Standing current at 1.25 mA of linear current | 1.0 to 1.2 mA | 0.775 mA (ff_hot), 0.864 (tt), 0.993 (ss_cold) | open, three attempts |
| Gate coupling k at 10 mA, pass and sink | 1.5 | 1.73 and 2.19 (ff_hot) | met |
| Pass and sink inner loops, 0, 2 and 15 mA | 45 deg | 51.6 deg (pass, ss_cold, 15 mA) | met |
| Amplifier headroom, every corner, 15 mA | 50 mV | 67.5 mV (ff_hot) | met |
| Regulator alone, phase and gain margin | 45 deg, 10 dB | 61.9 deg (ff_hot, 2 mA), 23.5 dB (ff_hot, 0 mA) | met |
| Output offset sigma, 8 samples at tt | 10 mV | 5.80 mV | met |
| Comparator delay on a 0.3 uA/ns ramp | 4 ns | 10.54 ns (tt), 10.36 (ss_cold), 10.03 (ff_hot) | open, three attempts |
| Conveyor tracking and gain | 2 ns, 0.95 to 1.05 | 1.50 ns, 0.967 to 1.039 | met |
| ctrl to lx edge, and at ss with 85 C | 3.5 ns | 2.91 ns (ss_cold); 3.31 ns | met |
| Enable while release is low, vin ramp included | 0.1 V | 0.035 V | met |
| Inductor current when the zero-current detector opens, 3 mA; also ss at 85 C | 0 mA | 0.36 mA; 0.20 mA | met |
| Comparator band that the model is characterised with | 5 uA | 7.50 uA (ff_hot), 7.53 (ss_cold), 7.64 (tt) | met |

The output's offset, estimated from the samples: the `linear_offset` bench gives a sigma of 5.80 mV over 8 samples at tt, and the 8 regulation samples of the whole circuit give worst-plateau errors of 1.4 to 13.6 mV.

### 1.1 Simulation cost

Every switching deck caps its step at 0.5 ns and runs at ngspice's default `chgtol`, `trtol` and `reltol` with the KLU solver, and the steady-state benches drive `release` from a source, so no XSPICE device forces `trtol=1` there (design notes 1.44 and 1.47). The ripple bench prints the accepted time points per simulated microsecond of its window. The table compares them with the earlier settings (`chgtol=1e-16`, `reltol=1e-4`, the sequencer's forced `trtol=1`, no cap), taken on the same circuit before the decision-node capacitors with a scratch copy of the ripple deck, and with the rehearsal of 3404e64 (0.5 ns cap, `reltol=1e-4`).

| Corner | Earlier settings | Rehearsal of 3404e64 | Rehearsal of 15c1daa | Ratio to the earlier settings |
|---|---|---|---|---|
| tt | 19,877 | 5,263 | 3,146 | 0.16 |
| ss_cold | 14,291 | 4,379 | 2,799 | 0.20 |
| ff_hot | 22,588 | 5,867 | 3,391 | 0.15 |

Switching plateaus last 3.5 us, the servo's settling after a load step (at most 3.43 us in `make servo`), plus their window (design notes 1.45). The table below gives the CPU time of each bench in the rehearsal of 15c1daa, all runs together and the range of one run, from ngspice's own analysis time. One ngspice run uses one thread.

| Bench | Simulated time | Runs | CPU, all runs | CPU, one run |
|---|---|---|---|---|
| regulation | 20 us | 14 | 2,997 s | 175 to 244 s |
| ripple | 9 us | 11 | 1,108 s | 92 to 124 s |
| model | block decks and a 9 us ripple run | 3 | 708 s | 231 to 241 s |
| startup | 13.5 us, with the sequencer | 3 | 595 s | 160 to 232 s |
| efficiency | 8.5 us, with the sequencer | 3 | 405 s | 132 to 137 s |
| profile | 32.5 us | 1 | 278 s | |
| power_stage_loads | 4 cases | 4 | 267 s | 62 to 70 s |
| step | 11 us | 3 | 239 s | 73 to 88 s |
| loop, psrr | AC after a 12 us settle (the settle's time) | 12 | 237 s | 17 to 23 s |
| comparator_trip, conveyor_gain, level_shifter_levels, quiescent | | 10 | 135 s | 7 to 24 s |
| AC and operating-point block benches | | 84 | not recorded, a second or two each | |
| flow | RTL to routed GDS | 1 | 51 s of wall time, two threads | |
| faults | four planted faults | 4 | 49 s of wall time (16 s core, 33 s hybrid) | |

The transistor rows and the core took about 6,300 CPU seconds of ngspice in this rehearsal, against the 8,000 seconds that the plan's budget gives them, the whole `.ci/run` 7,325 seconds against 12,000, and the profile 278 seconds against 20 minutes. The default `reltol` cut the points a switching microsecond by about 40 % against the rehearsal of 3404e64 and KLU a further 10 to 15 % of the time of each point; the sequencer's forced `trtol=1` still costs 1.6 times the points of a source on `release` (design notes 1.47). The regulation bench is the largest item: 14 runs of 20 us, whose 9 us no-load plateau keeps its length and the 0.5 ns cap.

### 1.3 Loop model

The real-number SystemVerilog model of the loop (`model/`) runs in Icarus with the figures that the `model` bench measures on the blocks at each corner: the comparator's trips and delays, the conveyor's delay, the replica and conveyor gain, the linear stage's conductance at 5 MHz and standing current on the extracted core, the switches' resistances, delays and dead times, the zero-current detector, an equivalent gate charge and the bias current (design notes 1.46). `make model` at commit d294220 gave the figures below, at each corner's own input; the efficiency against load is plotted in the datasheet.

| Corner | fsw at 10 mA | Ripple at 10 mA | Efficiency at 15 mA | 1 ms sequence: worst mean error, ripple, undershoot | CPU of the sequence |
|---|---|---|---|---|---|
| tt, 1.8 V | 5.97 MHz | 19.6 mV | 77.0 % | -2.80, 30.6, 22.0 mV | 32.3 s |
| ss_cold, 1.6 V | 4.36 MHz | 14.1 mV | 79.5 % | -2.21, 24.7, 18.0 mV | 28.5 s |
| ff_hot, 2.0 V | 7.15 MHz | 28.2 mV | 75.4 % | -4.23, 40.5, 29.8 mV | 33.0 s |

The sequences step the load between 0 and 15 mA with 1 us edges (seed 1, 71 plateaus). Their worst ripple, 40.5 mV at ff_hot, comes from plateaus near 3 mA, where the switch runs in bursts near the comparator's thresholds; the specification's ripple row is at 10 mA, where the model gives 28.2 mV and the transistors 28.7 mV.

The datasheet, `doc/datasheet.md`, is written by `make datasheet` from the rehearsal of 15c1daa, `make model` at d294220 (whose design 15c1daa keeps) and its own waveform runs at 15c1daa.

### 1.2 Block figures

The block benches give the figures below at tt, each from the named bench in the rehearsal of 15c1daa.

| Figure | Value | Bench |
|---|---|---|
| Comparator trip points (in_n current) | 10.08 uA rising, 2.44 uA falling | `comparator_trip` |
| Comparator supply current | 48.8 uA | `comparator_trip` |
| Power stage dead times, P off to N on and N off to P on | 1.93 ns and 0.59 ns | `power_stage_loads` |
| Switch resistances at 15 mA, PMOS and NMOS | 1.32 and 1.15 ohm | `model` (`benches/model/switch.sp`) |
| Linear-stage output conductance at 5 MHz, 0.5 and 2 mA (extracted core) | 105 and 180 mS | `model` (`benches/model/linear.sp`) |
| Core area | 72,852 um2 | `signoff/core.toml` |

The drawn core is shown below: four pass rows and two sink rows around the two replica rows, with dummies and ties in every row, and the conveyor beside the trunks. The vin and vout trunks are 9.6 um wide for the pass's 16 mA in hold at full load (design notes 4).

![sense_core layout](doc/sense_core.png)

The routed sequencer from the stock OpenROAD flow is shown below.

![Routed sequencer](doc/soft_start_routed.png)

## 2 Use

The project needs the `signoff` command installed on the machine, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make, Python with the `klayout` module (`$PYTHON_EXE`, which CI installs from PyPI where it is missing), the stock OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. `make datasheet` also needs matplotlib, which it installs from PyPI where it is missing. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer image, the model and the drawn core, runs the measurement, model, layout, flow-report and datasheet tests, and runs `signoff run` on every configuration in `signoff/` (the README's test command; `.ci/run` calls it) |
| `make core` | draws `sense_core` into `build/layout/`, extracts it, merges its fingers into `build/extracted/sense_core_merged.spice`, and runs DRC, LVS and extraction through `signoff/core.toml` |
| `make typ` | runs the whole circuit through the 0.3 to 15 mA load profile at the typical corner |
| `make corners` | runs the whole-circuit benches at the three corners |
| `make mc` | runs the regulation and ripple benches over 8 fixed-seed mismatch samples |
| `make servo` | steps the load from 0.3 mA to 3, 10 and 15 mA at every corner and prints the servo's settling time, on which the benches' switching plateaus rest (design notes 1.45) |
| `make seq` | runs the sequencer's self-checking Icarus testbench with its reset test, the sequencer's testbench around the loop model, and the stock OpenROAD flow on `rtl/soft_start.sv` for ihp-sg13g2 with sg13g2_stdcell in `build/flow`, which prints the worst setup and hold slack at the slow and fast Liberty corners with a 5% derate and the detailed router's violations |
| `make model` | characterises the blocks at every corner through the `model` bench, then sweeps the model's efficiency from 0.3 to 15 mA and runs a seeded 1 ms load sequence at every corner, into `build/model/` |
| `make datasheet` | runs the waveform decks of `doc/plots/` at tt and writes `doc/datasheet.md` and its plots from the last `signoff run` and the model's sweep; run `make test` and `make model` first |
| `make crossings` | runs every block's shortest bench at the crossings of the specification's ranges, a long sweep outside CI (design notes 3) |
| `make doc/sense_core.png`, `make doc/soft_start_routed.png` | write the layout pictures of the core and of the routed sequencer |

## 3 Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, `sense_core.sp` over the drawn blocks, and `hybrid_supply.sp` over them all |
| `layout/` | the core's layout script, the finger merge of its extraction, the trunk check and the picture generator |
| `rtl/`, `tb/` | the soft-start sequencer, its self-checking Icarus testbench, and its testbench around the loop model |
| `flow/` | the stock OpenROAD flow's script, configuration and SDC for the sequencer, and the parser of its reports |
| `model/` | the real-number SystemVerilog model of the loop, its testbenches and its sweep |
| `benches/` | ngspice decks, the shared harness, the settled AC runner, the model's characterisation bench and decks, and the servo and crossing configurations |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `tests/` | known-answer cases of the measurements, the layout, flow, model and datasheet tests, and the planted faults |
| `doc/` | design review table, design notes, the datasheet with its generator, plots and waveform decks, and the layout pictures |
