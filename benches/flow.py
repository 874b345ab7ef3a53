#!/usr/bin/env python3
"""calsar through the stock OpenROAD flow on sky130hd: violations, slack at the slow and fast corners, and the
logic bench and reset test on the routed netlist."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazrc import flowreport, logic  # noqa: E402

CORNERS = ("slow", "fast")
STAGES = ("finish", "drc")


# make runs in the work folder, so that nothing the flow writes to its current folder lands in $FLOW_HOME.
def make(flow_home, work, *targets, **variables):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    command += [f"{name}={value}" for name, value in variables.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    log = work / f"make_{targets[-1]}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"make {' '.join(targets)} exited with {result.returncode}; see {log}")
    return result.stdout


def main():
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    flow_home = Path(os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow"))
    # The work folder is emptied first, so that make rebuilds every stage from the RTL.
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make(flow_home, work, *STAGES)
    sta = make(flow_home, work, "run", RUN_SCRIPT=ROOT / "flow" / "sta.tcl")

    design = "sky130hd/calsar/base"
    routing = flowreport.read_route_violations(work / "logs" / design / "5_2_route.json")
    antenna = flowreport.read_antenna_violations((work / "logs" / design / "5_2_route.log").read_text())
    drc = flowreport.count_drc_items(work / "reports" / design / "6_drc.lyrdb")
    slack, electrical = flowreport.read_sta(sta, CORNERS)

    for corner in CORNERS:
        for check in flowreport.CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[corner, check]:.3f}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"electrical_violations = {electrical}")
    print(f"violations = {routing + antenna + drc + electrical}")
    print(f"setup_slack_ns = {flowreport.worst(slack, 'setup'):.3f}")
    print(f"hold_slack_ns = {flowreport.worst(slack, 'hold'):.3f}")

    # LOGIC ON GATES
    # Benches share no results, so the logic bench and the reset test run here on this run's own netlist.
    netlist = work / "results" / design / "6_final.v"
    for kind in logic.BENCHES:
        for line in logic.gate_report(kind, work / "gates" / kind, netlist):
            print(line)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {(used.ru_utime + used.ru_stime) / 60:.2f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failure must give a non-zero exit
        print(f"flow bench failed: {error}")
        sys.exit(1)
