#!/usr/bin/env python3
"""Long closed-loop runs of duty bench cases, against which the bench's short runs are checked.

Run by hand on a finished duty bench folder, not by signoff:

    python3 benches/duty_settling.py BENCH_FOLDER OUT_FOLDER s9_2p5g [--stop 100e-9] [--step 1e-12] [--start nominal]

Each case reuses the deck of the bench's last loop run for that case. With --start nominal
the trim and both averages start where the nominal loop's first run at that frequency
started, so the run shows the whole settling; with --start bench they keep the bench's own
start, which serves to compare time steps.
"""
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import duty as bench  # noqa: E402
from bunsync import ngspice  # noqa: E402
from bunsync.waveform import SimulationError  # noqa: E402

# trim within this of its final value counts as settled; about 0.1 % of duty at tt
SETTLED_TRIM = 1.5e-3
STARTS = ("trim", "xdcc.avgp", "xdcc.avgn")


def last_loop(folder, label):
    decks = sorted(folder.glob(f"{label}_loop*.sp"), key=lambda path: int(re.search(r"loop(\d+)", path.name)[1]))
    if not decks:
        raise SimulationError(f"no loop run of {label} in {folder}")
    return decks[-1]


def initial(text, node):
    found = re.search(rf"v\({re.escape(node)}\)=([-+0-9.eE]+)", text)
    if not found:
        raise SimulationError(f"no initial condition of {node}")
    return float(found[1])


def rewrite(text, name, stop, step, starts):
    for node, value in starts.items():
        text = re.sub(rf"v\({re.escape(node)}\)=[-+0-9.eE]+", f"v({node})={value:.6f}", text)
    text, count = re.subn(r"^tran .*$", f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", text, flags=re.M)
    if count != 1:
        raise SimulationError("the deck holds no single tran line")
    # the bench's dump of every node, for the next run's start, is not wanted here
    text = re.sub(r"^wrdata \S+_all\.dat .*\n", "", text, flags=re.M)
    text, count = re.subn(r"^wrdata \S+", f"wrdata {name}.dat", text, flags=re.M)
    if count != 1:
        raise SimulationError("the deck holds no single wrdata line")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("label")
    parser.add_argument("--stop", type=float)
    parser.add_argument("--step", type=float)
    parser.add_argument("--start", choices=("nominal", "bench"), default="nominal")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / ".spiceinit").write_text(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    source = last_loop(args.folder, args.label)
    text = source.read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", (args.folder / "header.spice").read_text(), re.M)[1])
    # the bench's own step divides the ring period; keep it unless another is asked for
    step = args.step or float(re.search(r"^tran (\S+)", text, re.M)[1])
    stop = args.stop or float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])

    # trim and averages from the nominal loop's first run, or the bench's own
    starts = {}
    if args.start == "nominal":
        frequency = re.match(r"s\d+_(\d)p(\d)g", args.label)
        nominal = (args.folder / f"nominal_{frequency[1]}.{frequency[2]}g_centre.sp").read_text()
        starts = {node: initial(nominal, node) for node in STARTS}
    name = f"{args.label}_{args.start}_{step * 1e12:.0f}ps"
    ngspice.run(rewrite(text, name, stop, step, starts), name, args.out)
    data, rows = bench.read_cycles(args.out / f"{name}.dat", vdd, stop)

    # the last cycles, and when trim last left its final value
    window = bench.measured(rows, bench.READ_CYCLES)
    away = np.abs(rows["trim"] - window["trim"]) > SETTLED_TRIM
    settled = rows["rise"][np.flatnonzero(away)[-1] + 1] if away.any() else rows["rise"][0]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"case = {args.label}")
    print(f"source = {source.name}")
    print(f"start_trim_mv = {initial(rewrite(text, name, stop, step, starts), 'trim') * 1e3:.2f}")
    print(f"stop_ns = {stop * 1e9:.2f}")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"duty_pct = {window['duty']:.3f}")
    print(f"trim_mv = {window['trim'] * 1e3:.2f}")
    print(f"trim_rate_mv_per_ns = {window['trim_rate'] * 1e-6:.4f}")
    print(f"average_rate_mv_per_ns = {window['average_rate'] * 1e-6:.4f}")
    print(f"settled_ns = {settled * 1e9:.1f}")
    for at in (20e-9, 40e-9, 60e-9, 80e-9):
        if at < rows["rise"][-1]:
            k = int(np.searchsorted(rows["rise"], at))
            print(f"duty_at_{at * 1e9:.0f}ns_pct = {rows['duty'][k]:.3f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"duty settling check failed: {error}", file=sys.stderr)
        sys.exit(1)
