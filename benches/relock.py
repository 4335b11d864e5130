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

from bunsync import lockwin, measure, ngspice, parameters  # noqa: E402
from bunsync.blocks import BENCH_DRIVER, project_file  # noqa: E402
from bunsync.model import UnstableLoop  # noqa: E402
from bunsync.relock import (band_table, curve_guesses, extend_curve, lock_window, preset_guesses,  # noqa: E402
                            pumped_span, ratio_guesses, ring_window, run_figures, save_corner, table_grid,
                            worst_figures)
from bunsync.waveform import SimulationError, read_wrdata  # noqa: E402

F_REF = parameters.F_REF
PERIOD = 1 / F_REF
TARGET = 20 * F_REF
# band 7 first, since its curve is the shortest to run and sets the other two bands' guesses
FULL_BANDS = (7, 4, 0)

# lock window: one up pulse wider than any window, at the 1 ps step that the cell needs
WINDOW_EDGE = 0.2e-9
WINDOW_PULSE = 0.85e-9
WINDOW_STOP = 1.1e-9

# Band 0 at the preset level runs at 2.4 GHz or more at every corner, so its run holds two
# cycles or more of start-up and two or more measured. Band 7 runs at over twice band 0.
FIRST_SETTLE = 0.9e-9
FIRST_STOP = 2.0e-9
FASTEST_RATIO = 2.0

# a ring at 4 GHz or more ran within 0.02 % of its final frequency from 0.3 ns after its start
SHORTEST_SETTLE = 0.3e-9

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

def usable_span(levels, preset):
    from vco import usable_span as pump_span

    keep = levels["vctrl"] >= SPAN_START
    dc = {"vctrl": levels["vctrl"][keep], "up": levels["up"][keep], "dn": levels["down"][keep],
          "id": levels["id"][keep]}
    low, high, _ = pump_span(dc, preset)
    return low, high


def ring_deck(inputs, band, vbp, vbn, name, step, stop):
    """The ring with its bias held and both converters, as parameters.ring_deck has it, but with
    the output converter loaded by the buffer's first stage alone.

    The rest of the buffer and its INVx8 load take a third of the run's CPU time, and without them
    the ring's frequency was the same to six digits at ff (slow end of band 0, band 3 at the
    preset level, band 7 near its fast end).
    """
    vdd = inputs["vdd"]
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))
    return f"""ring with held bias
.include {inputs['header']}
.include {inputs['netlist']}
.include {project_file('spice', 'vco.sp')}
vsupply vdd 0 {{vdd}}
vbpset vbp 0 {vbp:.6f}
vbnset vbn 0 {vbn:.6f}
vctl vctrl 0 0
{bits}
vmid trim 0 {{vdd/2}}
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
nfirst_n first clk_d2s 0 0 nmos_rvt l=20n nfin=2
nfirst_p first clk_d2s vdd vdd pmos_rvt l=20n nfin=2
cw_first first 0 {{0.15f*cap_scale}}
xd2s_div ringp ringn trim clk_div vdd 0 d2s
cw_ringp ringp 0 {{1.0f*cap_scale}}
cw_ringn ringn 0 {{1.0f*cap_scale}}
.ic v(ringp)={vdd} v(ringn)={vdd / 2}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {step:.1e} uic
wrdata {name}.dat v(ringp) v(ringn)
{ngspice.DONE}
.endc
.end
"""


def ring_run(inputs, point, name, settle, stop):
    """Frequency of one (band, vbp, vbn) point measured from `settle` to `stop`, run again at
    the fine step when ngspice stops with too small a time step, as the other benches do."""
    folder = inputs["folder"]
    try:
        ngspice.run(ring_deck(inputs, *point, name, parameters.RING_STEP, stop), name, folder)
    except SimulationError:
        if "Timestep too small" not in (folder / f"{name}.log").read_text():
            raise
        print(f"{name}: time step too small at {parameters.RING_STEP * 1e12:g} ps, "
              f"run again at {parameters.RING_FINE_STEP * 1e12:g} ps")
        ngspice.run(ring_deck(inputs, *point, name, parameters.RING_FINE_STEP, stop), name, folder)
    data = read_wrdata(folder / f"{name}.dat", stop=stop)
    return measure.mean_frequency(data["time"], data["v(ringp)"] - data["v(ringn)"], 0.0, start=settle)


def ring_runs(inputs, points, windows, names):
    """Frequency of each (band, vbp, vbn) point, run one at a time, each with its own
    (settle, stop) window."""
    return np.array([ring_run(inputs, point, name, settle, stop)
                     for point, (settle, stop), name in zip(points, windows, names)])


