#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))

import relock  # noqa: E402


def sequencer_sources(folder, preset_cycles, rtl=ROOT / "rtl"):
    """The RTL copied into `folder` with the sequencer's preset count set to `preset_cycles`."""
    copy = folder / "rtl"
    copy.mkdir(parents=True, exist_ok=True)
    sources = []
    for source in sorted(Path(rtl).glob("*.sv")):
        text = source.read_text()
        if source.name == "bunsync_seq.sv":
            text, count = re.subn(r"(parameter int PRESET_CYCLES\s*=\s*)\d+", rf"\g<1>{preset_cycles}", text)
            if count != 1:
                raise ValueError("no PRESET_CYCLES default in bunsync_seq.sv")
        (copy / source.name).write_text(text)
        sources.append(copy / source.name)
    if "bunsync_seq.sv" not in [source.name for source in sources]:
        raise ValueError(f"no bunsync_seq.sv under {rtl}")
    return sources


def main():
    parser = argparse.ArgumentParser(
        description="In-band relock of the relock bench's RTL and plant, from a corner file that the bench wrote, "
                    "with the preset count and the loop resistor changed")
    parser.add_argument("corner", type=Path, help="corner.json of a relock bench run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--preset-cycles", type=int, required=True)
    parser.add_argument("--resistor-scale", type=float, default=1.0)
    arguments = parser.parse_args()

    if arguments.preset_cycles < 1 or arguments.resistor_scale <= 0:
        raise ValueError("the preset count and the resistor scale must be positive")
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    document = json.loads(arguments.corner.read_text())
    document["params"]["r"] *= arguments.resistor_scale
    (folder / "corner.json").write_text(json.dumps(document, indent=1))

    outcome = relock.run_cocotb(folder, ["mode_changes"], sequencer_sources(folder, arguments.preset_cycles))
    broken = [f"{name}: {message}" for name, message in outcome.items() if message is not None]
    record = json.loads((folder / "mode_changes.json").read_text())
    counts = []
    for run in relock.run_figures(record):
        if run["kind"] != "in_band":
            continue
        if "failure" in run:
            broken.append(f"{run['from']} to {run['to']}: {run['failure']}")
            continue
        if run["searches"]:
            broken.append(f"{run['from']} to {run['to']}: {run['searches']} searches in band")
        counts.append(run["cycles"])
        print(f"in band {run['from']} to {run['to']}: {run['cycles']} cycles")
    if counts:
        print(f"worst relock_in_band: {max(counts)} cycles over {len(counts)} runs")
    if broken or len(counts) != 12:
        print("trial failed: " + "; ".join(broken or [f"{len(counts)} in-band runs"]), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
