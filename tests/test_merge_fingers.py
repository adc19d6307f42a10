#!/usr/bin/env python3
# ==============================================================================
# test_merge_fingers.py    Known-answer tests of the finger merge
# ==============================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE   = ROOT / "tests" / "cases" / "fingers_extracted.spice"
failures = []
passed = []


def check(label, condition):
    print(("ok    " if condition else "FAIL  ") + label)
    (passed if condition else failures).append(label)


def run(source):
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "merged.spice"
        result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                                capture_output=True, text=True)
        return result.returncode, target.read_text() if target.exists() else ""


def device(text, gate, length):
    lines = [l for l in text.splitlines() if l.startswith("XM") and f" {gate} " in l and f"l={length}" in l]
    return [dict(w.split("=", 1) for w in line.split() if "=" in w) | {"nets": line.split()[1:5]}
            for line in lines]


# two pmos fingers with swapped drain and source merge into one
code, text = run(CASE)
check("merge runs", code == 0)
pmos = [d for d in device(text, "g", "0.4u")]
check("two 10 um fingers make one device", len(pmos) == 1)
if pmos:
    merged = pmos[0]
    check("widths add to 20 um", abs(float(merged["w"]) - 20e-6) < 1e-12)
    check("two fingers", merged["ng"] == "2")
    out_side = ("ad", "pd") if merged["nets"][0] == "out" else ("as", "ps")
    vin_side = ("as", "ps") if out_side == ("ad", "pd") else ("ad", "pd")
    check("out-side area is 2p + 3p", abs(float(merged[out_side[0]]) - 5e-12) < 1e-18)
    check("vin-side area is 1p + 4p", abs(float(merged[vin_side[0]]) - 5e-12) < 1e-18)
    check("out-side perimeter is 20u + 30u", abs(float(merged[out_side[1]]) - 50e-6) < 1e-12)

# other length, other type and the shorted dummy
check("1 um device kept apart", len(device(text, "g", "1u")) == 1)
check("nmos kept apart", any("sg13_hv_nmos" in l and " g " in l for l in text.splitlines()))
check("shorted dummy dropped", "gnd gnd gnd gnd" not in text)
check("capacitor kept", "Cw0 out g 1.5e-15" in text)
check("subcircuit closed", text.rstrip().endswith(".ends pair"))

# missing or garbled input
with tempfile.TemporaryDirectory() as folder:
    code, _ = run(Path(folder) / "none.spice")
    check("missing input fails", code != 0)
    garbled = Path(folder) / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=10u", "w=ten", 1))
    code, _ = run(garbled)
    check("garbled width fails", code != 0)
    empty = Path(folder) / "empty.spice"
    empty.write_text("* nothing\n")
    code, _ = run(empty)
    check("netlist without a subcircuit fails", code != 0)

print(f"merge: {len(passed)} passed, {len(failures)} failed")
sys.exit(1 if failures else 0)
