#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    Loop model against the transistors at one corner
# ==============================================================================
# Run by signoff once per corner. The blocks are characterised through the
# corner's header and netlist, so the drawn core is the extracted one, and
# the model then runs at 10 and 15 mA with those figures. Every run starts
# from its own deck and nothing is shared between corners. The model's
# arguments are left in the run folder, where make model reads them.

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settled_ac import ROOT, assemble, ngspice, power_up  # noqa: E402

FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MODEL_TB = ROOT / "build" / "model" / "loop_tb.vvp"

# ------------------------------------------------------------------------------
# Characterisation decks, cheapest first
# ------------------------------------------------------------------------------
# Each entry names the deck, a parameter override, the figures that the model
# needs from it, and the range outside which a figure means the block does
# not work as the model assumes.

TRIPS      = {"trip_rise_ua":  (1.0, 20.0),
              "trip_fall_ua":  (0.2, 10.0)}
COMPARATOR = {"delay_rise_ns": (0.5, 30.0),
              "delay_fall_ns": (0.5, 30.0)}
CONVEYOR   = {"track_rise_ns": (0.1, 10.0),
              "track_fall_ns": (0.1, 10.0)}
SENSE      = {"gain_low":      (0.8, 1.2),
              "gain_high":     (0.8, 1.2)}
LINEAR     = {"standing_ma":   (0.05, 2.0),
              "gout_5mhz_ms":  (1.0, 1000.0)}
SWITCH     = {"r_pmos_ohm":    (0.1, 20.0),
              "r_nmos_ohm":    (0.1, 20.0)}
POWER      = {"ctrl_lx_on_ns":   (0.2, 20.0),
              "ctrl_lx_off_ns":  (0.2, 20.0),
              "dead_pn_ns":      (0.0, 20.0),
              "dead_np_ns":      (0.0, 20.0),
              "loss_heavy_mw":   (0.01, 20.0),
              "il_avg_heavy_ma": (5.0, 30.0),
              "izcd_ma":         (-5.0, 5.0)}
QUIESCENT  = {"iq_ua":         (10.0, 2000.0)}

DECKS = [
    ("comparator",  "benches/comparator_trip.sp",   None,            COMPARATOR),
    ("conveyor",    "benches/conveyor_gain.sp",     None,            CONVEYOR),
    ("sense",       "benches/model/sense.sp",       None,            SENSE),
    ("linear_zero", "benches/model/linear.sp",      ("iload", 0.0),    LINEAR),
    ("linear_low",  "benches/model/linear.sp",      ("iload", 0.5e-3), LINEAR),
    ("linear_high", "benches/model/linear.sp",      ("iload", 2e-3),   LINEAR),
    ("switch",      "benches/model/switch.sp",      None,            SWITCH),
    ("power",       "benches/power_stage_loads.sp", None,            POWER),
    ("quiescent",   "benches/quiescent.sp",         None,            QUIESCENT),
]

# The model's comparator is hysteretic, built on a band of about 7.5 uA
# between its trips (10 and 2.5 uA of the 5 uA reference with a beta ratio of
# 2). Below two thirds of that the model is not run, and the bench prints the
# band alone.
BAND_MIN_UA = 5.0

# decks whose operating point starts from a settled power-up, because the
# servo can park in a state with the sink off
SETTLED = {"linear_zero", "linear_low", "linear_high"}

# the transistors at 10 mA, for the comparison
TRANSISTORS = ("transistors", "benches/ripple.sp", None,
               {"fsw_mhz": (0.5, 50.0), "vpp_mv": (0.1, 500.0)})

# heavy case of power_stage_loads.sp, and the model's gate coupling
HEAVY_PERIOD = 143e-9
K_GATE       = 1.8

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def fail(message):
    sys.exit(f"model_bench.py: {message}")


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def checked(figures, wanted, source):
    values = {}
    for name, (low, high) in wanted.items():
        raw = figures.get(name)
        try:
            value = float(raw)
        except (TypeError, ValueError):
            fail(f"{source} printed no number for {name} ({raw})")
        if not math.isfinite(value) or not low <= value <= high:
            fail(f"{source} gave {name} = {value}, outside {low} to {high}")
        values[name] = value
    return values


def simulate(tag, deck, override, wanted, workdir, header, netlist):
    path = ROOT / deck
    text = assemble(path, header, netlist)
    if override:
        name, value = override
        text, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+\s*$",
                              f".param {name}={value:g}", text, flags=re.M)
        if count != 1:
            fail(f"{deck} has no single .param {name} to set")
    if tag in SETTLED:
        text = settled(tag, text, workdir)
    run = workdir / f"{tag}.sp"
    run.write_text(text)
    result = ngspice(run, workdir)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-1500:] + result.stderr[-1500:])
        fail(f"ngspice failed on {deck} (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        if "timestep too small" in line.lower() or "simulation(s) aborted" in line:
            fail(f"ngspice stopped early on {deck}: {line.strip()}")
    figures = figures_of(result.stdout)
    gate = GATES.get(tag)
    values = gate(figures, deck) if gate else {}
    values.update(checked(figures, wanted, deck))
    print(f"{tag}: " + ", ".join(f"{k}={v:.4g}" for k, v in values.items()))
    return values


def comparator_band(figures, deck):
    """The trips, or the band alone and a stop when it is too narrow."""
    trips = checked(figures, TRIPS, deck)
    band = trips["trip_rise_ua"] - trips["trip_fall_ua"]
    print(f"cmp_band_ua = {band:.4g}")
    if band < BAND_MIN_UA:
        print(f"model_bench.py: the comparator's band of {band:.3g} uA is below the "
              f"{BAND_MIN_UA:g} uA that the model needs, so the model is not run")
        sys.exit(0)
    return trips


# checks on a deck's figures ahead of its ranges
GATES = {"comparator": comparator_band}


def settled(tag, text, workdir):
    """The deck with .nodeset lines from the end of a power-up transient."""
    result, nodesets = power_up(text, workdir, f"{tag}_settle")
    if result.returncode != 0 or not nodesets:
        fail(f"the power-up transient of {tag} failed")
    return text.replace("\n.end\n", "\n" + "\n".join(nodesets) + "\n.end\n")


def run_model(parameters, workdir, tag):
    if not MODEL_TB.is_file():
        fail(f"{MODEL_TB.relative_to(ROOT)} is missing; build it with make model-images")
    args = ["vvp", "-n", str(MODEL_TB)] + [f"+{k}={v:.6g}" for k, v in parameters.items()]
    result = subprocess.run(args, cwd=workdir, capture_output=True, text=True)
    (workdir / f"model_{tag}.log").write_text(" ".join(args) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-1500:] + result.stderr[-1500:])
        fail(f"the model failed at {tag} (exit {result.returncode})")
    return figures_of(result.stdout)

