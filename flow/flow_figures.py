#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py    Slack and routing figures of the sequencer's flow
# ==============================================================================

import json
import re
import sys
from pathlib import Path

STAGE    = Path("ihp-sg13g2") / "soft_start" / "base"
CORNERS  = ("slow", "fast")
CHECKS   = (("setup", "max"), ("hold", "min"))
DERATES  = {"-early": 0.95, "-late": 1.05}

# The report prints three decimals, the metrics all of them.
TOLERANCE_NS = 0.001

RULE      = re.compile(r"^=+$")
UNDERLINE = re.compile(r"^-+$")
SLACK     = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER    = re.compile(r"^Corner: (\S+)$")
DRC_TYPE  = re.compile(r"^violation type: \S.*$")
DRC_SRCS  = re.compile(r"^\s+srcs:.*$")
DRC_BOX   = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\) - \(\s*-?[\d.]+,\s*-?[\d.]+\) on Layer \S+\s*$")


class FlowError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
    except json.JSONDecodeError:
        raise FlowError(f"{path} is not JSON")
    except KeyError:
        raise FlowError(f"{path} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number")
    return value


# ------------------------------------------------------------------------------
# Final timing report
# ------------------------------------------------------------------------------

def sections(text):
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if (RULE.match(lines[index].strip()) and index + 2 < len(lines)
                and UNDERLINE.match(lines[index + 2].strip())):
            title = lines[index + 1].strip()
            index += 3
            body = []
            while index < len(lines) and not RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            if title in found:
                raise FlowError(f"section '{title}' appears twice")
            found[title] = body
        else:
            index += 1
    return found


def worst_slack(body, corner, title):
    slacks = []
    corners = []
    starts = 0
    for line in body:
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            starts += 1
        if stripped.startswith("Corner:"):
            match = CORNER.match(stripped)
            if not match:
                raise FlowError(f"unparsed line in '{title}': {stripped}")
            corners.append(match.group(1))
        if "slack" in stripped:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed line in '{title}': {stripped}")
            value = float(match.group(1))
            met = match.group(2) == "MET"
            if (met and value < 0) or (not met and value > 0):
                raise FlowError(f"'{title}': slack {value} marked {match.group(2)}")
            slacks.append(value)
    if not slacks:
        raise FlowError(f"no path in '{title}'")
    if not (len(slacks) == len(corners) == starts):
        raise FlowError(f"'{title}': {starts} paths, {len(corners)} corners, {len(slacks)} slacks")
    if set(corners) != {corner}:
        raise FlowError(f"'{title}' holds paths of corner {', '.join(sorted(set(corners)))}")
    return min(slacks)


def timing(report, metrics):
    found = sections(read(report))
    figures = {}
    for check, delay in CHECKS:
        for corner in CORNERS:
            title = f"finish report_checks -path_delay {delay} -scenes {corner}"
            if title not in found:
                raise FlowError(f"{report} has no section '{title}'")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(found[title], corner, title)

        # both corners together must give the flow's own worst slack
        overall = metric(metrics, f"finish__timing__{check}__ws")
        worst = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(overall - worst) > TOLERANCE_NS:
            raise FlowError(f"worst {check} slack {worst} of the corners differs from "
                            f"{overall} in {metrics}")
    return figures


def derates(sdc):
    found = {}
    for line in read(sdc).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) != 3 or words[1] not in DERATES:
            raise FlowError(f"{sdc}: derate other than a plain early or late one: {line.strip()}")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise FlowError(f"unparsed line in {sdc}: {line.strip()}")
    for option, value in DERATES.items():
        if option not in found or abs(found[option] - value) > 1e-6:
            raise FlowError(f"{sdc} lacks set_timing_derate {option} {value}")


# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------

def route_violations(drc, metrics):
    count = 0
    boxes = 0
    for line in read(drc).splitlines():
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            count += 1
        elif DRC_BOX.match(line):
            boxes += 1
        elif not DRC_SRCS.match(line):
            raise FlowError(f"unparsed line in {drc}: {line.strip()}")
    if boxes != count:
        raise FlowError(f"{drc}: {count} violations but {boxes} boxes")
    errors = metric(metrics, "detailedroute__route__drc_errors")
    if errors != count:
        raise FlowError(f"{drc} lists {count} violations, {metrics} counts {errors}")
    return count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work):
    reports = work / "reports" / STAGE
    logs    = work / "logs" / STAGE
    results = work / "results" / STAGE
    derates(results / "6_final.sdc")
    found = timing(reports / "6_finish.rpt", logs / "6_report.json")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    lines = [f"{check}_slack_{corner}_ns = {found[f'{check}_slack_{corner}_ns']:.3f}"
             for check, _ in CHECKS for corner in CORNERS]
    lines.append(f"route_violations = {violations}")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = figures(Path(arguments[0]))
    except FlowError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
