#!/usr/bin/env python3
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import relock  # noqa: E402
import spur  # noqa: E402
from bunsync import lockwin, lostref, measure, ngspice, parameters  # noqa: E402
from bunsync.blocks import core_netlist  # noqa: E402
from bunsync.model import UnstableLoop  # noqa: E402
from bunsync.relock import edge_index, save_corner  # noqa: E402
from bunsync.waveform import SimulationError, read_wrdata  # noqa: E402

PERIOD = parameters.PERIOD
N_DIV = 20
TARGET = N_DIV / PERIOD

# drop run: reference edges in lock, the last of them included, then the run stops a little
# after the drop, since the holdover run starts from its vctrl
# The first reference edge comes 1 ns into the run, with cp_en raised 0.5 ns before it, since
# the quiet start costs as much CPU time as the edges.
FIRST_EDGE = 1e-9
ENABLE_LEAD = 0.5e-9
LOCK_EDGES = 3
DROP_TAIL = 1e-9
DROP_STEPS = (3e-12, 2e-12)
DROP_SAVES = ["v(ref_clk)", "v(fb_clk)", "v(cp_en)", "v(xdut.vctrl)", "v(xdut.vbp)", "v(xdut.vbn)", "v(xdut.up)",
              "v(xdut.dn)", "v(phase)"]
STEP_READ = 2e-9
DETECTOR_RESET = 0.2e-9
EDGE_SLOPE = 60
DROP_TOLERANCE = 30e-12

# holdover run, started from the drop run's last vctrl
HOLDOVER_STOP = 2e-6
HOLDOVER_STEP = 5e-9
DRIFT_START = 0.1e-6

# the model's case
RETURN_CYCLES = 500
CASE = "reference_return"
MODULE = "lostref_cases"


def held_core():
    text = core_netlist(ROOT / "spice" / "bunsync.sp")
    return text.replace(".ends bunsync_core", spur.HELD_RING + ".ends bunsync_core")


def ports():
    return """rpd pd 0 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rclk_out clk_out 0 1meg
xpreset_drv 0 preset vbench 0 bench_driver
xdut ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync_core
"""


# drop run

def reference_pwl(first, edges, vdd):
    points = ["0 0"]
    for index in range(edges):
        rise = first + index * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise - 10e-12:.6e} 0", f"{rise + 10e-12:.6e} {vdd}",
                   f"{fall - 10e-12:.6e} {vdd}", f"{fall + 10e-12:.6e} 0"]
    return " ".join(points)


def drop_deck(inputs, locked, offset, gains, trip, step=DROP_STEPS[0], means=lockwin.CORE_MEANS[0]):
    """Detector, pumps and bias generator in lock, then the reference stopped low after its last
    rising edge, and cp_en dropped with the fb_clk edge `trip` (1 is the one paired with the
    last reference edge).

    fb_clk follows the bias lines from the last reference edge on, with the ring's gains
    to vbn and vbp at 5.0 GHz, because the detector's dn pulse slows the ring by a fifth
    through vbp and so delays the edge on which refmon trips by about a nanosecond.
    """
    vdd = inputs["vdd"]
    first = FIRST_EDGE
    last = first + (LOCK_EDGES - 1) * PERIOD
    fb_start = first + offset
    drop = LOCK_EDGES - 1 + trip - 1
    stop = first + (drop + 1) * PERIOD + DROP_TAIL
    cycles = f"(({TARGET:.6e}*(time-{fb_start:.6e})+v(phase))/{N_DIV})"
    deviation = (f"{gains['kn']:.6e}*(v(xdut.vbn)-{locked['vbn']:.6f})"
                 f"+{gains['kp']:.6e}*(v(xdut.vbp)-{locked['vbp']:.6f})")
    body = f"""
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vref ref_src 0 pwl({reference_pwl(first, LOCK_EDGES, vdd)})
xref_drv ref_src ref_clk vbench 0 bench_driver

* ring and dividers: phase against the 5.0 GHz ramp in ring cycles, free after the last reference edge
bphase 0 phase i=u(time-{last:.6e})*({deviation})
cphase phase 0 1
bfb fb_src 0 v={vdd}*0.5*(1+tanh({EDGE_SLOPE}*sin(2*3.141592653589793*{cycles})))
xfb_drv fb_src fb_clk vbench 0 bench_driver

* cp_en: up before the first reference edge, down with fb_clk's edge {trip}
ven en_rise 0 pwl(0 0 {first - ENABLE_LEAD:.6e} 0 {first - ENABLE_LEAD + 20e-12:.6e} {vdd})
bdrop en_src 0 v=v(en_rise)*0.5*(1-tanh({2 * math.pi * EDGE_SLOPE:.4f}*({cycles}-{drop})))
xen_drv en_src cp_en vbench 0 bench_driver
{ports()}"""
    holds, options = lockwin.core_holds(spur.WINDOW, means)
    ic = (f"{options}.ic v(xdut.vctrl)={locked['vctrl']:.6f} v(xdut.vbp)={locked['vbp']:.6f} "
          f"v(xdut.vbn)={locked['vbn']:.6f} v(phase)=0 {holds}")
    tran = f"tran 1p {stop:.6e} 0 {step:.1e}"
    deck = spur.deck_head(inputs, "lost reference drop", held_core()) + body + spur.control(
        tran, DROP_SAVES, "drop.dat", ic)
    return deck, stop


