#!/usr/bin/env python3
"""Runs the behavioural loop with given loop values and prints its lock figures."""

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

from bunsync import measure
from bunsync.waveform import check_log, read_wrdata

HERE = Path(__file__).resolve().parent
REF_PERIOD = 4e-9


def main():
    parser = argparse.ArgumentParser()
    for name, default in (("icp", "30u"), ("rz", "1.3k"), ("c1v", "40p"), ("c2v", "2.5p"),
                          ("kv", "40g"), ("f0", "4.8g"), ("step", "400p")):
        parser.add_argument(f"--{name}", default=default)
    args = parser.parse_args()

    deck = (HERE / "loop.sp").read_text()
    for name, value in vars(args).items():
        deck = re.sub(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "loop.sp").write_text(deck)
        with open(folder / "loop.log", "w") as log:
            subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=log, check=True)
        check_log(folder / "loop.log")
        data = read_wrdata(folder / "loop.dat", stop=400e-9)

    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], 0.35)
    fb = measure.crossings(time, data["v(fb)"], 0.35)
    ref = ref[ref > 4e-9]
    _, errors = measure.edge_errors(ref, fb, REF_PERIOD)
    out = measure.crossings(time, data["v(out)"], 0.35)
    periods = measure.cycle_periods(out, ref)
    lock = measure.lock_cycle(errors[:-1], periods, REF_PERIOD, 20)
    print(f"lock_cycles = {lock}")
    print(f"phase_error_ps = {measure.static_phase_error(errors[:-1]) * 1e12:.2f}")


if __name__ == "__main__":
    main()
