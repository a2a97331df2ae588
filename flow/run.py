#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "flow/corner_slack.tcl", "rtl/sar_ctrl.sv"]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2


class ReportError(Exception):
    pass


def read_route_violations(path):
    """Detailed-route violations from the flow's metrics of the route step."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError("%s: %s" % (path, error))
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError("%s: no detailedroute__route__drc_errors count" % path)
    return value


def read_corner_slack(path, corners=CORNERS):
    """Worst setup or hold slack over the corners, in ns, and each corner's pair."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError("%s: %s" % (path, error))
    slacks = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise ReportError("%s: unread line %r" % (path, line))
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise ReportError("%s: %s %s given twice" % (path, *key))
        value = float(match.group(3))

        # OpenSTA gives a corner without a timed path an infinite slack
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError("%s: %s %s has no timed path" % (path, *key))
        slacks[key] = value
    missing = [key for key in ((corner, check) for corner in corners for check in CHECKS)
               if key not in slacks]
    if missing:
        raise ReportError("%s: no slack for %s" % (path, ", ".join("%s %s" % key for key in missing)))
    extra = sorted(set(slacks) - {(corner, check) for corner in corners for check in CHECKS})
    if extra:
        raise ReportError("%s: unexpected corner %s" % (path, extra[0][0]))
    return min(slacks.values()), slacks


def run_flow():
    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, RUN)

    env = dict(os.environ, TMPDIR="/tmp")
    flow_home = Path(env["FLOW_HOME"])
    command = ["make", "-f", str(flow_home / "Makefile"),
               "DESIGN_CONFIG=%s" % (RUN / "config.mk"), "WORK_HOME=%s" % RUN,
               "NUM_CORES=%d" % THREADS, "finish"]
    start = time.time()
    with open(RUN / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=flow_home, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("flow wall %.0f s, cpu %.0f s" % (wall, usage.ru_utime + usage.ru_stime))
    if result.returncode != 0:
        tail = (RUN / "flow.log").read_text().splitlines()[-20:]
        print("\n".join(tail))
        raise ReportError("flow exited with %d, log in %s" % (result.returncode, RUN / "flow.log"))


def main():
    if "--reports" not in sys.argv:
        run_flow()
    design = Path("ihp-sg13g2") / "sar_ctrl" / "base"
    try:
        violations = read_route_violations(RUN / "logs" / design / "5_2_route.json")
        worst, slacks = read_corner_slack(RUN / "reports" / design / "6_corner_slack.rpt")
    except ReportError as error:
        print("flow: %s" % error)
        return 1
    for (corner, check), value in sorted(slacks.items()):
        print("%s %s slack %.3f ns" % (corner, check, value))
    print("route_violations = %d" % violations)
    print("worst_slack_ns = %.4f" % worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print("flow: %s" % error)
        sys.exit(1)