def guessed_runs(inputs, points, guesses, names, cycles):
    """ring_runs with each window `cycles` guessed cycles of start-up and as many measured, or
    (start-up, measured) cycles for each point."""
    counts = cycles if isinstance(cycles, list) else [cycles] * len(points)
    counts = [count if isinstance(count, tuple) else (count, count) for count in counts]
    windows = [ring_window(guess, settle_cycles=settle, cycles=measured, shortest=SHORTEST_SETTLE)
               for guess, (settle, measured) in zip(guesses, counts)]
    return ring_runs(inputs, points, windows, names)


def window_deck(inputs):
    edge, pulse = WINDOW_EDGE, WINDOW_PULSE
    return f"""lock window, one wide up pulse
.include {inputs['header']}
.include {inputs['netlist']}
{BENCH_DRIVER}
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {edge - 10e-12:.4e} 20p 20p {2e-9 - 20e-12:.4e} 4n)
xref_drv ref_src ref vbench 0 bench_driver
vup up_src 0 pulse(0 {{vdd}} {edge + 10e-12:.4e} 20p 20p {pulse:.4e} 4n)
xup_drv up_src up vbench 0 bench_driver
vdn dn 0 0
xdut ref up dn inwin vdd 0 lockwin
.ic {lockwin.latch_hold("xdut")}
cw_ref ref 0 {{0.5f*cap_scale}}
cw_up up 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_inwin inwin 0 {{0.5f*cap_scale}}
{ngspice.CONTROL}
tran 1p {WINDOW_STOP:.4e} 0 1p
wrdata window.dat v(up) v(xdut.ramp) v(xdut.wide)
{ngspice.DONE}
.endc
.end
"""


def block_simulations(inputs):
    folder = inputs["folder"]
    level, preset_tau = parameters.preset_switch(inputs)
    levels = parameters.bias_levels(inputs)
    low, high = usable_span(levels, level)

    # band table: every band at the preset level, then three whole bands on the grid
    grid = table_grid(low, level, high)
    preset_index = 2

    def point(band, vctrl):
        return band, parameters.level(levels, "vbp", vctrl), parameters.level(levels, "vbn", vctrl)

    # preset frequencies: band 0, then band 7, then the bands between from their guesses
    last = parameters.BANDS - 1
    slowest = ring_runs(inputs, [point(0, level)], [(FIRST_SETTLE, FIRST_STOP)], ["preset_0"])[0]
    fastest = guessed_runs(inputs, [point(last, level)], [FASTEST_RATIO * slowest], [f"preset_{last}"], [2])[0]
    guesses = preset_guesses(slowest, fastest, parameters.BANDS)
    bands = range(1, last)
    between = guessed_runs(inputs, [point(band, level) for band in bands], guesses[1:last],
                           [f"preset_{band}" for band in bands], [2] * len(bands))
    presets = np.concatenate(([slowest], between, [fastest]))

    # three whole bands near the preset level
    # Each run lasts a few cycles of its own. Band 7's guesses come from the tail current, which
    # overstates the spread by up to a third, and the other bands' from band 7's measured points.
    # The ends of the usable range are not run, since the loop never takes vctrl there once the
    # pumps are on (checked on every run below), and the curve is carried on linearly to them.
    currents = np.interp(grid, levels["vctrl"], levels["id"])
    inner = [index for index in range(1, grid.size - 1) if index != preset_index]
    curves = {}
    for band in FULL_BANDS:
        if not curves:
            guesses = curve_guesses(presets[band], currents, currents[preset_index])
        else:
            first = FULL_BANDS[0]
            guesses = ratio_guesses(curves[first], presets[first], presets[band])
        curve = np.full(grid.size, np.nan)
        curve[preset_index] = presets[band]
        curve[inner] = guessed_runs(inputs, [point(band, grid[index]) for index in inner], guesses[inner],
                                    [f"curve_{band}_{index}" for index in inner], [(2, 3)] * len(inner))
        curves[band] = extend_curve(grid, curve)
    table = band_table(grid, curves, presets, preset_index)

    # 5.0 ghz point, measured as the model bench measures it
    band = int(np.argmin(np.abs(presets - TARGET)))
    vctrl = table.vctrl_at(band, TARGET)
    gain_points = parameters.gain_points(levels, band, vctrl)
    gains = parameters.gains(levels, band, vctrl, parameters.ring_frequencies(inputs, gain_points, "gains"))
    impedance = parameters.vbp_impedance(inputs, vctrl)
    pumps = parameters.pump_charges(inputs, levels, vctrl)
    params = parameters.loop_parameters(20, gains, pumps, impedance)
    preset_resistance = preset_tau / params.c1
    release_step = parameters.preset_release(inputs, level)
    ngspice.run(window_deck(inputs), "window", folder)
    data = read_wrdata(folder / "window.dat")
    window = lock_window(data["time"], data["v(up)"], data["v(xdut.ramp)"], data["v(xdut.wide)"],
                         inputs["vdd"] / 2)

    return {"table": table, "params": params, "preset_level": level, "preset_resistance": preset_resistance,
            "limits": (low, high), "band": band, "vctrl": vctrl, "gains": gains, "impedance": impedance,
            "presets": presets, "kp_ratio": params.kp / gains["frequency"], "window": window,
            "release_step": release_step, "levels": levels}


