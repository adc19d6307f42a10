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

RESULTS_TABLE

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