def drop_run(inputs, locked, offset, gains, trip):
    _, stop = drop_deck(inputs, locked, offset, gains, trip)
    inputs["means"] = lockwin.run_core(
        lambda means, step: drop_deck(inputs, locked, offset, gains, trip, step, means)[0], "drop", inputs["folder"],
        DROP_STEPS)
    data = read_wrdata(inputs["folder"] / "drop.dat", stop=stop)
    time, vdd = data["time"], inputs["vdd"]
    ref_rises = measure.crossings(time, data["v(ref_clk)"], vdd / 2, "rise")
    ref_falls = measure.crossings(time, data["v(ref_clk)"], vdd / 2, "fall")
    fb_rises = measure.crossings(time, data["v(fb_clk)"], vdd / 2, "rise")
    en_falls = measure.crossings(time, data["v(cp_en)"], vdd / 2, "fall")
    if ref_rises.size != LOCK_EDGES or ref_falls.size != LOCK_EDGES:
        raise SimulationError(f"drop run: {ref_rises.size} rising and {ref_falls.size} falling reference edges, "
                              f"{LOCK_EDGES} of each expected")
    if en_falls.size != 1:
        raise SimulationError(f"drop run: cp_en fell {en_falls.size} times, once expected")

    last, paired = lostref.last_reference(ref_rises, fb_rises, PERIOD)
    index = paired + trip - 1
    if index >= fb_rises.size:
        raise SimulationError(f"drop run: {fb_rises.size - paired} fb_clk edges from the last reference edge, "
                              f"the drop needs {trip}")
    drop = float(en_falls[0])
    if abs(drop - fb_rises[index]) > DROP_TOLERANCE:
        raise SimulationError(f"drop run: cp_en fell {(drop - fb_rises[index]) * 1e12:.1f} ps from fb_clk edge {trip}")
    if stop - drop < STEP_READ:
        raise SimulationError(f"drop run: ends {(stop - drop) * 1e9:.2f} ns after the drop")

    # the detector's outputs once the drop has reset it
    after = time > drop + DETECTOR_RESET
    glitch = max(float(np.max(data[name][after])) for name in ("v(xdut.up)", "v(xdut.dn)"))

    vctrl = data["v(xdut.vctrl)"]
    phase = lostref.value_at(time, data["v(phase)"], fb_rises[index])
    return {"ref_rises": ref_rises, "ref_falls": ref_falls, "fb_rises": fb_rises, "last": last, "drop": drop,
            "stop": stop, "locked_offset": float(fb_rises[paired] - last),
            "locked_drift": lostref.value_at(time, vctrl, ref_rises[-1]) - lostref.value_at(time, vctrl, ref_rises[-2]),
            "vctrl_last": lostref.value_at(time, vctrl, last),
            "vctrl_drop": lostref.value_at(time, vctrl, drop + STEP_READ),
            "end": {name: float(data[f"v(xdut.{name})"][-1]) for name in ("vctrl", "vbp", "vbn")},
            "glitch": glitch, "fb_delay": -phase / TARGET}


# holdover run

def holdover_deck(inputs, state, means=lockwin.CORE_MEANS[0]):
    # fb_clk is held low, so that ngspice can take long steps. With cp_en low the detector
    # holds up and dn low whatever fb_clk does, which the drop run shows on its last edge.
    body = f"""
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
xref_drv 0 ref_clk vbench 0 bench_driver
xen_drv 0 cp_en vbench 0 bench_driver
xfb_drv 0 fb_clk vbench 0 bench_driver
{ports()}"""
    # the bias lines are given too, since at ff the operating point from vctrl alone ends in NaN
    holds, options = lockwin.core_holds(spur.WINDOW, means)
    ic = options + ".ic " + " ".join([f"v(xdut.{name})={value:.7f}" for name, value in state.items()] + [holds])
    saves = ["v(xdut.vctrl)", "v(xdut.vbp)"]
    tran = f"tran 1n {HOLDOVER_STOP:.6e} 0 {HOLDOVER_STEP:.3e}"
    return spur.deck_head(inputs, "lost reference holdover", held_core()) + body + spur.control(
        tran, saves, "holdover.dat", ic)


