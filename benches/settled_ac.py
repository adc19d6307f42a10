#!/usr/bin/env python3
# ==============================================================================
# settled_ac.py    AC bench started from a settled power-up
# ==============================================================================
# The operating point of the whole macro does not converge from scratch, so
# the deck is first run as a power-up transient with its .control removed, and
# its own analyses then start from the final node voltages as .nodeset.

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAM   = re.compile(r"^\s*\.param\b", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?",
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
NODE_IC = re.compile(r"^\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)

SETTLE_STEP = "2n"
SETTLE_STOP = "12u"
SETTLE_MAX  = "5n"

# The power-up takes steps of up to 5 ns across the comparator's first flips,
# where only the tighter reltol has kept Newton's matrix regular (design
# notes 1.47). It costs a few seconds here.
SETTLE_RELTOL = "1e-4"

# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------


def inline(path, cells):
    """Deck text with $ROOT includes inlined, leaving out the listed cells."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            text = target.read_text() if target.is_file() else ""
            names = SUBCKT.findall(text)
            if names and all(name.lower() in cells for name in names):
                continue
            if target.is_file() and str(target).startswith(str(ROOT)):
                lines.extend(inline(target, cells))
                continue
        lines.append(line)
    return lines


def assemble(bench, header, netlist, extra=""):
    cells = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    lines = inline(bench, cells)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    params = [line for line in header.read_text().splitlines() if PARAM.match(line)]
    body = "\n".join(lines[1:]) + "\n"
    return (lines[0] + "\n"
            + f".include {header}\n.include {netlist}\n"
            + body + extra
            + "\n".join(params) + "\n.end\n")

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def ngspice(deck, workdir):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    return result


def power_up(text, workdir, name="settle"):
    """Run a deck's text as a power-up transient, and return ngspice's result
    and the final node voltages as .nodeset lines."""
    deck = workdir / f"{name}.sp"
    control = (".control\n"
               f"option reltol={SETTLE_RELTOL}\n"
               f"tran {SETTLE_STEP} {SETTLE_STOP} 0 {SETTLE_MAX} uic\n"
               f"wrnodev {name}.ic\n"
               "rusage time\n"
               ".endc\n")
    deck.write_text(CONTROL.sub("", text).replace("\n.end\n", "\n" + control + ".end\n"))
    result = ngspice(deck, workdir)
    nodesets = []
    ic_file = workdir / f"{name}.ic"
    if ic_file.is_file():
        for line in ic_file.read_text().splitlines():
            match = NODE_IC.match(line.strip())
            if match and "#" not in match.group(1):
                nodesets.append(f".nodeset {match.group(1)} = {match.group(2)}")
    return result, nodesets


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: settled_ac.py BENCH_DECK")
    bench = ROOT / sys.argv[1]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # power-up transient
    result, nodesets = power_up(assemble(bench, header, netlist), workdir)
    if result.returncode != 0 or not nodesets:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        sys.exit("settled_ac.py: the power-up transient failed")
    for line in result.stdout.splitlines():
        if line.startswith("Total analysis time"):
            print("Power-up transient:", line.split("=")[-1].strip(), "s of analysis")

    # the deck's own analyses from the settled state
    analysis = workdir / "analysis.sp"
    analysis.write_text(assemble(bench, header, netlist, "\n".join(nodesets) + "\n"))
    result = ngspice(analysis, workdir)
    # Icarus starts only with a transient, so d_cosim reports no ports in a
    # plain operating point. The sequencer then holds release at its reset
    # level, which is the hold this bench wants.
    for line in result.stdout.splitlines():
        if "co-simulator" not in line:
            print(line)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of both ngspice runs: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    if result.returncode != 0 or "could not be simulated" in result.stdout:
        sys.stderr.write(result.stderr[-2000:])
        sys.exit("settled_ac.py: the operating point from the settled state failed")


if __name__ == "__main__":
    main()
