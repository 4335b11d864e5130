#!/usr/bin/env python3
import argparse
import json
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from bunsync import ngspice, parameters  # noqa: E402
from bunsync.blocks import BENCH_DRIVER, loop_capacitors, preset_level, project_file  # noqa: E402
from bunsync.measure import NotLocked  # noqa: E402
from bunsync.model import LoopParameters, UnstableLoop  # noqa: E402
from bunsync.relock import (band_table, curve_guesses, cycles_to_lock, edge_index, pump_currents,  # noqa: E402
                            pump_polarity, reset_overlap, ring_window, save_corner, settling_time_constant,
                            table_grid)
from bunsync.waveform import SimulationError, read_wrdata  # noqa: E402

F_REF = parameters.F_REF
PERIOD = 1 / F_REF
TARGET = 20 * F_REF
FULL_BANDS = (0, 4, 7)

# the lock window's bench is not part of this tree yet, so the plant's inwin uses a tenth
# of the reference period
WINDOW = 400e-12

# Ring runs at the preset level and at the 5.0 GHz point, where every band runs above 2.4 GHz
# at every corner: two cycles or more of start-up and three or more measured.
SHORT_SETTLE = 1.0e-9
SHORT_STOP = 2.5e-9

# the pumps' dc sweep is judged from here up, as the vco bench judges its own sweep
SPAN_START = 0.15

TOPLEVEL = "bunsync_ctrl"
MODULE = "relock_cases"
CASES = ("mode_changes", "drifted_band")
COCOTB_TIMEOUT = 900


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# block simulations

def preset_switch(inputs, c1):
    level = preset_level(inputs)
    data = read_wrdata(inputs["folder"] / "preset.dat")
    tau = settling_time_constant(data["time"], data["v(vctrl)"])
    return level, tau / c1


def usable_span(levels, preset):
    from vco import usable_span as pump_span

    keep = levels["vctrl"] >= SPAN_START
    dc = {"vctrl": levels["vctrl"][keep], "up": levels["up"][keep], "dn": levels["down"][keep],
          "id": levels["id"][keep]}
    low, high, _ = pump_span(dc, preset)
    return low, high


def short_ring_runs(inputs, points, prefix):
    return parameters.ring_frequencies(inputs, points, prefix, stops=[SHORT_STOP] * len(points),
                                       settles=[SHORT_SETTLE] * len(points))


def overlap_deck(inputs, levels, vctrl):
    vbp, vbn = parameters.level(levels, "vbp", vctrl), parameters.level(levels, "vbn", vctrl)
    body = f"""
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
ven en 0 {{vdd}}
vclock clock_src 0 pulse(0 {{vdd}} 1n 20p 20p 1n 2n)
xref_drv clock_src ref vbench 0 bench_driver
xfb_drv clock_src fb vbench 0 bench_driver
xpfd ref fb en up upb dn dnb vdd 0 pfd
vctl vctrl 0 {vctrl:.5f}
vbpset vbp 0 {vbp:.5f}
vbnset vbn 0 {vbn:.5f}
xcp1 dn dnb up upb vctrl vbn vbp vdd 0 cp
xcp2 dn dnb up upb vbp vbn vbp vdd 0 cp
cw_up up 0 {{0.5f*cap_scale}}
cw_upb upb 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_dnb dnb 0 {{0.5f*cap_scale}}
"""
    # at ff the operating point fails (nan on every node) without a shunt on each node
    control = """
.options method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 3.5n 0 1p
wrdata overlap.dat v(up) v(dn)
echo bunsync: analysis done
.endc
.end
"""
    return (f"detector overlap\n.include {inputs['header']}\n.include {inputs['netlist']}\n" + BENCH_DRIVER
            + body + control)


