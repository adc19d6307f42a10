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

The figures below come from one rehearsal of `.ci/run` in a clean clone of commit 3c8d9c0 on this 8-core machine, which ran `signoff run` on both configurations. Whole-circuit rows simulate the drawn core from its extraction (Magic, capacitance only, fingers merged) with the other blocks as schematics with the kit's junction areas and estimated wire loads; block rows are schematics. In that rehearsal the start-up run at ss_cold stopped with "timestep too small" at 7.71 us (design notes 1.39), so the start-up deck now caps its step at 100 ps and its figures below come from `signoff sim signoff/hybrid.toml startup --samples 0` on the commit after it. The ripple and step runs at ff_hot printed their figures but also an error of the sequencer's co-simulation (design notes 1.42), so `signoff` voided them and the rehearsal ended SIGNOFF FAIL for `signoff/hybrid.toml`; their figures below are marked as printed. The other commits after 3c8d9c0 change only documents. Rows marked open are on the pending list, `signoff/pending`, with their reasons.

The table below gives the specification's rows and the main function, stability and start-up rows.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Mean output error, 0 to 15 mA, 1.6 and 2.0 V (extracted core) | 48 mV | 3.79, 3.25 mV | 3.53, 2.97 mV | 4.54, 3.81 mV | met |
| Mean output error, 8 mismatch samples at tt | 48 mV | 13.8 mV worst (2.4 to 13.8) | | | met |
| Ripple at 10 mA (extracted core) | 40 mV | 18.2 mV at 7.01 MHz | 14.0 mV at 4.92 MHz | 27.9 mV at 8.39 MHz, printed by a voided run | met at tt and ss_cold; not measured at ff_hot |
| Ripple at 10 mA, 8 mismatch samples at tt | 40 mV | 26.0 mV worst (16.7 to 26.0) | | | met |
| Ripple at 10 mA, stretch | 15 mV | 18.2 mV | 14.0 mV | 27.9 mV, printed by a voided run | not met, gates nothing |
| Efficiency at 15 mA, 1.8 V | 72 % | 75.7 % | 75.4 % | 76.0 % | met |
| Inductor share of 15 mA, 1.8 V | 80 % | 90.7 % | 90.6 % | 90.8 % | met |
| Undershoot, 1 to 15 mA step | 80 mV | 13.0 mV | 9.5 mV | 25.2 mV, printed by a voided run | met at tt and ss_cold; not measured at ff_hot |
| Supply rejection at 100 kHz, 0.3 mA, switch in hold | 24 dB | 33.4 dB | 33.6 dB | 32.2 dB | met |
| Quiescent current, 1.8 V | 600 uA | 504.4 uA | | | met |
| Loop phase margin, 0, 2 and 15 mA | 45 deg | 68.8 deg worst (2 mA) | 70.4 deg worst (2 mA) | 75.8 deg worst (2 mA) | met |
| Loop gain margin, 0, 2 and 15 mA | 10 dB | 19.3 dB worst (0 mA) | 22.0 dB worst (0 mA) | 17.6 dB worst (0 mA) | met |
| Start-up settling, 80 ohm | 20 us | 0.71 us | 1.10 us, from `signoff sim` with the cap (1514 s); the rehearsal's run stopped at 7.71 us | 0.38 us | met |
| Load profile 0.3 to 15 mA, worst plateau | 48 mV | 3.50 mV, inductor share 90.6 % at 15 mA (tt) | | | met |
| Sequencer testbench failures and unknown outputs | 0 | 0 and 0 | | | met |
| Model switching frequency, sequencer flow | | not built | | | open |
| Core: sensed current against linear current / 200, 0.5 and 2 mA (extracted) | 10 % | 0.5 to 1.7 % | | 3.7 % worst | met, SIGNOFF PASS for `signoff/core.toml` |

Efficiency, inductor share and undershoot are measured at every corner since the short switching decks cap their step at 100 ps (design notes 1.39). The profile ran to 40 us at tt in 2464 s of CPU.

