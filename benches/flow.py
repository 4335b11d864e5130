#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from bunsync.flow import (CLOCKS, CORNERS, parse_committed_power, read_design, read_power,
                          read_route_violations, read_slacks, stale, worst_slack)

ROOT = Path.cwd()
SCRIPT = ROOT / "flow" / "run.sh"
COMMITTED_POWER = ROOT / "flow" / "controller_power.txt"
RUN = Path("results") / "asap7" / "bunsync_ctrl" / "base"
LOGS = Path("logs") / "asap7" / "bunsync_ctrl" / "base"

# wall time of the whole flow on a loaded machine; a flow still running then is stopped and fails
TIMEOUT = 2400


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_flow(folder):
    """Runs the flow script into folder/flow; returns None or why it failed."""
    with open(folder / "flow.log", "w") as log:
        try:
            process = subprocess.run(["bash", str(SCRIPT), str(folder / "flow")], stdout=log,
                                     stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            return f"the flow ran past {TIMEOUT} s"
    if process.returncode != 0:
        return f"the flow script exited with {process.returncode} (see {folder / 'flow.log'})"
    return None


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    broken = []

    print("flow bench: stock ORFS asap7 flow on bunsync_ctrl, repaired at the slow and fast corners; "
          "slacks from OpenSTA on the final database with one corner loaded at a time, routed "
          "parasitics and the SDC's 5 % derate")
    failure = run_flow(folder)
    if failure:
        broken.append(failure)
    out = folder / "flow"

    try:
        print(f"route_violations = {read_route_violations(out / LOGS / '5_2_route.json')}")
    except (OSError, ValueError) as error:
        broken.append(f"route violations: {error}")

    try:
        slacks = read_slacks(out / "sta")
    except (OSError, ValueError) as error:
        broken.append(f"slacks: {error}")
    else:
        print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
        print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
        for corner in CORNERS:
            for check in ("setup", "hold"):
                for clock in CLOCKS:
                    print(f"{check}_slack_{corner}_{clock}_ns = {slacks[(corner, check, clock)]:.4f}")

    try:
        design = read_design(out / LOGS / "6_report.json")
    except (OSError, ValueError) as error:
        broken.append(f"design size: {error}")
    else:
        print(f"cells = {design['cells']}")
        print(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
        print(f"core_area_um2 = {design['core_area_um2']:.1f}")

    # the committed figure that the power row adds must match this run within 10 %
    try:
        power = read_power(out / "sta" / "power.rpt")
    except (OSError, ValueError) as error:
        broken.append(f"controller power: {error}")
    else:
        print(f"controller_power_mw = {power:.4f}")
        try:
            committed = parse_committed_power(COMMITTED_POWER.read_text())
        except (OSError, ValueError) as error:
            broken.append(f"committed controller power: {error}")
        else:
            print(f"committed_controller_power_mw = {committed:.4f}")
            if stale(committed, power):
                broken.append(f"{COMMITTED_POWER.relative_to(ROOT)} holds {committed:.4f} mW, more than 10 % "
                              f"from this run's {power:.4f} mW: run make flow controller-power and commit it")

    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if broken:
        print("flow bench failed: " + "; ".join(broken), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