def block_simulations(inputs):
    cap_scale = float(os.environ["SIGNOFF_CAP_SCALE"])
    top_text = project_file("spice", "bunsync.sp").read_text()
    c1, _ = loop_capacitors(top_text, cap_scale)
    polarity = pump_polarity(top_text)
    folder = inputs["folder"]

    level, preset_resistance = preset_switch(inputs, c1)
    levels = parameters.bias_levels(inputs)
    low, high = usable_span(levels, level)

    # band table: every band at the preset level, then three whole bands on the grid
    grid = table_grid(low, level, high)
    preset_index = 2

    def point(band, vctrl):
        return band, parameters.level(levels, "vbp", vctrl), parameters.level(levels, "vbn", vctrl)

    presets = short_ring_runs(inputs, [point(band, level) for band in range(parameters.BANDS)], "preset")

    # The curves run from 0.85 GHz to 18 GHz, so each run lasts a few cycles of its own, guessed
    # from the tail current. A fixed 2 ns window sees one edge at the slow end, and fixed 3.5 ns
    # runs put the bench over its CPU budget at ff.
    currents = np.interp(grid, levels["vctrl"], levels["id"])
    names, points, settles, stops = [], [], [], []
    for band in FULL_BANDS:
        guesses = curve_guesses(presets[band], currents, currents[preset_index])
        for index, vctrl in enumerate(grid):
            if index != preset_index:
                settle, stop = ring_window(guesses[index], settle_cycles=3, cycles=3)
                names.append((band, index))
                points.append(point(band, vctrl))
                settles.append(settle)
                stops.append(stop)
    measured = dict(zip(names, parameters.ring_frequencies(inputs, points, "curve", stops=stops, settles=settles)))
    for band in FULL_BANDS:
        measured[(band, preset_index)] = presets[band]
    curves = {band: np.array([measured[(band, index)] for index in range(grid.size)]) for band in FULL_BANDS}
    table = band_table(grid, curves, presets, preset_index)

    # 5.0 ghz point
    band = int(np.argmin(np.abs(presets - TARGET)))
    vctrl = table.vctrl_at(band, TARGET)
    gains = parameters.gains(levels, band, vctrl,
                             short_ring_runs(inputs, parameters.gain_points(levels, band, vctrl), "gains"))
    impedance = parameters.vbp_impedance(inputs, vctrl)
    ngspice.run(overlap_deck(inputs, levels, vctrl), "overlap", folder)
    data = read_wrdata(folder / "overlap.dat")
    overlaps = reset_overlap(data["time"], data["v(up)"], data["v(dn)"], inputs["vdd"] / 2)
    nominal, mismatch = pump_currents(levels, vctrl, polarity[0])

    kp = gains["kp"] + gains["kn"] * impedance["vbn_share"]
    params = LoopParameters(f_ref=F_REF, n=20, icp1=polarity[0] * nominal, icp2=polarity[1] * nominal,
                            c1=c1, c2=impedance["c2"], r=impedance["r"], kv=float(table.slope(band, vctrl)),
                            kp=kp, reset_overlap=float(overlaps[-1]), mismatch=mismatch)
    return {"table": table, "params": params, "preset_level": level, "preset_resistance": preset_resistance,
            "limits": (low, high), "band": band, "vctrl": vctrl, "gains": gains, "impedance": impedance,
            "presets": presets, "kp_ratio": kp / gains["frequency"]}


# cocotb run

def cases():
    return CASES + (("stale_band",) if os.environ.get("RELOCK_STALE_BAND") == "1" else ())


def cocotb_group(folder, names):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                build_dir=folder / "sim_build", test_dir=folder, test_filter=r"\.(" + "|".join(names) + r")$",
                results_xml=str(folder / "results.xml"), extra_env={"RELOCK_DIR": str(folder)},
                log_file=folder / "sim.log")


