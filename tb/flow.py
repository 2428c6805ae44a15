#!/usr/bin/env python3
"""The calibration logic through the kit's stock OpenROAD flow (platform ihp-sg13g2, 100 MHz,
slow and fast corners with a 5% derate). Prints setup_slack_ns and hold_slack_ns, the worst over
both corners, and violations: detailed-route DRC markers, antenna nets and unrouted nets."""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path.cwd()
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "selquad_cal" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "selquad_cal" / "base"


def run(command, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        sys.stdout.write("".join(Path(log).read_text().splitlines(keepends=True)[-30:]))
        raise SystemExit(f"{command[0]} failed, see {log}")


def figure(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"the timing report gave {len(found)} lines for {what}")
    return found[0]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # yosys's abc hangs on a long TMPDIR
    with tempfile.TemporaryDirectory(prefix="sqf", dir="/tmp") as short_tmp:
        env = dict(os.environ, TMPDIR=short_tmp)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}",
             f"SELQUAD_ROOT={ROOT}", "NUM_CORES=1"], WORK / "flow.log", env)

        env.update(RESULTS_DIR=str(RESULTS), SELQUAD_SDC=str(ROOT / "flow" / "selquad_cal.sdc"),
                   PLATFORM_DIR=f"{flow_home}/platforms/ihp-sg13g2")
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "tb" / "flow_report.tcl")],
            WORK / "report.log", env)

    report = (WORK / "report.log").read_text()
    for line in report.splitlines():
        if line.endswith(" ns") and "corner:" in line:
            print(line)
    setup = float(figure(r"^setup_slack_ns = (\S+)$", report, "setup slack"))
    hold = float(figure(r"^hold_slack_ns = (\S+)$", report, "hold slack"))
    antenna = int(figure(r"^antenna_nets: (\d+)$", report, "antenna nets"))
    unrouted = int(figure(r"^unrouted_nets: (\d+)$", report, "unrouted nets"))

    route = json.loads((LOGS / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in route:
        raise SystemExit("the detailed router's metrics give no DRC count")
    drc = int(route["detailedroute__route__drc_errors"])

    print(f"detailed-route DRC markers: {drc}, antenna nets: {antenna}, unrouted nets: {unrouted}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna + unrouted}")


if __name__ == "__main__":
    main()
