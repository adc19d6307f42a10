#!/usr/bin/env python3
# ==============================================================================
# run_measures.py    Known-answer tests of the bench measurements
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CASE_DIR  = ROOT / "tests" / "cases"
MEASURES  = ROOT / "benches" / "measure"
TIMEOUT_S = 20

# ------------------------------------------------------------------------------
# Cases per measure file
# ------------------------------------------------------------------------------

CASES = {
    "regulation": ["measure_regulation.sp",
                   "measure_regulation_worst_middle.sp",
                   "measure_regulation_worst_last.sp",
                   "measure_regulation_no_vout.sp"],
    "profile":    ["measure_profile.sp",
                   "measure_profile_worst_last.sp",
                   "measure_profile_no_inductor.sp"],
    "ripple":     ["measure_ripple.sp",
                   "measure_ripple_ctrl_stuck.sp"],
    "efficiency": ["measure_efficiency.sp",
                   "measure_efficiency_no_logic_rail.sp"],
    "step":       ["measure_step.sp",
                   "measure_step_no_vout.sp"],
    "psrr":       ["measure_psrr.sp",
                   "measure_psrr_no_vout.sp"],
    "quiescent":  ["measure_quiescent.sp",
                   "measure_quiescent_no_supply.sp"],
    "loop":       ["measure_loop.sp",
                   "measure_loop_no_crossover.sp",
                   "measure_loop_positive.sp",
                   "measure_loop_no_180.sp"],
    "inner_loop": ["measure_inner_loop.sp",
                   "measure_inner_loop_no_crossover.sp",
                   "measure_inner_loop_no_current_source.sp"],
    "switch_delay": ["measure_switch_delay.sp",
                     "measure_switch_delay_worst_on.sp",
                     "measure_switch_delay_no_lx.sp"],
    "startup":    ["measure_startup.sp",
                   "measure_startup_undershoot.sp",
                   "measure_startup_monotonic.sp",
                   "measure_startup_never_settles.sp",
                   "measure_startup_leaves_band.sp"],
    "sense":      ["measure_sense.sp",
                   "measure_sense_worst_low.sp",
                   "measure_sense_no_output.sp"],
    "comparator_trip": ["measure_comparator_trip.sp",
                        "measure_comparator_trip_fall_worst.sp",
                        "measure_comparator_trip_stuck.sp"],
    "servo_step": ["measure_servo_step.sp",
                   "measure_servo_step_falling.sp",
                   "measure_servo_step_overshoot.sp",
                   "measure_servo_step_late.sp",
                   "measure_servo_step_no_node.sp"],
    "model_linear": ["measure_model_linear.sp",
                     "measure_model_linear_no_ground.sp"],
    "model_sense": ["measure_model_sense.sp",
                    "measure_model_sense_sign.sp",
                    "measure_model_sense_no_output.sp"],
    "model_switch": ["measure_model_switch.sp",
                     "measure_model_switch_swapped.sp",
                     "measure_model_switch_no_lx.sp"],
    "conveyor_gain":   ["measure_conveyor_gain.sp",
                        "measure_conveyor_gain_worst_first.sp",
                        "measure_conveyor_gain_no_z.sp"],
}

# A case listed here is run and reported, but its failures do not fail the run.
KNOWN_MISSES = {
}

# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# ngspice reports a measurement that found nothing and goes on
MEASURE_FAILED = re.compile(r"meas\S*\s.*failed!|Error:.*measure", re.IGNORECASE)


