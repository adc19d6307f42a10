#!/usr/bin/env python3
# ==============================================================================
# sweep.py    Efficiency sweep and load sequences of the loop model
# ==============================================================================

import argparse
import csv
import re
import resource
import subprocess
import sys
from pathlib import Path

VVP        = "vvp"
LOADS_MA   = [0.3, 0.5, 1, 2, 3, 5, 7, 10, 12, 15]
CORNERS    = ["tt", "ss_cold", "ff_hot"]
IDLE_BELOW = 2.0      # mA, under the comparator's rising trip the switch idles
SEED       = 1
TIMEOUT_S  = 600

SWEEP_FIGURES    = ["fsw_mhz", "eta_pct", "share_pct", "vpp_mv", "vmean_v",
                    "pin_mw", "pout_mw", "ilin_min_ma", "ilin_max_ma"]
SEQUENCE_FIGURES = ["plateaus", "length_us", "eta_pct", "worst_error_mv",
                    "worst_ripple_mv", "worst_undershoot_mv", "worst_overshoot_mv"]

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?|nan|-?inf)$")

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(image, args, wanted, log):
    """Run one image, return its figures and CPU seconds; raise on any fault."""
    before = cpu_of_children()
    result = subprocess.run([VVP, "-n", str(image)] + args, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    cpu_s = cpu_of_children() - before
    log.write(f"$ {VVP} -n {image} {' '.join(args)}\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        raise RuntimeError(f"{image.name} {' '.join(args)} exited {result.returncode}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RuntimeError(f"{image.name} {' '.join(args)} printed no {', '.join(missing)}")
    bad = [name for name in wanted if figures[name] != figures[name]]
    if bad:
        raise RuntimeError(f"{image.name} {' '.join(args)} printed NaN for {', '.join(bad)}")
    return figures, cpu_s

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_arguments(folder, corner):
    """The model's arguments from the model bench's run at one corner."""
    path = folder / corner / "model_parameters.txt"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; the model bench did not run at {corner}")
    args = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not args or not all(arg.startswith("+") and "=" in arg for arg in args):
        raise RuntimeError(f"{path} holds no model arguments")
    return args


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", type=Path)
    parser.add_argument("characterised", type=Path,
                        help="the model bench's run folders, one for each corner")
    options = parser.parse_args()
    build = options.build
    loop_image = build / "loop_tb.vvp"
    sequence_image = build / "sequence_tb.vvp"

    with open(build / "model.log", "w") as log:
        try:
            # efficiency against load
            corner_args = {corner: corner_arguments(options.characterised, corner)
                           for corner in CORNERS}
            with open(build / "efficiency.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["corner", "vin_v", "iload_ma"] + SWEEP_FIGURES + ["cpu_s"])
                for corner in CORNERS:
                    vin = float(next(arg for arg in corner_args[corner]
                                     if arg.startswith("+vin=")).split("=")[1])
                    for load in LOADS_MA:
                        args = corner_args[corner] + [f"+iload={load * 1e-3:g}"]
                        if load < IDLE_BELOW:
                            args.append("+idle_ok=1")
                        figures, cpu_s = run(loop_image, args, SWEEP_FIGURES, log)
                        writer.writerow([corner, vin, load] + [figures[name] for name in SWEEP_FIGURES]
                                        + [f"{cpu_s:.2f}"])
                        print(f"{corner}, {load} mA: fsw {figures['fsw_mhz']:.3f} MHz, "
                              f"eta {figures['eta_pct']:.2f} %, share {figures['share_pct']:.1f} %, "
                              f"ripple {figures['vpp_mv']:.2f} mV")

            # load sequences, a coarse step between edges
            with open(build / "sequence.txt", "w") as handle:
                for corner in CORNERS:
                    plateaus = build / f"sequence_{corner}.csv"
                    args = corner_args[corner] + [f"+seed={SEED}", "+coarse_ns=1.0", f"+csv={plateaus}"]
                    figures, cpu_s = run(sequence_image, args, SEQUENCE_FIGURES, log)
                    handle.write(f"corner = {corner}\nseed = {SEED}\n")
                    for name in SEQUENCE_FIGURES:
                        handle.write(f"{name} = {figures[name]:g}\n")
                    handle.write(f"cpu_s = {cpu_s:.1f}\n\n")
                    print(f"sequence at {corner}: {figures['length_us']:.0f} us, worst error "
                          f"{figures['worst_error_mv']:.2f} mV, ripple {figures['worst_ripple_mv']:.2f} mV, "
                          f"undershoot {figures['worst_undershoot_mv']:.2f} mV, CPU {cpu_s:.1f} s")
        except (RuntimeError, subprocess.TimeoutExpired) as fault:
            print(f"sweep.py: {fault}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
