#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    selftest_seq through ORFS to a routed layout
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
DESIGN   = "selftest_seq"
PLATFORM = "ihp-sg13g2"
CORNERS  = ("slow", "fast")
CORES    = 2


def fail(message):
    print(f"run.py: {message}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not name an ORFS flow folder")
        return False

    # Reports of an earlier run must not stand in for this one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # The flow runs inside the run folder, because some steps write to the
    # current folder (OpenRCX its .totCap file).
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    log = work / "flow.log"
    started = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - started

    if status != 0:
        fail(f"the flow stopped with exit status {status} after {seconds:.0f} s, see {log}")
        return False
    print(f"run.py: flow finished in {seconds:.0f} s, log in {log}", file=sys.stderr)
    return True


# ------------------------------------------------------------------------------
# Figures from the flow's reports
# ------------------------------------------------------------------------------

def step_file(work, folder, name):
    return work / folder / PLATFORM / DESIGN / "base" / name


def metrics(work, step):
    path = step_file(work, "logs", f"{step}.json")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
        return None


def number(table, key):
    if key not in table:
        fail(f"the metrics have no {key}")
        return None
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} is {value!r}, not a number")
        return None
    return value


def timed_as_specified(work):
    log = step_file(work, "logs", "6_report.log")
    sdc = step_file(work, "results", "6_final.sdc")
    try:
        log_text = log.read_text()
        sdc_text = sdc.read_text()
    except OSError as error:
        fail(f"cannot read the finish step's log or SDC: {error}")
        return False

    complete = True
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in log_text:
            fail(f"{log} shows no Liberty read for the {corner} corner")
            complete = False
    for edge in ("-early", "-late"):
        if f"set_timing_derate {edge} " not in sdc_text:
            fail(f"{sdc} has no set_timing_derate {edge}")
            complete = False
    return complete


def worst_slack(table, check):
    # The finish step times every corner in one session, so its slack is the
    # worse of the two. Keys per corner count too where the flow writes them.
    name = f"finish__timing__{check}__ws"
    keys = [key for key in table if key == name or key.startswith(f"{name}__corner:")]
    if name not in keys:
        fail(f"the metrics have no {name}")
        return None
    slacks = [number(table, key) for key in keys]
    if None in slacks:
        return None
    return min(slacks)


def figures(work):
    results = dict.fromkeys(("setup_slack_ns", "hold_slack_ns", "route_violations"))

    # Setup and hold slack from the finish step's metrics (6_report.json),
    # timed on OpenRCX parasitics at the slow and fast corners with the
    # SDC's derates, which its log and the final SDC must show.
    finish = metrics(work, "6_report")
    if finish is not None and timed_as_specified(work):
        results["setup_slack_ns"] = worst_slack(finish, "setup")
        results["hold_slack_ns"]  = worst_slack(finish, "hold")

    # Violations left by the detailed router (5_2_route.json)
    route = metrics(work, "5_2_route")
    if route is not None:
        violations = number(route, "detailedroute__route__drc_errors")
        if violations is not None and violations == int(violations) and violations >= 0:
            results["route_violations"] = int(violations)
        elif violations is not None:
            fail(f"detailedroute__route__drc_errors is {violations}, not a count")

    return results


def main():
    if len(sys.argv) > 2:
        fail("usage: flow/run.py [RUN_FOLDER]")
        return 2
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("give a run folder or set SIGNOFF_DIR")
        return 2
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    if not run_flow(work):
        return 1

    complete = True
    for name, value in figures(work).items():
        if value is None:
            complete = False
        elif name == "route_violations":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