def run_cocotb(folder, names, sources=None):
    from cocotb_tools.runner import get_runner
    from bunsync.logic import read_results

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"missing tool: {tool}")
    sources = sources or sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError("no SystemVerilog sources under rtl/")
    get_runner("icarus").build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                               always=True, timescale=("1ps", "1fs"), log_file=folder / "build.log")

    command = [sys.executable, str(BENCHES / "relock.py"), "--cocotb", str(folder), "--cases", *names]
    with open(folder / "cocotb.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=COCOTB_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SimulationError(f"cocotb run killed after {COCOTB_TIMEOUT} s") from None
    return read_results(folder / "results.xml")


# figures

def run_figures(record):
    """Cycle counts of each run in a record, or the reason that a run has none."""
    times = np.asarray(record["ref_times"])
    errors = np.array([np.nan if value is None else value for value in record["errors"]])
    frequencies = np.asarray(record["frequencies"])
    runs = record["runs"]
    results = []
    for index, run in enumerate(runs):
        start = edge_index(times, run["start"])
        stop = edge_index(times, runs[index + 1]["start"]) if index + 1 < len(runs) else times.size - 1
        result = dict(run)
        try:
            result["cycles"] = cycles_to_lock(errors[:stop + 1], frequencies[:stop], run["to"], start, PERIOD)
        except NotLocked as error:
            result["failure"] = str(error)
        else:
            if run["flag"] is not None:
                result["latency"] = edge_index(times, run["flag"]) - start - result["cycles"]
        results.append(result)
    return results


def describe(run):
    if run["kind"] == "cold_start":
        return f"cold start at N = {run['to']} from pd released"
    text = f"mode change N = {run['from']} to {run['to']}"
    if run["kind"] == "new_mode":
        return text + ", no band remembered for the new N"
    if run["kind"] == "in_band":
        return text + ", band remembered"
    return text + f", remembered band with the band table scaled by {run['scale']:.4f}"


def main():
    start = time.monotonic()
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]

    blocks = block_simulations(inputs)
    blocks_cpu = cpu_seconds()
    params, table = blocks["params"], blocks["table"]
    save_corner(folder / "corner.json", table, params, preset_level=blocks["preset_level"],
                preset_resistance=blocks["preset_resistance"], kp_ratio=blocks["kp_ratio"],
                limits=list(blocks["limits"]), window=WINDOW)

    print("relock: controller RTL (Icarus, cocotb) around the large-signal loop model, "
          "with this corner's block simulations (schematic)")
    print(f"preset_v = {blocks['preset_level']:.4f}")
    print(f"preset_ohm = {blocks['preset_resistance']:.2f}")
    print(f"vctrl_lo_v = {blocks['limits'][0]:.4f}")
    print(f"vctrl_hi_v = {blocks['limits'][1]:.4f}")
    for band, value in enumerate(blocks["presets"]):
        lowest, highest = table.frequency(band, blocks["limits"][1]), table.frequency(band, blocks["limits"][0])
        print(f"band {band}: {lowest / 1e9:.3f} to {highest / 1e9:.3f} GHz, preset {value / 1e9:.4f} GHz")
    print(f"band_5g = {blocks['band']}")
    print(f"vctrl_5g_v = {blocks['vctrl']:.4f}")
    print(f"ring_5g_ghz = {blocks['gains']['frequency'] / 1e9:.4f}")
    print(f"kv_table_ghz_per_v = {params.kv / 1e9:.2f}")
    print(f"kv_gains_ghz_per_v = {blocks['gains']['kv'] / 1e9:.2f}")
    print(f"kp_loop_ghz_per_v = {params.kp / 1e9:.2f}")
    print(f"icp1_ua = {params.icp1 * 1e6:.2f}")
    print(f"icp2_ua = {params.icp2 * 1e6:.2f}")
    print(f"pump_mismatch_pct = {params.mismatch * 100:.2f}")
    print(f"c1_pf = {params.c1 * 1e12:.2f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"r_kohm = {params.r / 1e3:.4f}")
    print(f"vbn_share = {blocks['impedance']['vbn_share']:.4f}")
    print(f"reset_overlap_ps = {params.reset_overlap * 1e12:.1f}")
    print(f"lock_window_ps = {WINDOW * 1e12:.0f}")

    outcome = run_cocotb(folder, cases())
    broken = [f"{name}: {message}" for name, message in outcome.items() if message is not None]
    figures = {"relock_in_band_cycles": [], "relock_search_cycles": [], "cold_start_cycles": []}
    names = {"in_band": "relock_in_band_cycles", "new_mode": "relock_search_cycles",
             "drifted_band": "relock_search_cycles", "stale_band": "relock_search_cycles",
             "cold_start": "cold_start_cycles"}
    for case in cases():
        path = folder / f"{case}.json"
        if not path.is_file():
            broken.append(f"{case}: no record")
            continue
        record = json.loads(path.read_text())
        results = run_figures(record)
        for index, run in enumerate(results):
            # the stale cases repeat the mode case's cold start and first search
            if case != "mode_changes" and index < len(results) - 1:
                continue
            status = "none" if run["status"] is None else f"{run['status']:#04x}"
            print(f"{describe(run)} ({case}): searches {run['searches']}, band {run['band']}, status {status}")
            if "failure" in run:
                print(f"  no figure: {run['failure']}")
                broken.append(f"{case}: {describe(run)}: {run['failure']}")
                continue
            name = names[run["kind"]]
            print(f"{name} = {run['cycles']}")
            figures[name].append(run["cycles"])
            if "latency" in run:
                print(f"relock_flag_latency_cycles = {run['latency']}")
            else:
                broken.append(f"{case}: {describe(run)}: no lock flag")
            if run["kind"] == "in_band" and run["searches"]:
                broken.append(f"{case}: {describe(run)}: {run['searches']} searches in band")

    for name, values in figures.items():
        if values:
            print(f"worst {name.replace('_cycles', '')}: {max(values)} cycles over {len(values)} runs")
    print(f"blocks_cpu_s = {blocks_cpu:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if broken:
        print("relock bench failed: " + "; ".join(broken), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--cocotb", type=Path)
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    arguments = parser.parse_args()
    if arguments.cocotb is not None:
        cocotb_group(arguments.cocotb, arguments.cases)
        sys.exit(0)
    try:
        main()
    except (SimulationError, UnstableLoop, ValueError, OSError, KeyError) as error:
        print(f"relock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
