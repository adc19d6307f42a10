#!/usr/bin/env python3
# ==============================================================================
# datasheet.py    Datasheet from the last sign-off run and model sweep
# ==============================================================================
# Usage: datasheet.py OUT.md
# Reads build/signoff/{hybrid,core}/spec/values.csv, the configurations in
# signoff/, signoff/pending, build/model/efficiency.csv and the waveform runs
# in build/plots, and draws the plots into doc/. A missing input stops it.

import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def need(path):
    if not path.is_file():
        sys.exit(f"datasheet.py: {path.relative_to(ROOT)} is missing; run make test and make model first")
    return path


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    data = tomllib.loads(need(ROOT / config).read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(rows_of(include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def values_of(run):
    """Values by row and place, from one configuration's last run."""
    values = defaultdict(list)
    with open(need(ROOT / "build" / "signoff" / run / "spec" / "values.csv")) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append(record)
    return values


def pending():
    rows = {}
    for line in need(ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def model_sweep():
    with open(need(ROOT / "build" / "model" / "efficiency.csv")) as handle:
        return list(csv.DictReader(handle))

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def worst(records, spec):
    numbers = [float(record["value"]) for record in records]
    if "max" in spec and "min" not in spec:
        return max(numbers)
    if "min" in spec and "max" not in spec:
        return min(numbers)
    middle = (spec["min"] + spec["max"])/2
    return max(numbers, key=lambda value: abs(value - middle))


def cell(records, corner, spec):
    here = [record for record in records if record["where"].split()[0] == corner]
    if not here:
        return ""
    return f"{worst(here, spec):.4g}"


def status(name, config, spec, records, open_rows):
    key = f"{config}:spec:{name}"
    if key in open_rows:
        return "not met, listed"
    if spec.get("stretch"):
        return "stretch, gates nothing"
    if not records:
        return "not run"
    return "met"


def source(records, name):
    kinds = sorted({record["netlist"] for record in records})
    if name.startswith("model"):
        return "model and extracted layout"
    return ", ".join(kinds) if kinds else ""


def characteristics(config, run, open_rows):
    specs = rows_of(f"signoff/{config}.toml")
    values = values_of(run)
    lines = ["| Parameter | Limit | tt | ss_cold | ff_hot | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        records = values.get(name, [])
        unit = spec.get("unit", "")
        cells = [cell(records, corner, spec) for corner in CORNERS]
        lines.append(f"| {spec['about']} ({unit or 'ratio'}) | {limit_text(spec)} | "
                     + " | ".join(cells)
                     + f" | {source(records, name)} | {status(name, config, spec, records, open_rows)} |")
    return "\n".join(lines)

# ------------------------------------------------------------------------------
# Efficiency plot
# ------------------------------------------------------------------------------


def efficiency_plot(sweep, values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        points = [(float(row["iload_ma"]), float(row["eta_pct"]))
                  for row in sweep if row["corner"] == corner]
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"model, {corner}")
    transistors = [(15.0, float(record["value"])) for record in values.get("efficiency", [])]
    if transistors:
        axes.plot(*zip(*transistors), "k^", label="transistors, 1.8 V, each corner")
    axes.axhline(72, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Efficiency (%)")
    axes.set_xlim(0, 16)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)

# ------------------------------------------------------------------------------
# Waveform plots
# ------------------------------------------------------------------------------
# The runs of doc/plots/plots.toml at tt write their vectors with wrdata, a
# time (or frequency) column before each vector.

PLOTS = ROOT / "build" / "plots" / "spec"


def columns(bench, name, count):
    path = need(PLOTS / bench / "tt" / name)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = [[float(value) for value in row] for row in rows]
    except ValueError:
        sys.exit(f"datasheet.py: {path.relative_to(ROOT)} holds a line that is not numbers")
    if not data or any(len(row) != 2*count for row in data):
        sys.exit(f"datasheet.py: {path.relative_to(ROOT)} does not hold {count} vectors")
    return [row[0] for row in data], [[row[2*k + 1] for row in data] for k in range(count)]


def waveform_plots():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    # ripple at 10 mA
    time, (vout, lx, inductor) = columns("ripple_wave", "ripple_wave.txt", 3)
    window = [k for k, t in enumerate(time) if 6.5e-6 <= t <= 9e-6]
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(5.5, 3.8), dpi=100, sharex=True)
    top.plot([1e6*time[k] for k in window], [1e3*(vout[k] - 1.2) for k in window], linewidth=0.8)
    top.set_ylabel("vout - 1.2 V (mV)")
    bottom.plot([1e6*time[k] for k in window], [1e3*inductor[k] for k in window], linewidth=0.8)
    bottom.set_ylabel("Inductor (mA)")
    bottom.set_xlabel("Time (us)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ripple.png")
    plot.close(figure)

    # 1 to 15 mA step
    time, (vout, load, inductor) = columns("step_wave", "step_wave.txt", 3)
    window = [k for k, t in enumerate(time) if t >= 6e-6]
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(5.5, 3.8), dpi=100, sharex=True)
    top.plot([1e6*time[k] for k in window], [1e3*(vout[k] - 1.2) for k in window], linewidth=0.8)
    top.set_ylabel("vout - 1.2 V (mV)")
    bottom.plot([1e6*time[k] for k in window], [1e3*load[k] for k in window], label="load", linewidth=0.8)
    bottom.plot([1e6*time[k] for k in window], [1e3*inductor[k] for k in window], label="inductor", linewidth=0.8)
    bottom.set_ylabel("Current (mA)")
    bottom.set_xlabel("Time (us)")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "step.png")
    plot.close(figure)

    # start-up through the hold
    time, (vout, vin, release, lx) = columns("startup_wave", "startup_wave.txt", 4)
    figure, axes = plot.subplots(figsize=(5.5, 3.4), dpi=100)
    micro = [1e6*t for t in time]
    axes.plot(micro, lx, label="lx", linewidth=0.4, color="0.7")
    axes.plot(micro, vin, label="vin", linewidth=0.8)
    axes.plot(micro, release, label="release", linewidth=0.8)
    axes.plot(micro, vout, label="vout", linewidth=1.0)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png")
    plot.close(figure)

    # supply rejection
    frequency, (rejection,) = columns("psrr_wave", "psrr_wave.txt", 1)
    figure, axes = plot.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.semilogx(frequency, rejection, linewidth=0.9)
    axes.axhline(24, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(1e5, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "psrr.png")
    plot.close(figure)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

PINS = """| Pin | Direction | Function |
|---|---|---|
| vin | supply | 1.6 to 2.0 V input |
| vlogic | supply | 1.2 V logic rail of the sequencer and level shifter |
| gnd | supply | ground |
| iref | input | 5 uA reference current, sunk |
| vref | input | 0.5 V reference |
| release | input | switch enable from the soft-start sequencer, on vlogic |
| vout | output | 1.2 V output, 0 to 15 mA, with the 500 pF domain load and the inductor |
| kelvin | input | sense of the output for the divider, tied to vout at the load |
| lx | output | switch node to the 22 uH inductor |"""

MODES = """| Mode | Condition | Behaviour |
|---|---|---|
| Power-up hold | vin ramping, or release low | the linear stage alone carries the load; the PMOS switch is held off and the low-side switch open |
| Linear | release high, linear current below 2 mA | the switch stays idle and the linear stage carries the load with a standing current of about 0.2 mA |
| Hybrid | release high, load above about 2 mA | the comparator runs the switch between 2 and 0.5 mA of linear current, and the inductor carries the rest |
| Hold entry | release taken low while switching | the switch opens, the zero-current detector releases the low-side switch, and the linear stage takes the load |"""


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("datasheet.py: git could not name the commit of this tree")
    return result.stdout.strip()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet.py OUT.md")
    out = ROOT / sys.argv[1]
    head = commit()
    open_rows = pending()
    sweep = model_sweep()
    values = values_of("hybrid")
    efficiency_plot(sweep, values, ROOT / "doc" / "efficiency.png")
    waveform_plots()

    at_15 = [row for row in sweep if float(row["iload_ma"]) == 15.0]
    model_table = ["| Corner | Input | Efficiency at 15 mA | Switching frequency at 15 mA | Inductor share |",
                   "|---|---|---|---|---|"]
    for row in at_15:
        model_table.append(f"| {row['corner']} | {float(row['vin_v']):.1f} V | {float(row['eta_pct']):.1f} % | "
                           f"{float(row['fsw_mhz']):.2f} MHz | {float(row['share_pct']):.1f} % |")

    unmet = ["| Item | Reason |", "|---|---|"]
    for key, reason in open_rows.items():
        unmet.append(f"| `{key}` | {reason} |")

    text = f"""<!-- Generated by doc/datasheet.py (make datasheet) from the last signoff run and model sweep; do not edit. -->

# bioradio-hybrid-supply datasheet

## 1 Description

bioradio-hybrid-supply is a linear-assisted 1.2 V supply macro on IHP SG13G2 for the radio of a wearable biosensor patch. It delivers 0 to 15 mA from a 1.6 to 2.0 V input across -20 to 85 C. A class-AB linear regulator sets the output, and a 1:200 replica of its output stage, a current conveyor and a hysteretic current comparator run a PMOS buck switch, so the external 22 uH inductor carries most of the load.

## 2 Pins

The macro's pins are listed below.

{PINS}

## 3 Operating modes

The table below gives the operating modes.

{MODES}

## 4 Electrical characteristics

The figures below come from the last `signoff run signoff/hybrid.toml` in this tree, at commit {head} (`build/signoff/hybrid/spec/values.csv`). Each is the worst value at its corner over the row's conditions and samples: tt is 1.8 V and 27 C, ss_cold 1.6 V and -20 C with worst-case passives, ff_hot 2.0 V and 85 C with best-case passives. Rows at a fixed input are run at that input at every corner. The source column says whether a figure comes from the schematic, the extracted layout or the model. Every whole-circuit bench simulates the extracted core with the other blocks as schematics, which `signoff` reports as the schematic.

{characteristics("hybrid", "hybrid", open_rows)}

The drawn core is judged on its own in `signoff/core.toml`, from its extraction.

{characteristics("core", "core", open_rows)}

## 5 Loop model

The real-number model of the loop (`model/`) runs with the thresholds, gains, delays, resistances and losses that the model bench measures on the blocks at each corner, with the corner's own input. It gives the efficiency against load below (`make model` at commit {head}, `build/model/efficiency.csv`). The transistors' efficiency at 15 mA and 1.8 V is plotted at each corner for comparison.

![Efficiency against load](efficiency.png)

The model's figures at 15 mA are given in the next table.

{chr(10).join(model_table)}

## 6 Typical waveforms

The waveforms below come from `make datasheet`'s own runs of the bench stimuli at tt with the extracted core (`doc/plots/plots.toml`), at commit {head}. The output ripple and inductor current at 10 mA are shown first.

![Ripple at 10 mA](ripple.png)

The output through the 1 to 15 mA load step with 1 us edges is shown next.

![Load step](step.png)

The power-up with an 80 ohm load through the soft-start hold of 32 clock cycles is shown below.

![Start-up](startup.png)

The supply rejection with the switch in hold at 0.3 mA is shown below, with the 24 dB limit at 100 kHz.

![Supply rejection](psrr.png)

## 7 Not met

Each item below is open in `signoff/pending`, with its reason.

{chr(10).join(unmet)}

## 8 Layout

The drawn sensing core and the routed sequencer are shown below.

![sense_core layout](sense_core.png)

![Routed sequencer](soft_start_routed.png)
"""
    out.write_text(text)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
