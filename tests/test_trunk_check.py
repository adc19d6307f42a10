#!/usr/bin/env python3
# ==============================================================================
# test_trunk_check.py    Known-answer tests of the trunk check
# ==============================================================================
# Run with the klayout module's Python.

import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "trunk_check.py"
failures = []
passed = []


def check(label, condition):
    print(("ok    " if condition else "FAIL  ") + label)
    (passed if condition else failures).append(label)


# ------------------------------------------------------------------------------
# Test layouts, in um
# ------------------------------------------------------------------------------
# Each net has a vertical Metal3 trunk labelled at y = 0, feeding Metal2
# tracks that reach 200 um left of the trunk's centre, and one idle track
# with a single riser that the check must ignore.

TAPS = {"vin": [25, 50, 75, 100], "vout": [25, 50, 75, 100], "gnd": [50, 100]}


def build(path, trunk={}, cuts={}, nets=("vin", "vout", "gnd")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trunks")
    layer = {name: layout.layer(*spec) for name, spec in
             {"m2": (10, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "text": (30, 25)}.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

    def cut(name, x, y):
        box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    for index, net in enumerate(nets):
        width = trunk.get(net, 10.0 if net != "gnd" else 2.0)
        track = 4.0 if net != "gnd" else 2.0
        left = 30.0 * index
        centre = left + width / 2
        box("m3", left, -2.0, left + width, 102.0)
        top.shapes(layer["text"]).insert(db.DText(net, db.DTrans(db.DVector(centre, 0.0))).to_itype(layout.dbu))
        for y, risers in [(y, 10) for y in TAPS[net]] + [(10.0, 1)]:
            box("m2", centre - 200.0, y - track / 2, left + width, y + track / 2)
            for riser in range(risers):
                cut("via1", centre - 190.0 + 10.0 * riser, y)
            count = cuts.get(net, 20 if net != "gnd" else 4)
            for number in range(count):
                cut("via2", left + 0.3 + 0.48 * (number % (int((width - 0.6) / 0.48) + 1)),
                    y - track / 2 + 0.3 + 0.48 * (number // (int((width - 0.6) / 0.48) + 1)))
    layout.write(str(path))


def run(**changes):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trunks.gds"
        build(path, **changes)
        result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        return result.returncode, result.stdout, result.stderr


def row(text, net, layer):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [net, layer]:
            return words
    return []


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# vin trunk: 10 um wide, 100 um from the pin to the last tap, 0.103 ohm/sq,
# 16, 12, 8 and 4 mA over 25 um each
code, text, errors = run()
check("nominal layout passes", code == 0)
trunk = row(text, "vin", "Metal3")
check("vin trunk 10 um by 100 um", trunk[2:4] == ["10.00", "100.0"])
check("vin trunk 1.030 ohm", trunk[4:5] == ["1.030"])
check("vin trunk drop 10.30 mV", trunk[5:6] == ["10.30"])
check("vin trunk 1.600 mA/um against 2", trunk[6:8] == ["1.600", "2.000"])

# vin track: 4 um wide, 200 um long, a quarter of 16 mA
track = row(text, "vin", "Metal2")
check("vin track 4 um by 200 um", track[2:4] == ["4.00", "200.0"])
check("vin track 5.150 ohm, 20.60 mV", track[4:6] == ["5.150", "20.60"])
check("vin track 1.000 mA/um", track[6:7] == ["1.000"])

# Via2: 20 cuts of 20 ohm share 4 mA
vias = row(text, "vin", "Via2")
check("vin 20 cuts, 1.000 ohm, 4.00 mV", vias[2:6] == ["20", "cuts", "1.000", "4.00"])
check("vin 0.200 mA per cut against 0.4", vias[6:8] == ["0.200", "0.400"])

# gnd: 1.75 mA over two taps 50 um apart on a 2 um trunk
trunk = row(text, "gnd", "Metal3")
check("gnd trunk 5.150 ohm, 6.76 mV", trunk[4:6] == ["5.150", "6.76"])

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

code, text, errors = run(trunk={"vin": 6.0})
check("6 um vin trunk at 2.667 mA/um fails", code != 0 and "vin Metal3" in errors)

code, text, errors = run(cuts={"vout": 5})
check("5 cuts of 0.8 mA fail", code != 0 and "vout Via2" in errors)

code, text, errors = run(nets=("vin", "vout"))
check("missing gnd fails", code != 0 and "gnd" in errors)

print(f"{len(passed)} passed, {len(failures)} failed")
sys.exit(1 if failures else 0)
