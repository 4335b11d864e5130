#!/usr/bin/env python3
import argparse
import subprocess
from pathlib import Path

from bunsync.flow import read_power, write_committed_power

ROOT = Path(__file__).resolve().parent.parent


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="write the controller's power at the typical corner from a flow run")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "flow",
                        help="output folder of flow/run.sh")
    parser.add_argument("--out", type=Path, default=ROOT / "flow" / "controller_power.txt")
    arguments = parser.parse_args()

    report = arguments.run / "sta" / "power.rpt"
    power = read_power(report)
    text = write_committed_power(arguments.out, power, f"the flow run of {commit()}")
    print(text, end="")


if __name__ == "__main__":
    main()
