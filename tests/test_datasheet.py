#!/usr/bin/env python3
# ==============================================================================
# test_datasheet.py    Known-answer tests of the datasheet's worst values
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

passed = failed = 0


def check(name, got, expected):
    global passed, failed
    if got == expected:
        passed += 1
        print(f"PASS  {name}  {got!r}")
    else:
        failed += 1
        print(f"FAIL  {name}  {got!r}, expected {expected!r}")


def records(*pairs):
    return [{"where": where, "value": str(value), "netlist": "extracted"} for where, value in pairs]


# worst of a lone max is the largest, in both orders
at_most = {"max": 40, "unit": "mV"}
check("max, larger last", datasheet.worst(records(("tt", 18.0), ("tt sample 2", 26.0)), at_most), 26.0)
check("max, larger first", datasheet.worst(records(("tt", 26.0), ("tt sample 2", 18.0)), at_most), 26.0)

# worst of a lone min is the smallest, in both orders
at_least = {"min": 72, "unit": "%"}
check("min, smaller last", datasheet.worst(records(("tt", 75.7), ("tt", 74.1)), at_least), 74.1)
check("min, smaller first", datasheet.worst(records(("tt", 74.1), ("tt", 75.7)), at_least), 74.1)

# worst of a band is the farthest from its middle, either side
band = {"min": 1.0, "max": 1.2, "unit": "mA"}
check("band, low side", datasheet.worst(records(("tt", 1.12), ("tt", 0.78)), band), 0.78)
check("band, high side", datasheet.worst(records(("tt", 1.35), ("tt", 1.05)), band), 1.35)

# each corner keeps its own values, and a corner with none stays empty
mixed = records(("tt vdd=1.6", 3.8), ("ss_cold vdd=1.6", 3.7), ("tt vdd=2.0", 3.9))
check("corner tt", datasheet.cell(mixed, "tt", at_most), "3.9")
check("corner ss_cold", datasheet.cell(mixed, "ss_cold", at_most), "3.7")
check("corner ff_hot", datasheet.cell(mixed, "ff_hot", at_most), "")

# a missing input stops the generator
try:
    datasheet.need(datasheet.ROOT / "build" / "no_such_run" / "values.csv")
    check("missing input", "no exit", "exit")
except SystemExit:
    check("missing input", "exit", "exit")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
