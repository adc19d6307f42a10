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

The figures below come from one rehearsal of `.ci/run` in a clean clone of commit 70d1a72 on this 8-core machine, which ran `signoff run` on both configurations: SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/hybrid.toml`, whose only failures are on the pending list, `signoff/pending`, and whose four planted faults were all caught. The whole `.ci/run` took 33 minutes of wall time and 14,589 CPU seconds (`/usr/bin/time`); the rehearsal of commit aa889bc an hour earlier, with the same benches, took 26.5 minutes and 11,561 CPU seconds, and its per-run ngspice times were 15 to 35 % lower throughout, so the machine's speed varies by that much between runs. A last rehearsal, of commit 7de22ad (which changes only documents, the datasheet generator and the pending list's datasheet key after 70d1a72), ended the same way in 26.4 minutes and 11,468 CPU seconds. Whole-circuit rows simulate the drawn core from its extraction (Magic, capacitance only, fingers merged) with the other blocks as schematics with the kit's junction areas and estimated wire loads, which `signoff` reports as "on the schematic"; block rows are schematics. The figures equal those of the rehearsal of 3404e64 to the last digit, except for the model's rows, which that commit did not have.

The table below gives the specification's rows and the main function, stability and start-up rows.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Mean output error, 0 to 15 mA, 1.6 and 2.0 V (extracted core) | 48 mV | 3.86, 3.56 mV | 3.88, 3.18 mV | 4.77, 3.93 mV | met |
| Mean output error, 8 mismatch samples at tt | 48 mV | 13.2 mV worst (2.5 to 13.2) | | | met |
| Ripple at 10 mA (extracted core) | 40 mV | 20.6 mV at 5.83 MHz | 15.9 mV at 4.08 MHz | 31.2 mV at 7.07 MHz | met |
| Ripple at 10 mA, 8 mismatch samples at tt | 40 mV | 24.1 mV worst (19.3 to 24.1) | | | met |
| Ripple at 10 mA, stretch | 15 mV | 20.6 mV | 15.9 mV | 31.2 mV | not met, gates nothing |
| Efficiency at 15 mA, 1.8 V | 72 % | 75.6 % | 75.4 % | 75.9 % | met |
| Inductor share of 15 mA, 1.8 V | 80 % | 89.9 % | 89.6 % | 90.2 % | met |
| Undershoot, 1 to 15 mA step | 80 mV | 14.0 mV | 10.9 mV | 24.2 mV | met |
| Supply rejection at 100 kHz, 0.3 mA, switch in hold | 24 dB | 33.4 dB | 33.6 dB | 32.2 dB | met |
| Quiescent current, 1.8 V | 600 uA | 503.9 uA | | | met |
| Loop phase margin, 0, 2 and 15 mA | 45 deg | 68.8 deg worst (2 mA) | 70.4 deg worst (2 mA) | 75.8 deg worst (2 mA) | met |
| Loop gain margin, 0, 2 and 15 mA | 10 dB | 19.3 dB worst (0 mA) | 22.0 dB worst (0 mA) | 17.6 dB worst (0 mA) | met |
| Start-up settling, 80 ohm | 20 us | 0.71 us | 1.10 us | 0.38 us | met |
| Load profile 0.3 to 15 mA, worst plateau | 48 mV | 3.82 mV | | | met |
| Sequencer testbench failures and unknown outputs | 0 | 0 and 0 | | | met |
| Sequencer flow, setup slack, slow and fast Liberty, 5% derate | 0 ns | 9.444 and 9.795 ns | | | met |
| Sequencer flow, hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.298 and 0.125 ns | | | met |
| Sequencer flow, detailed-route violations | 0 | 0 | | | met |
| Model switching frequency at 10 mA against the transistors (extracted core) | 20 % | 2.37 % (5.96 against 5.83 MHz) | 6.64 % (4.35 against 4.08 MHz) | 0.44 % (7.11 against 7.07 MHz) | met |
| Model efficiency at 15 mA, at the corner's input, stretch | 80 % | 77.1 % | 79.1 % | 75.6 % | not met, gates nothing |
| Core: sensed current against linear current / 200, 0.5 and 2 mA (extracted) | 10 % | 2.41 % | 1.14 % | 4.62 % | met, SIGNOFF PASS for `signoff/core.toml` |

The comparator's decision nodes carry 40 fF each, so that the switching decks run at a 0.5 ns step cap with ngspice's default tolerances (design notes 1.44). The capacitors slowed the comparator, so the switching frequency at 10 mA fell from 7.06 to 5.83 MHz at tt and the ripple rose from 18.1 to 20.6 mV at tt and from 27.8 to 31.2 mV at ff_hot.

The project's own rows, from the same run, are in the next table.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| No-load output after a 0.2 mA pulse | 2 mV | 1.52 mV at ff_hot, 1.6 V | met |
| Switch gate drop during the hold | 0.3 V | 0.156 V (ss_cold) | met |
| Third lx edge after release | 25 us | 1.66 us (ss_cold) | met |
| Standing current, 0 to 10 mA, switch idle | 0.15 to 1.5 mA | 0.158 and 1.475 mA | met |
| Standing current at 1.25 mA of linear current | 1.0 to 1.2 mA | 0.775 mA (ff_hot), 0.864 (tt), 0.993 (ss_cold) | open, three attempts |
| Gate coupling k at 10 mA, pass and sink | 1.5 | 1.79 and 1.63 (ff_hot) | met |
| Pass and sink inner loops, 0, 2 and 15 mA | 45 deg | 45.2 deg (pass, ss_cold, 15 mA) | met |
| Amplifier headroom, ss_cold, 15 mA | 50 mV | 97.5 mV | met |
| Regulator alone, phase and gain margin | 45 deg, 10 dB | 62.3 deg (tt, 2 mA), 19.8 dB (ff_hot, 0 mA) | met |
| Output offset sigma, 8 samples at tt | 10 mV | 6.95 mV | met |
| Comparator delay on a 0.3 uA/ns ramp | 4 ns | 10.54 ns (tt), 10.36 (ss_cold), 10.03 (ff_hot) | open, three attempts |
| Conveyor tracking and gain | 2 ns, 0.95 to 1.05 | 1.50 ns, 0.967 to 1.039 | met |
| ctrl to lx edge, and at ss with 85 C | 3.5 ns | 2.86 ns (ss_cold); 3.26 ns | met |
| Enable while release is low, vin ramp included | 0.1 V | 0.035 V | met |
| Inductor current when the zero-current detector opens, 3 mA; also ss at 85 C | 0 mA | 0.51 mA; 0.33 mA | met |
| Comparator band that the model is characterised with | 5 uA | 7.50 uA (ff_hot), 7.53 (ss_cold), 7.64 (tt) | met |

The output's offset, estimated from the samples: the `linear_offset` bench gives a sigma of 6.95 mV over 8 samples at tt, and the 8 regulation samples of the whole circuit give worst-plateau errors of 2.5 to 13.2 mV.

### 1.1 Simulation cost

Every switching deck caps its step at 0.5 ns and runs at ngspice's default `chgtol` and `trtol`, and the steady-state benches drive `release` from a source, so no XSPICE device forces `trtol=1` there (design notes 1.44). The ripple bench prints the accepted time points per simulated microsecond of its window. The table compares them with the earlier settings (`chgtol=1e-16`, the sequencer's forced `trtol=1`, no cap), taken on the same circuit before the decision-node capacitors with a scratch copy of the ripple deck.

| Corner | Earlier settings | Rehearsal of 3404e64 | Ratio |
|---|---|---|---|
| tt | 19,877 | 5,263 | 0.26 |
| ss_cold | 14,291 | 4,379 | 0.31 |
| ff_hot | 22,588 | 5,867 | 0.26 |

Switching plateaus last 3.5 us, the servo's settling after a load step (at most 3.43 us in `make servo`), plus their window (design notes 1.45). The table below gives the CPU time of each bench in the rehearsal of 70d1a72, all runs together and the range of one run, from ngspice's own analysis time. One ngspice run uses one thread.

| Bench | Simulated time | Runs | CPU, all runs | CPU, one run |
|---|---|---|---|---|
| regulation | 20 us | 14 | 5,752 s | 320 to 486 s |
| ripple | 9 us | 11 | 2,814 s | 204 to 311 s |
| model | block decks and a 9 us ripple run | 3 | 1,283 s | 396 to 445 s |
| startup | 13.5 us, with the sequencer | 3 | 1,228 s | 321 to 478 s |
| efficiency | 8.5 us, with the sequencer | 3 | 1,064 s | 338 to 364 s |
| profile | 32.5 us | 1 | 568 s | |
| step | 11 us | 3 | 561 s | 152 to 211 s |
| power_stage_loads | 4 cases | 4 | 475 s | 108 to 130 s |
| loop, psrr | AC after a 12 us settle | 12 | 320 s | 22 to 30 s |
| comparator_trip, conveyor_gain, level_shifter_levels, quiescent | | 10 | 167 s | 7 to 30 s |
| AC and operating-point block benches | | 84 | not recorded, a second or two each | |
| flow | RTL to routed GDS | 1 | 77 s (70 s wall, two threads) | |
| faults | four planted faults | 4 | 48 s of wall time (18 s core, 30 s hybrid) | |

The transistor rows and the core took about 12,900 CPU seconds of ngspice in this rehearsal (10,800 in that of 3404e64), against the 8,000 seconds that the plan's budget gives them, and the whole `.ci/run` 11,561 to 14,589 seconds against 12,000. The regulation bench alone takes 5,000 to 5,800 seconds: 14 runs of 20 us, whose 9 us no-load plateau keeps its length and still pays the 0.5 ns cap (about 2,000 points a microsecond). The arithmetic per bench, with about 8 CPU seconds per idle microsecond and 24 to 29 per switching microsecond (the rehearsal of 3404e64): regulation 14 runs x (9 us idle x 8 + 11 us switching x 24) = about 4,700 s; ripple 11 x (3 us x 8 + 6 us x 24) = about 1,850 s; startup 3 x 13.5 us x 26 with the sequencer = about 1,050 s; efficiency 3 x 8.5 us x 29 = about 740 s; the model bench 3 x about 400 s.

### 1.3 Loop model

The real-number SystemVerilog model of the loop (`model/`) runs in Icarus with the figures that the `model` bench measures on the blocks at each corner: the comparator's trips and delays, the conveyor's delay, the replica and conveyor gain, the linear stage's conductance at 5 MHz and standing current on the extracted core, the switches' resistances, delays and dead times, the zero-current detector, an equivalent gate charge and the bias current (design notes 1.46). `make model` at commit 70d1a72 gave the figures below, at each corner's own input; the efficiency against load is plotted in the datasheet.

| Corner | fsw at 10 mA | Ripple at 10 mA | Efficiency at 15 mA | 1 ms sequence: worst mean error, ripple, undershoot | CPU of the sequence |
|---|---|---|---|---|---|
| tt, 1.8 V | 5.96 MHz | 20.6 mV | 77.1 % | -2.96, 31.8, 22.8 mV | 29.2 s |
| ss_cold, 1.6 V | 4.35 MHz | 14.9 mV | 79.1 % | -2.75, 25.6, 18.6 mV | 26.4 s |
| ff_hot, 2.0 V | 7.11 MHz | 30.8 mV | 75.6 % | -4.62, 43.5, 31.3 mV | 27.9 s |

The sequences step the load between 0 and 15 mA with 1 us edges (seed 1, 71 plateaus). Their worst ripple, 43.5 mV at ff_hot, comes from plateaus near 3 mA, where the switch runs in bursts near the comparator's thresholds; the specification's ripple row is at 10 mA, where the model gives 30.8 mV and the transistors 31.2 mV.

The datasheet, `doc/datasheet.md`, is written by `make datasheet` from the rehearsal of 70d1a72, `make model` and its own waveform runs at that commit.

### 1.2 Block figures

The block benches give the figures below at tt, each from the named bench.

| Figure | Value | Bench |
|---|---|---|
| Comparator trip points (in_n current) | 10.08 uA rising, 2.44 uA falling | `comparator_trip` |
| Comparator supply current | 48.8 uA | `comparator_trip` |
| Power stage dead times, P off to N on and N off to P on | 1.92 ns and 0.59 ns | `power_stage_loads` |
| Switch resistances at 15 mA, PMOS and NMOS | 1.32 and 1.15 ohm | `model` (`benches/model/switch.sp`) |
| Linear-stage output conductance at 5 MHz, 0.5 and 2 mA (extracted core) | 97 and 173 mS | `model` (`benches/model/linear.sp`) |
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