The project's own rows, from the same run, are in the next table.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| No-load output after a 0.2 mA pulse | 2 mV | 1.52 mV at ff_hot, 1.6 V | met |
| Switch gate drop during the hold | 0.3 V | 0.156 V (ss_cold, `signoff sim` with the cap) | met |
| Third lx edge after release | 25 us | 1.56 us (ss_cold, `signoff sim` with the cap) | met |
| Standing current, 0 to 10 mA, switch idle | 0.15 to 1.5 mA | 0.158 and 1.475 mA | met |
| Standing current at 1.25 mA of linear current | 1.0 to 1.2 mA | 0.775 mA (ff_hot), 0.864 (tt), 0.993 (ss_cold) | open, three attempts |
| Gate coupling k at 10 mA, pass and sink | 1.5 | 1.79 and 1.63 (ff_hot) | met |
| Pass and sink inner loops, 0, 2 and 15 mA | 45 deg | 45.2 deg (pass, ss_cold, 15 mA) | met |
| Amplifier headroom, ss_cold, 15 mA | 50 mV | 97.5 mV | met |
| Regulator alone, phase and gain margin | 45 deg, 10 dB | 62.3 deg (tt, 2 mA), 19.8 dB (ff_hot, 0 mA) | met |
| Output offset sigma, 8 samples at tt | 10 mV | 6.95 mV | met |
| Comparator delay on a 0.3 uA/ns ramp | 4 ns | 5.80 ns (ss_cold), 4.85 (tt), 4.94 (ff_hot) | open, three attempts |
| Conveyor tracking and gain | 2 ns, 0.95 to 1.05 | 1.50 ns, 0.967 to 1.039 | met |
| ctrl to lx edge, and at ss with 85 C | 3.5 ns | 2.86 ns (ss_cold); 3.26 ns | met |
| Enable while release is low, vin ramp included | 0.1 V | 0.035 V | met |
| Inductor current when the zero-current detector opens, 3 mA; also ss at 85 C | 0 mA | 0.51 mA; 0.33 mA | met |

The output's offset, estimated from the samples: the `linear_offset` bench gives a sigma of 6.95 mV over 8 samples at tt (errors -8.8 to +12.4 mV from 1.2 V, mean +0.3 mV), and the 8 regulation samples of the whole circuit give worst-plateau errors of 2.4 to 13.8 mV.

The table below gives the CPU time of each whole-circuit bench in the rehearsal of 3c8d9c0, all runs together and the range of one run. One ngspice run uses one thread. The whole `.ci/run` took 112 minutes of wall time on 8 cores (the core's configuration about 3 minutes of it) and about 43,000 CPU seconds of ngspice, against the 30 minutes that CI aims at. The efficiency, step and ripple decks cap their step at 100 ps (design notes 1.39), and regulation runs are the longest part.

| Bench | Simulated time | Runs | CPU, all runs | CPU, one run |
|---|---|---|---|---|
| regulation | 23 us | 14 | 19,638 s | 886 to 1,710 s |
| ripple | 8.5 us | 11 | 10,742 s | 771 to 1,084 s |
| efficiency | 8.5 us | 3 | 2,796 s | 903 to 955 s |
| step | 11 us | 3 | 2,190 s | 595 to 823 s |
| startup | 20 us | 3 | 3,320 s | 241 (stopped) to 1,646 s, before its cap; 1,514 to 2,064 s with it (`signoff sim`) |
| profile | 40 us | 1 | 2,464 s | |
| power_stage_loads | 6 cases | 4 | 1,287 s | 309 to 356 s |
| quiescent | 10 us | 1 | 40 s | |
| loop, psrr | AC after a 12 us settle | 12 | 409 s | 25 to 44 s |
| block benches | | | under 400 s | 8 to 31 s |

The block benches give the figures below at tt, each from the named bench.

| Figure | Value | Bench |
|---|---|---|
| Comparator trip points (in_n current) | 9.85 uA rising, 2.71 uA falling | `comparator_trip` |
| Comparator supply current | 48.8 uA | `comparator_trip` |
| Conveyor supply current, x offset at -10 uA | 26.7 uA, -75 to -84 mV | `conveyor_gain` |
| Power stage dead times, P off to N on and N off to P on | 1.92 ns and 0.59 ns | `power_stage_loads` |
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