def expand(text, workdir, copies):
    """Replace $ROOT, and point includes that use $ROOT themselves at copies."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match:
            source = Path(match.group(2))
            if source.is_file() and "$ROOT" in source.read_text():
                if source not in copies:
                    copy = workdir / f"include_{len(copies)}_{source.name}"
                    copies[source] = copy
                    copy.write_text(expand(source.read_text(), workdir, copies))
                line = match.group(1) + str(copies[source]) + match.group(3)
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_checks(text):
    checks = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "*" and words[1] == "expect":
            if len(words) != 5:
                raise ValueError(f"bad expect line: {line.strip()}")
            checks.append(("expect", words[2].lower(),
                           float(words[3]), float(words[4])))
        elif len(words) >= 3 and words[0] == "*" and words[1] == "fails":
            if len(words) != 3:
                raise ValueError(f"bad fails line: {line.strip()}")
            checks.append(("fails", words[2].lower(), None, None))
    return checks


def read_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def number(raw):
    try:
        value = float(raw)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None

# ------------------------------------------------------------------------------
# One case
# ------------------------------------------------------------------------------


def run_case(ngspice, measure, case):
    """Return (lines, passed, failed, hard) for one case deck."""
    path = CASE_DIR / case
    if not path.is_file():
        return [f"FAIL  {case}  case file missing"], 0, 1, True

    text = path.read_text()
    try:
        checks = read_checks(text)
    except ValueError as error:
        return [f"FAIL  {case}  {error}"], 0, 1, True
    if not checks:
        return [f"FAIL  {case}  no expect or fails lines"], 0, 1, True
    if f"$ROOT/benches/measure/{measure}.sp" not in text:
        return [f"FAIL  {case}  does not include benches/measure/{measure}.sp"], 0, 1, True

    # a missing tool fails every check
    if ngspice is None:
        lines = [f"FAIL  {case}  {name}  ngspice not found" for _, name, _, _ in checks]
        return lines, 0, len(checks), True

    with tempfile.TemporaryDirectory(prefix="measure_") as workdir:
        deck = Path(workdir) / case
        deck.write_text(expand(text, Path(workdir), {}))
        try:
            result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir,
                                    capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            lines = [f"FAIL  {case}  {name}  ngspice timed out after {TIMEOUT_S} s"
                     for _, name, _, _ in checks]
            return lines, 0, len(checks), False

    # a signal is a crash, never the expected failure of a measurement
    if result.returncode < 0:
        lines = [f"FAIL  {case}  {name}  ngspice crashed (signal {-result.returncode})"
                 for _, name, _, _ in checks]
        return lines, 0, len(checks), False

    figures = read_figures(result.stdout)
    lines, passed, failed, hard = [], 0, 0, False

    # A case that expects only figures must run every measurement cleanly:
    # a measurement that found nothing is a fault even where the figures
    # printed happen to stand.
    if all(kind == "expect" for kind, _, _, _ in checks):
        output = result.stdout + "\n" + result.stderr
        misses = [line.strip() for line in output.splitlines()
                  if MEASURE_FAILED.search(line)]
        if misses:
            lines.append(f"FAIL  {case}  a measurement failed: {misses[0]}")
            failed += 1
    for kind, name, expected, tolerance in checks:
        raw = figures.get(name)
        value = number(raw)

        if kind == "fails":
            if result.returncode != 0:
                lines.append(f"PASS  {case}  {name}  failed as expected "
                             f"(ngspice exit {result.returncode})")
                passed += 1
            elif value is None:
                shown = "missing" if raw is None else f"unparsable ({raw})"
                lines.append(f"PASS  {case}  {name}  failed as expected ({shown})")
                passed += 1
            else:
                lines.append(f"FAIL  {case}  {name} = {raw}  but a failed "
                             f"measurement was expected")
                failed += 1
            continue

        if raw is None:
            lines.append(f"FAIL  {case}  {name}  missing from the output")
            failed += 1
            hard = True
        elif value is None:
            lines.append(f"FAIL  {case}  {name} = {raw}  unparsable")
            failed += 1
            hard = True
        elif abs(value - expected) <= tolerance:
            lines.append(f"PASS  {case}  {name} = {value:.6g}  "
                         f"(expect {expected:g} +- {tolerance:g})")
            passed += 1
        else:
            lines.append(f"FAIL  {case}  {name} = {value:.6g}  "
                         f"(expect {expected:g} +- {tolerance:g})")
            failed += 1

    if failed:
        messages = [message.strip() for message in result.stderr.splitlines()
                    if message.strip()]
        for message in messages[:4]:
            lines.append(f"      {case}  ngspice: {message}")
    return lines, passed, failed, hard

# ------------------------------------------------------------------------------
# All cases
# ------------------------------------------------------------------------------


def main():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        print("run_measures.py: ngspice not found on PATH", file=sys.stderr)

    total_passed, total_failed, exit_code = 0, 0, 0

    # every measure file needs cases, and every listed one must exist
    present = {path.stem for path in MEASURES.glob("*.sp")}
    for measure in sorted(present - set(CASES)):
        print(f"FAIL  benches/measure/{measure}.sp  has no cases")
        total_failed += 1
        exit_code = 1
    for measure in sorted(set(CASES) - present):
        print(f"FAIL  benches/measure/{measure}.sp  missing")
        total_failed += 1
        exit_code = 1

    misses, listed = [], []
    for measure, cases in CASES.items():
        for case in cases:
            lines, passed, failed, hard = run_case(ngspice, measure, case)
            for line in lines:
                if case in KNOWN_MISSES and not hard and line.startswith("FAIL"):
                    line = "MISS" + line[4:]
                print(line)
            total_passed += passed
            total_failed += failed
            if case in KNOWN_MISSES:
                listed.append(case)
                if failed:
                    misses.append(case)
                if hard:
                    exit_code = 1
            elif failed:
                exit_code = 1

    for case in misses:
        print(f"known miss  {case}  {KNOWN_MISSES[case]}")
    for case in sorted(set(listed) - set(misses)):
        print(f"known miss  {case}  now passes and can leave the list")

    print(f"{total_passed} passed, {total_failed} failed")
    return exit_code


if __name__ == "__main__":
    sys.exit(main())