# cocotb run

def cases():
    return CASES + (("stale_band",) if os.environ.get("RELOCK_STALE_BAND") == "1" else ())


def cocotb_group(folder, names, module=MODULE):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                build_dir=folder / "sim_build", test_dir=folder, test_filter=r"\.(" + "|".join(names) + r")$",
                results_xml=str(folder / "results.xml"), extra_env={"RELOCK_DIR": str(folder)},
                log_file=folder / "sim.log")


def run_cocotb(folder, names, sources=None, module=MODULE):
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

    command = [sys.executable, str(BENCHES / "relock.py"), "--cocotb", str(folder), "--module", module,
               "--cases", *names]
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

def pumped_outside(record, span):
    """Why the pumps ran with vctrl outside the measured part of the band table, or None."""
    low, high = pumped_span(record["vctrl"], record["pumps"])
    print(f"vctrl_pumped_v = {low:.4f} to {high:.4f}")
    if low < span[0] or high > span[1]:
        return f"vctrl reached {low:.4f} to {high:.4f} V with the pumps on, outside {span[0]:.4f} to {span[1]:.4f} V"
    return None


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
                limits=list(blocks["limits"]), window=blocks["window"], release_step=blocks["release_step"])

    print("relock: controller RTL (Icarus, cocotb) around the large-signal loop model, "
          "with this corner's block simulations (schematic)")
    print(f"preset_v = {blocks['preset_level']:.4f}")
    print(f"preset_ohm = {blocks['preset_resistance']:.2f}")
    print(f"preset_release_mv = {blocks['release_step'] * 1e3:.3f}")
    print(f"vctrl_lo_v = {blocks['limits'][0]:.4f}")
    print(f"vctrl_hi_v = {blocks['limits'][1]:.4f}")
    measured = (float(table.vctrl[1]), float(table.vctrl[-2]))
    print(f"table_measured_v = {measured[0]:.4f} to {measured[1]:.4f}")
    for band, value in enumerate(blocks["presets"]):
        lowest, highest = table.frequency(band, measured[1]), table.frequency(band, measured[0])
        print(f"band {band}: {lowest / 1e9:.3f} to {highest / 1e9:.3f} GHz over the measured points, "
              f"preset {value / 1e9:.4f} GHz")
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
    print(f"lock_window_ps = {blocks['window'] * 1e12:.1f}")

    outcome = run_cocotb(folder, cases())
    broken = [f"{name}: {message}" for name, message in outcome.items() if message is not None]
    counted = []
    for case in cases():
        path = folder / f"{case}.json"
        if not path.is_file():
            broken.append(f"{case}: no record")
            continue
        record = json.loads(path.read_text())
        outside = pumped_outside(record, measured)
        if outside:
            broken.append(f"{case}: {outside}")
        results = run_figures(record, PERIOD)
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
            counted.append(run)
            print(f"{run['name']} = {run['cycles']}")
            if run["crossing"] is not None:
                print(f"relock_crossing_cycles = {run['crossing']}")
            if "latency" in run:
                print(f"relock_flag_latency_cycles = {run['latency']}")
            else:
                broken.append(f"{case}: {describe(run)}: no lock flag")
            if run["kind"] == "in_band" and run["searches"]:
                broken.append(f"{case}: {describe(run)}: {run['searches']} searches in band")
            if run["kind"] == "new_mode" and run["searches"] != 1:
                broken.append(f"{case}: {describe(run)}: {run['searches']} searches for a new N, one expected")

    for name, (worst, count) in worst_figures(counted).items():
        print(f"worst {name.replace('_cycles', '')}: {worst} cycles over {count} runs")
    print(f"blocks_cpu_s = {blocks_cpu:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if broken:
        print("relock bench failed: " + "; ".join(broken), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--cocotb", type=Path)
    parser.add_argument("--module", default=MODULE)
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    arguments = parser.parse_args()
    if arguments.cocotb is not None:
        cocotb_group(arguments.cocotb, arguments.cases, arguments.module)
        sys.exit(0)
    try:
        main()
    except (SimulationError, UnstableLoop, ValueError, OSError, KeyError) as error:
        print(f"relock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