def holdover_run(inputs, state):
    lockwin.run_core(lambda means: holdover_deck(inputs, state, means), "holdover", inputs["folder"],
                     first=inputs.get("means", 0))
    data = read_wrdata(inputs["folder"] / "holdover.dat", stop=HOLDOVER_STOP)
    time = data["time"]
    vctrl_slope, vctrl_rms = lostref.drift(time, data["v(xdut.vctrl)"], DRIFT_START, HOLDOVER_STOP)
    vbp_slope, vbp_rms = lostref.drift(time, data["v(xdut.vbp)"], DRIFT_START, HOLDOVER_STOP)
    return {"vctrl": vctrl_slope, "vctrl_rms": vctrl_rms, "vbp": vbp_slope, "vbp_rms": vbp_rms}


def locked_offset(inputs):
    """fb_clk's offset at its source for no net charge into C1, from the comparisons that
    parameters.pump_charges ran behind and ahead of the reference.

    The spur bench searches for it with runs of its own. The drop needs it only to a few
    picoseconds, which leaves vctrl within a few microvolts a cycle of lock.
    """
    _, pumps = parameters.core_body()
    charges = []
    for label in ("lag", "lead"):
        data = read_wrdata(inputs["folder"] / f"compare_{label}.dat")
        rows = parameters._comparisons(data, inputs["vdd"], pumps)[1:]
        charges.append(float(np.mean([row["charge"]["vctrl"] for row in rows])))
    offsets = [parameters.COMPARE_OFFSET, -parameters.COMPARE_OFFSET]
    return lostref.zero_charge_offset(offsets, charges)


# trip edge from the reference monitor's RTL

def trip_from_rtl(folder, ref_rises, ref_falls, fb_rises):
    """The fb_clk edge on which bunsync_refmon trips, with twelve locked cycles ahead of the
    given edges so that it is armed and in lock when they start."""
    lead = 12
    offset = fb_rises[np.argmin(np.abs(fb_rises - ref_rises[0]))] - ref_rises[0]
    early = lostref.locked_edges(lead, PERIOD, offset, ref_rises[0] - lead * PERIOD)
    shift = 2 * PERIOD - early[0][0]
    rises, falls, fb = (np.concatenate((before, after)) + shift
                        for before, after in zip(early, (ref_rises, ref_falls, fb_rises)))
    arm = 4.3 * PERIOD
    trip = lostref.refmon_trip(rises, falls, fb, arm, folder)
    return lostref.trip_edge(rises, fb, trip, PERIOD)