# ------------------------------------------------------------------------------
# Model parameters from the block figures
# ------------------------------------------------------------------------------


def model_parameters(blocks, vdd):
    comparator = blocks["comparator"]
    conveyor = blocks["conveyor"]
    sense = blocks["sense"]
    low, high = blocks["linear_low"], blocks["linear_high"]
    switch = blocks["switch"]
    power = blocks["power"]

    # switching energy of one heavy cycle, less conduction in the switches
    duty = 1.2/vdd
    current = power["il_avg_heavy_ma"]*1e-3
    conduction = current**2*(switch["r_pmos_ohm"]*duty + switch["r_nmos_ohm"]*(1 - duty))
    switching = max(power["loss_heavy_mw"]*1e-3 - conduction, 0.0)

    # The model's standing current is a straight line through the figures at
    # 0.5 and 2 mA, the comparator's band. The quiescent bench's figure holds
    # the standing current at no load, which the model adds on its own.
    slope = (high["standing_ma"] - low["standing_ma"])/1.5
    noload = max(low["standing_ma"] - 0.5*slope, 0.0)
    bias = blocks["quiescent"]["iq_ua"] - 1e3*blocks["linear_zero"]["standing_ma"]
    if bias <= 0:
        fail(f"the quiescent current {blocks['quiescent']['iq_ua']:.4g} uA is below the "
             f"standing current at no load")

    return {
        "vin":          vdd,
        "cmp_rise_ua":  comparator["trip_rise_ua"],
        "cmp_fall_ua":  comparator["trip_fall_ua"],
        "cmp_rise_ns":  comparator["delay_rise_ns"],
        "cmp_fall_ns":  comparator["delay_fall_ns"],
        "cv_ns":        0.5*(conveyor["track_rise_ns"] + conveyor["track_fall_ns"]),
        "cv_gain":      0.5*(sense["gain_low"] + sense["gain_high"]),
        "k_gate":       K_GATE,
        "gm_lo_ms":     low["gout_5mhz_ms"]/K_GATE,
        "gm_hi_ms":     high["gout_5mhz_ms"]/K_GATE,
        "iq_noload_ma": noload,
        "iq_slope":     max(slope, 0.0),
        "r_pmos":       switch["r_pmos_ohm"],
        "r_nmos":       switch["r_nmos_ohm"],
        "sw_on_ns":     power["ctrl_lx_on_ns"],
        "sw_off_ns":    power["ctrl_lx_off_ns"],
        "dead_pn_ns":   power["dead_pn_ns"],
        "dead_np_ns":   power["dead_np_ns"],
        "zcd_ma":       max(power["izcd_ma"], 0.0),
        "qg_pc":        1e12*switching*HEAVY_PERIOD/vdd,
        "iq_ua":        bias,
    }

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    blocks = {tag: simulate(tag, deck, override, wanted, workdir, header, netlist)
              for tag, deck, override, wanted in DECKS}
    parameters = model_parameters(blocks, vdd)
    for name, value in parameters.items():
        print(f"parameter {name}: {value:.5g}")

    # the model's arguments at this corner, which make model sweeps with
    (workdir / "model_parameters.txt").write_text(
        "".join(f"+{name}={value:.6g}\n" for name, value in parameters.items()))

    transistors = simulate(*TRANSISTORS, workdir, header, netlist)

    at_10 = checked(run_model(dict(parameters, iload=10e-3), workdir, "10ma"),
                    {"fsw_mhz": (0.1, 100.0), "vpp_mv": (0.01, 1000.0)}, "model at 10 mA")
    at_15 = checked(run_model(dict(parameters, iload=15e-3), workdir, "15ma"),
                    {"eta_pct": (1.0, 100.0)}, "model at 15 mA")

    fsw_model = at_10["fsw_mhz"]
    fsw_transistors = transistors["fsw_mhz"]
    print(f"fsw_model_mhz = {fsw_model:.5g}")
    print(f"fsw_transistor_mhz = {fsw_transistors:.5g}")
    print(f"fsw_error_pct = {100*abs(fsw_model - fsw_transistors)/fsw_transistors:.4g}")
    print(f"vpp_model_mv = {at_10['vpp_mv']:.5g}")
    print(f"vpp_transistor_mv = {transistors['vpp_mv']:.5g}")
    print(f"eta_pct = {at_15['eta_pct']:.5g}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the bench's runs: {cpu.ru_utime + cpu.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
