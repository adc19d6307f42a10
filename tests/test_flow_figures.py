#!/usr/bin/env python3
# ==============================================================================
# test_flow_figures.py    Known-answer tests of the flow's figures
# ==============================================================================

import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASES  = ROOT / "tests" / "cases"
STAGE  = Path("ihp-sg13g2") / "soft_start" / "base"
failures = []
passed = []


def check(label, condition):
    print(("ok    " if condition else "FAIL  ") + label)
    (passed if condition else failures).append(label)


def work_tree(folder, drc="", route_errors=0):
    work = Path(folder) / "work"
    for kind in ("reports", "logs", "results"):
        (work / kind / STAGE).mkdir(parents=True)
    shutil.copy(CASES / "flow_finish.rpt", work / "reports" / STAGE / "6_finish.rpt")
    shutil.copy(CASES / "flow_report.json", work / "logs" / STAGE / "6_report.json")
    shutil.copy(CASES / "flow_final.sdc", work / "results" / STAGE / "6_final.sdc")
    (work / "reports" / STAGE / "5_route_drc.rpt").write_text(drc)
    route = json.loads((CASES / "flow_route.json").read_text())
    route["detailedroute__route__drc_errors"] = route_errors
    (work / "logs" / STAGE / "5_2_route.json").write_text(json.dumps(route))
    return work


def run(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def edit(path, old, new, count=1):
    text = path.read_text()
    check(f"case holds '{old.strip()}'", old in text)
    path.write_text(text.replace(old, new, count))


# clean run: the worst path comes first at setup slow, second at hold slow
with tempfile.TemporaryDirectory() as folder:
    code, figures = run(work_tree(folder))
    check("clean report parses", code == 0)
    check("setup slow is 9.444 of 9.444 and 9.991", figures.get("setup_slack_slow_ns") == 9.444)
    check("setup fast is 9.795 of 9.795 and 10.001", figures.get("setup_slack_fast_ns") == 9.795)
    check("hold slow is 0.298 of 50.062 and 0.298", figures.get("hold_slack_slow_ns") == 0.298)
    check("hold fast is 0.125 of 50.016 and 0.125", figures.get("hold_slack_fast_ns") == 0.125)
    check("no route violations", figures.get("route_violations") == 0)
    check("five figures", len(figures) == 5)

# a violated path, worst second, with the metrics that go with it
with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "reports" / STAGE / "6_finish.rpt",
         "                                     9.991   slack (MET)",
         "                                    -1.250   slack (VIOLATED)")
    edit(work / "logs" / STAGE / "6_report.json", "9.44375", "-1.2503")
    code, figures = run(work)
    check("violated setup parses", code == 0)
    check("setup slow is -1.250 of 9.444 and -1.250", figures.get("setup_slack_slow_ns") == -1.25)

# the router's two markers
with tempfile.TemporaryDirectory() as folder:
    code, figures = run(work_tree(folder, (CASES / "flow_route_drc.rpt").read_text(), 2))
    check("two route violations", code == 0 and figures.get("route_violations") == 2)

# missing or garbled reports
with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    (work / "reports" / STAGE / "6_finish.rpt").unlink()
    check("missing final report fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "reports" / STAGE / "6_finish.rpt",
         "finish report_checks -path_delay min -scenes fast", "finish report_checks -path_delay min")
    check("missing fast hold section fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "reports" / STAGE / "6_finish.rpt", "0.298   slack (MET)", "0.2g8   slack (MET)")
    check("garbled slack fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "reports" / STAGE / "6_finish.rpt", "0.125   slack (MET)", "0.125   slack (VIOLATED)")
    check("positive slack marked violated fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "reports" / STAGE / "6_finish.rpt", "Corner: fast", "Corner: slow", 8)
    check("paths of the wrong corner fail", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "logs" / STAGE / "6_report.json", "0.125122", "0.5")
    check("slack unlike the flow's metrics fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    edit(work / "results" / STAGE / "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    check("missing late derate fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder, "violation type: Metal Spacing\n\tsrcs: net:a\n\tbox (1, 2)\n", 1)
    check("garbled router marker fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder, (CASES / "flow_route_drc.rpt").read_text(), 0)
    check("router report unlike its metrics fails", run(work)[0] != 0)

with tempfile.TemporaryDirectory() as folder:
    work = work_tree(folder)
    (work / "reports" / STAGE / "5_route_drc.rpt").unlink()
    check("missing router report fails", run(work)[0] != 0)

print(f"flow figures: {len(passed)} passed, {len(failures)} failed")
sys.exit(1 if failures else 0)