def main():
    start = time.monotonic()
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]
    inputs["c1"] = spur.loop_capacitor(ROOT / "spice" / "bunsync.sp")

    # the one extraction at this corner
    blocks = relock.block_simulations(inputs)
    blocks_cpu = relock.cpu_seconds()
    levels, vctrl = blocks["levels"], blocks["vctrl"]
    gains = blocks["gains"]
    locked = {"vctrl": vctrl, "vbp": parameters.level(levels, "vbp", vctrl),
              "vbn": parameters.level(levels, "vbn", vctrl)}

    # the locked phase from the extraction's two comparisons
    offset = locked_offset(inputs)

    # the drop edge from the RTL, checked again on the drop run's own edges
    ideal = lostref.locked_edges(LOCK_EDGES, PERIOD, offset, FIRST_EDGE)
    fb_ideal = np.concatenate((ideal[2], ideal[2][-1] + PERIOD * np.arange(1, 8)))
    trip = trip_from_rtl(folder / "rtl_ideal", ideal[0], ideal[1], fb_ideal)
    drop = drop_run(inputs, locked, offset, gains, trip)
    replayed = trip_from_rtl(folder / "rtl_replay", drop["ref_rises"], drop["ref_falls"], drop["fb_rises"])
    if replayed != trip:
        raise SimulationError(f"refmon trips on fb_clk edge {replayed} of the drop run, {trip} of ideal edges")

    step = drop["vctrl_drop"] - drop["vctrl_last"]
    kvco = gains["kv"]
    held_change = lostref.frequency_change(drop["end"]["vctrl"] - drop["vctrl_last"], kvco, TARGET)
    drop_cpu = relock.cpu_seconds()

    # holdover
    holdover = holdover_run(inputs, drop["end"])
    after_drop = drop["stop"] - drop["drop"]
    holdover_cpu = relock.cpu_seconds()

    print("lostref: detector, pumps, bias generator, preset switch (off), C1 and C2 on transistors "
          "(schematic), fb_clk from the ring's gains after the stop; relock from the model around the RTL")
    print(f"band_5g = {blocks['band']}")
    print(f"vctrl_5g_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.2f}")
    print(f"kn_ghz_per_v = {gains['kn'] / 1e9:.2f}")
    print(f"kp_ghz_per_v = {gains['kp'] / 1e9:.2f}")
    print(f"locked_source_offset_ps = {offset * 1e12:.2f}")
    print(f"locked_offset_ps = {drop['locked_offset'] * 1e12:.2f}")
    print(f"locked_vctrl_uv_per_cycle = {drop['locked_drift'] * 1e6:.2f}")
    print(f"fb_edges_to_drop = {trip}")
    print(f"drop_after_last_ref_ns = {(drop['drop'] - drop['last']) * 1e9:.3f}")
    print(f"drop_fb_delay_ps = {drop['fb_delay'] * 1e12:.1f}")
    print(f"detector_after_drop_mv = {drop['glitch'] * 1e3:.2f}")
    print(f"drop_vctrl_mv = {step * 1e3:.3f}")
    print(f"drop_freq_pct = {100 * lostref.frequency_change(step, kvco, TARGET):.3f}")
    print(f"held_freq_pct = {100 * held_change:.3f}")
    print(f"holdover_window_start_us = {(after_drop + DRIFT_START) * 1e6:.3f}")
    print(f"holdover_window_stop_us = {(after_drop + HOLDOVER_STOP) * 1e6:.3f}")
    print(f"holdover_vctrl_uv_per_us = {holdover['vctrl']:.4f}")
    print(f"holdover_vctrl_fit_rms_uv = {holdover['vctrl_rms'] * 1e6:.4f}")
    print(f"holdover_vbp_uv_per_us = {holdover['vbp']:.4f}")
    print(f"holdover_ppm_per_us = {lostref.frequency_change(holdover['vctrl'] * 1e-6, kvco, TARGET) * 1e6:.4f}")
    print(f"blocks_cpu_s = {blocks_cpu:.0f}")
    print(f"drop_cpu_s = {drop_cpu - blocks_cpu:.0f}")
    print(f"holdover_cpu_s = {holdover_cpu - drop_cpu:.0f}")

    # the model around the RTL
    params, table = blocks["params"], blocks["table"]
    save_corner(folder / "corner.json", table, params, preset_level=blocks["preset_level"],
                preset_resistance=blocks["preset_resistance"], kp_ratio=blocks["kp_ratio"],
                limits=list(blocks["limits"]), window=blocks["window"], release_step=blocks["release_step"])
    (folder / "holdover.json").write_text(json.dumps({"cycles": RETURN_CYCLES, "drift": holdover["vctrl"]}))
    outcome = relock.run_cocotb(folder, [CASE], module=MODULE)
    broken = [f"{name}: {message}" for name, message in outcome.items() if message is not None]
    if CASE not in outcome:
        broken.append(f"{CASE}: no result")
    record = json.loads((folder / f"{CASE}.json").read_text())
    events = json.loads((folder / f"{CASE}_events.json").read_text())
    if broken:
        raise SimulationError("; ".join(broken + record["problems"]))

    times = np.asarray(record["ref_times"])
    errors = np.array([np.nan if value is None else value for value in record["errors"]])
    cycles, latency = lostref.return_relock(times, errors, record["frequencies"], N_DIV, events["returned"],
                                            events["flag"], PERIOD)
    model_trip = lostref.trip_edge(times[times <= events["last"] + 1e-12], events["fb_edges"], events["drop"], PERIOD)
    model_step = events["held_vctrl"] - record["vctrl"][edge_index(times, events["last"])]
    print(f"return_holdover_us = {RETURN_CYCLES * PERIOD * 1e6:.2f}")
    print(f"model_fb_edges_to_drop = {model_trip}")
    print(f"model_drop_vctrl_mv = {model_step * 1e3:.3f}")
    print(f"return_vctrl_v = {events['return_vctrl']:.5f}")
    print(f"ref_return_relock_cycles = {cycles}")
    print(f"ref_return_flag_latency_cycles = {latency}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {relock.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, UnstableLoop, measure.NotLocked, ValueError, OSError, KeyError) as error:
        print(f"lostref bench failed: {error}", file=sys.stderr)
        sys.exit(1)
