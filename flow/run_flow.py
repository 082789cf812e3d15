#!/usr/bin/env python3
# pa_ctrl through the stock OpenROAD flow

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE_DIRS = ("logs", "objects", "reports", "results")
SUBDIR = Path("ihp-sg13g2") / "pa_ctrl" / "base"


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def make(flow_home, target, log):
    print(f"running make {target}, log in {log.relative_to(ROOT)}", flush=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2", target]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, env=dict(os.environ, TMPDIR="/tmp"),
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
        fail(f"make {target} exited with {result.returncode}")


def metric(path, key):
    metrics = json.loads(path.read_text())
    if key not in metrics:
        fail(f"{key} is missing from {path.relative_to(ROOT)}")
    return metrics[key]


def read_count(path):
    text = path.read_text().strip() if path.exists() else ""
    if not re.fullmatch(r"\d+", text):
        fail(f"no count in {path.relative_to(ROOT)}")
    return int(text)


def block_drc(flow_home, gds, report, log):
    print(f"running the kit's DRC without its die-level density rules, log in {log.relative_to(ROOT)}",
          flush=True)
    deck = Path(flow_home) / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    command = ["klayout", "-b", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
               "-rd", "densityRules=false", "-r", str(deck)]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not report.exists() or "<report-database>" not in report.read_text():
        fail(f"block DRC did not finish, see {log.relative_to(ROOT)}")
    return sum("<value>" in line for line in report.read_text().splitlines())


def read_slacks(path):
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} was not written")
    slacks = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(slow|fast) (setup|hold) (-?\d+\.\d+)", line.strip())
        if match:
            slacks[match[1], match[2]] = float(match[3])
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                fail(f"no {check} slack at {corner} in {path.relative_to(ROOT)}")
    return slacks


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        fail("FLOW_HOME does not point at the flow")

    # start from empty work folders
    WORK.mkdir(parents=True, exist_ok=True)
    for name in STAGE_DIRS:
        shutil.rmtree(WORK / name, ignore_errors=True)

    # run the flow, then the kit's DRC on the final GDS
    make(flow_home, "finish", WORK / "finish.log")
    make(flow_home, "drc", WORK / "drc.log")
    reports = WORK / "reports" / SUBDIR
    gds = WORK / "results" / SUBDIR / "6_final.gds"
    block_errors = block_drc(flow_home, gds, reports / "6_drc_block.lyrdb", WORK / "drc_block.log")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and DRC took {usage.ru_utime + usage.ru_stime:.0f} core-seconds", flush=True)

    logs = WORK / "logs" / SUBDIR

    # violations of the routed design
    route_drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna_nets = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    # The global density rules hold for the finished die with its own fill, so
    # they are counted apart from the block's DRC.
    density_drc = read_count(reports / "6_drc_count.rpt") - block_errors

    # slacks, checked against the flow's worst over both corners
    slacks = read_slacks(reports / "6_corner_slack.rpt")
    for check in ("setup", "hold"):
        worst = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        own = min(slacks["slow", check], slacks["fast", check])
        if abs(worst - own) > 1e-3:
            fail(f"{check} slack {own} at the worse corner differs from the flow's {worst}")

    print(f"route_drc_errors = {route_drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"layout_drc_errors = {block_errors}")
    print(f"density_drc_errors = {density_drc}")
    print(f"violations = {route_drc + antenna_nets + block_errors}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")


if __name__ == "__main__":
    main()
