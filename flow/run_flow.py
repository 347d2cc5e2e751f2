#!/usr/bin/env python3
# ==============================================================================
# run_flow.py  ctrl through the stock flow, then violations and slack
# ==============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
# no LVS here: the flow's own lvs target fails on sky130hd as installed
STAGES = ["finish", "drc"]
RUN_FOLDERS = "sky130hd/ctrl/base"

STA = """\
read_db {results}/6_final.odb
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_sdc {sdc}
read_sdc {ripple}
read_spef -corner slow {results}/6_final.spef
read_spef -corner fast {results}/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}}
report_checks -unconstrained -format end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log):
    try:
        with open(log, "w") as handle:
            result = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=handle,
                                    stderr=subprocess.STDOUT, env={**os.environ, "TMPDIR": "/tmp"})
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} not found") from error
    if result.returncode != 0:
        raise FlowError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def metric(path, key):
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    data = json.loads(path.read_text())
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    return int(data[key])


def drc_count(path):
    if not path.is_file():
        raise FlowError(f"no DRC count {path}")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path} holds '{text[:40]}', not a count")
    return int(text)


def clock_tree_cells(path):
    """Instances that CTS names as its own: tree buffers, delay buffers and dummy loads."""
    if not path.is_file():
        raise FlowError(f"no routed netlist {path}")
    text = path.read_text()
    if not re.search(r"^\s*module\s+ctrl\b", text, re.M):
        raise FlowError(f"{path} holds no module ctrl")
    return len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+(?:clkbuf|delaybuf|clkload)\w*\s*\(", text, re.M))


def slacks(text):
    """Worst setup and hold slack over both corners, as OpenSTA reports them."""
    found = {}
    for check, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.M):
        if check in found:
            raise FlowError(f"STA reported worst {check} slack twice")
        number = float(value)
        # no clock or no timed path reads as an infinite slack
        if not abs(number) < 1e3:
            raise FlowError(f"STA reported a worst {check} slack of {value}")
        found[check] = number
    if set(found) != {"max", "min"}:
        raise FlowError(f"STA printed no worst slack for {sorted({'max', 'min'} - set(found))}")
    return found["max"], found["min"]


def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    logs = WORK / "logs" / RUN_FOLDERS
    reports = WORK / "reports" / RUN_FOLDERS
    results = WORK / "results" / RUN_FOLDERS

    try:
        run(["yosys", "-q", "-s", "rtl/synth.ys", "-p", f"write_verilog -noattr -noexpr {WORK / 'ctrl.v'}"],
            WORK / "yosys.log")
        make = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}"]
        run([*make, *STAGES], WORK / "flow.log")

        # routing and DRC
        route = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
        drc = drc_count(reports / "6_drc_count.rpt")
        print(f"# route {route}, antenna {antenna}, KLayout DRC {drc}", file=sys.stderr)

        # clock tree left in the routed logic
        tree = clock_tree_cells(results / "6_final.v")
        print(f"# clock tree cells {tree}", file=sys.stderr)

        # slack at both corners, derated by the SDC
        libraries = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (\S+)$",
                                    run([*make, "-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                                        WORK / "libraries.log"), re.M))
        if set(libraries) != {"SLOW", "FAST"}:
            raise FlowError("the flow named no single slow and fast Liberty file")
        script = WORK / "sta.tcl"
        script.write_text(STA.format(results=results, sdc=ROOT / "flow" / "ctrl.sdc",
                                     ripple=ROOT / "flow" / "ripple.sdc",
                                     slow=libraries["SLOW"], fast=libraries["FAST"]))
        setup, hold = slacks(run(["openroad", "-no_init", "-no_splash", "-exit", script], WORK / "sta.log"))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"violations = {route + antenna + drc}")
    print(f"clock_tree_cells = {tree}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
