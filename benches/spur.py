#!/usr/bin/env python3
"""Reference spur at 5.0 GHz from the detector, both pumps and the bias generator in lock.

The ring is held still here: three delay cells with their inputs tied to the rails load vbp
and vbn with the same gates as the running ring, at a fraction of the cost of a ring that
runs at 5 GHz. Its oscillation puts nothing on vbp and vbn at 250 MHz, so the ripple there
comes from the pumps alone. The ring's gains come from short runs of the bias generator and
the ring at a held vctrl in the chosen band.
"""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bunsync import lockwin, measure, ngspice
from bunsync.blocks import BENCH_DRIVER, core_netlist, preset_level
from bunsync.ripple import deviation_bound, fm_spur_dbc, tone
from bunsync.waveform import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 4e-9
TARGET = 5.0e9

# ring runs
RING_STOP = 6e-9
# a 3 ps bound, and 2 ps for a run that stops on its time step, as the model bench's ring runs
RING_STEPS = (3e-12, 2e-12)
RING_SETTLE = 3e-9
FIT_STEP = 0.025
FIT_REACH = 4

# lock runs: cycles before the window, cycles in it; the ripple and the charge per cycle are
# steady from the second cycle on, since each run starts at the locked levels
# The first reference edge comes 1 ns into the run with cp_en raised 0.5 ns before it, since
# nothing moves before cp_en rises and every nanosecond costs as much as one with edges.
FIRST_EDGE = 1e-9
ENABLE_LEAD = 0.5e-9
SETTLE_CYCLES = 1
WINDOW_CYCLES = 2
FIRST_OFFSETS = (0.0, 10e-12)
OFFSET_LIMIT = 200e-12
OFFSET_TOLERANCE = 0.1e-12
OFFSET_RESOLUTION = 0.3e-12
SEARCH_RUNS = 6
LOCK_STEP = 2e-12


# the lock window inside the core
WINDOW = "xdut.xlockwin"

# the ring's load on the bias lines, added inside the top level's core
HELD_RING = """
* ring held still, one side of each stage on
xheld1 vdd vss held1p held1n vbp vbn vdd vss delay_cell
xheld2 vdd vss held2p held2n vbp vbn vdd vss delay_cell
xheld3 vdd vss held3p held3n vbp vbn vdd vss delay_cell
cw_ring_vctrl vctrl vss {1.0f*cap_scale}
cw_ring_vbp vbp vss {1.0f*cap_scale}
cw_ring_vbn vbn vss {1.0f*cap_scale}
"""


def deck_head(inputs, title, extra=""):
    return "\n".join([title, f".include {inputs['header']}", f".include {inputs['netlist']}",
                      f".include {ROOT / 'spice' / 'vco.sp'}"]) + "\n" + extra + BENCH_DRIVER


def control(tran, saves, data, ic=""):
    return f"""{ic}
{ngspice.CONTROL}
{tran}
wrdata {data} {' '.join(saves)}
{ngspice.DONE}
.endc
.end
"""


# ring at a held vctrl

def bias_levels(inputs):
    body = """
vsupply vdd 0 {vdd}
vctl vctrl 0 0.3
vpd pd 0 0
xbias vctrl vbp vbn pd vdd 0 bias
xstage vdd 0 loadp loadn vbp vbn vdd 0 delay_cell
"""
    deck = deck_head(inputs, "spur bias levels") + body + control(
        "dc vctl 0.15 0.55 0.005", ["v(vbp)", "v(vbn)"], "bias.dat")
    ngspice.run(deck, "bias", inputs["folder"])
    data = read_wrdata(inputs["folder"] / "bias.dat")
    return {"vctrl": data["v-sweep"], "vbp": data["v(vbp)"], "vbn": data["v(vbn)"]}


def ring_deck(inputs, levels, band, vctrl, name, step=RING_STEPS[0]):
    # started from rest with the bias lines at their dc levels, since the whole ring's
    # operating point does not converge at every corner
    vdd = inputs["vdd"]
    vbp = np.interp(vctrl, levels["vctrl"], levels["vbp"])
    vbn = np.interp(vctrl, levels["vctrl"], levels["vbn"])
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))
    body = f"""
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vctl vctrl 0 {vctrl:.5f}
vpd pd 0 0
{bits}
vmid trim 0 {{vdd/2}}
xbias vctrl vbp vbn pd vdd 0 bias
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco

* both converters as load
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
xd2s_div ringp ringn trim clk_div vdd 0 d2s
cw_ringp ringp 0 {{1.0f*cap_scale}}
cw_ringn ringn 0 {{1.0f*cap_scale}}
cw_clk_d2s clk_d2s 0 {{0.5f*cap_scale}}
cw_clk_div clk_div 0 {{0.5f*cap_scale}}
"""
    ic = f".ic v(vbp)={vbp:.5f} v(vbn)={vbn:.5f} v(ringp)={vdd} v(ringn)={vctrl:.5f}"
    tran = f"tran 1p {RING_STOP:.3e} 0 {step:.1e} uic"
    return deck_head(inputs, "spur ring frequency") + body + control(
        tran, ["v(ringp)", "v(ringn)", "v(vbp)", "v(vbn)"], f"{name}.dat", ic)


def ring_points(inputs, levels, points):
    jobs = [(f"ring_b{band}_{vctrl * 1e3:.1f}mv", band, vctrl) for band, vctrl in points]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(ngspice.run_refined,
                               lambda step, job=job: ring_deck(inputs, levels, job[1], job[2], job[0], step),
                               job[0], inputs["folder"], RING_STEPS) for job in jobs]
        for future in futures:
            future.result()
    results = []
    for name, band, vctrl in jobs:
        data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=RING_STOP)
        settled = data["time"] >= RING_SETTLE
        frequency = measure.mean_frequency(data["time"], data["v(ringp)"] - data["v(ringn)"], 0.0,
                                           start=RING_SETTLE)
        results.append({"band": band, "vctrl": vctrl, "frequency": frequency,
                        "vbp": float(np.mean(data["v(vbp)"][settled])),
                        "vbn": float(np.mean(data["v(vbn)"][settled]))})
    return results


def choose_band(inputs, levels, preset):
    """The band whose frequency at the preset level is nearest the target, by bisection.

    The frequency at a fixed vctrl rises with the band code, so the search keeps the two
    codes that bracket the target and picks the nearer one, as the sequencer does.
    """
    table = {}

    def frequency(band):
        if band not in table:
            table[band] = ring_points(inputs, levels, [(band, preset)])[0]
        return table[band]["frequency"]

    low, high = 0, 7
    if frequency(high) <= TARGET:
        return high, table
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < TARGET:
            low = middle
        else:
            high = middle
    if frequency(low) >= TARGET:
        return low, table
    band = low if TARGET - frequency(low) < frequency(high) - TARGET else high
    return band, table


def gains(inputs, levels, band, preset, first):
    """vctrl at the target in the chosen band, and df/dvctrl and df/dvbp there."""
    points = [first] + ring_points(inputs, levels, [(band, preset - FIT_STEP), (band, preset + FIT_STEP)])
    points.sort(key=lambda point: point["vctrl"])
    frequency = np.array([point["frequency"] for point in points])
    # further points towards the target while it lies outside; the frequency falls as vctrl rises
    # At ss_cold band 7 reaches 5.0 GHz about 50 mV below the preset level.
    reach = 1
    while not frequency.min() <= TARGET <= frequency.max() and reach < FIT_REACH:
        reach += 1
        side = reach if frequency.min() > TARGET else -reach
        points += ring_points(inputs, levels, [(band, preset + side * FIT_STEP)])
        points.sort(key=lambda point: point["vctrl"])
        frequency = np.array([point["frequency"] for point in points])
    if not frequency.min() <= TARGET <= frequency.max():
        raise SimulationError(f"band {band} spans {frequency.min() / 1e9:.3f} to {frequency.max() / 1e9:.3f} GHz "
                              f"within {FIT_REACH * FIT_STEP * 1e3:.0f} mV of the preset level, short of the target")
    if (np.diff(frequency) >= 0).any():
        raise SimulationError(f"band {band}: the frequency does not fall as vctrl rises")

    # quadratic through the three points nearest the target
    nearest = sorted(np.argsort(np.abs(frequency - TARGET))[:3])
    vctrl = np.array([points[index]["vctrl"] for index in nearest])
    vbp = np.array([points[index]["vbp"] for index in nearest])
    vbn = np.array([points[index]["vbn"] for index in nearest])
    frequency = frequency[nearest]
    by_vctrl = np.polyfit(vctrl, frequency, 2)
    by_vbp = np.polyfit(vbp, frequency, 2)
    roots = np.roots(by_vctrl - np.array([0, 0, TARGET]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vctrl.min()) & (roots <= vctrl.max())]
    if roots.size != 1:
        raise SimulationError(f"band {band}: no single vctrl for {TARGET / 1e9:.1f} GHz in the fit")
    level = float(roots[0])
    level_vbp = float(np.interp(level, vctrl, vbp))
    return {
        "vctrl": level,
        "vbp": level_vbp,
        "vbn": float(np.interp(level, vctrl, vbn)),
        "kvctrl": float(np.polyval(np.polyder(by_vctrl), level)),
        "kvbp": float(np.polyval(np.polyder(by_vbp), level_vbp)),
        "points": points,
    }


# detector, pumps and bias in lock

def lock_deck(inputs, locked, offset, name, means=lockwin.CORE_MEANS[0]):
    """ref_clk and fb_clk at 250 MHz, fb_clk later by `offset` at the sources.

    cp_en is raised before the first reference edge, so the detector starts from reset
    whatever the operating point left in its latches.
    """
    first = FIRST_EDGE
    stop = first + (SETTLE_CYCLES + WINDOW_CYCLES) * REF_PERIOD
    core = core_netlist(ROOT / "spice" / "bunsync.sp").replace(".ends bunsync_core", HELD_RING + ".ends bunsync_core")
    half = REF_PERIOD / 2
    body = f"""
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {first - 10e-12:.6e} 20p 20p {half - 20e-12:.6e} {REF_PERIOD:.6e})
xref_drv ref_src ref_clk vbench 0 bench_driver
vfb fb_src 0 pulse(0 {{vdd}} {first - 10e-12 + offset:.6e} 20p 20p {half - 20e-12:.6e} {REF_PERIOD:.6e})
xfb_drv fb_src fb_clk vbench 0 bench_driver
ven en_src 0 pwl(0 0 {first - ENABLE_LEAD:.6e} 0 {first - ENABLE_LEAD + 20e-12:.6e} {{vdd}})
xen_drv en_src cp_en vbench 0 bench_driver
xpreset_drv 0 preset vbench 0 bench_driver
rpd pd 0 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rclk_out clk_out 0 1meg
xdut ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync_core
"""
    holds, options = lockwin.core_holds(WINDOW, means)
    ic = (f"{options}.ic v(xdut.vctrl)={locked['vctrl']:.6f} v(xdut.vbp)={locked['vbp']:.6f} "
          f"v(xdut.vbn)={locked['vbn']:.6f} {holds}")
    saves = ["v(ref_clk)", "v(fb_clk)", "v(xdut.vctrl)", "v(xdut.vbp)", "v(xdut.vbn)"]
    tran = f"tran 1p {stop:.6e} 0 {LOCK_STEP * 1e12:g}p"
    deck = deck_head(inputs, "spur detector and pumps in lock", core) + body + control(tran, saves, f"{name}.dat", ic)
    return deck, stop


def lock_run(inputs, locked, offset, name):
    _, stop = lock_deck(inputs, locked, offset, name)
    inputs["means"] = lockwin.run_core(lambda means: lock_deck(inputs, locked, offset, name, means)[0], name,
                                       inputs["folder"], first=inputs.get("means", 0))
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)
    time = data["time"]
    vdd = inputs["vdd"]

    # window of whole reference periods, from mid-cycle to mid-cycle
    window_stop = stop - REF_PERIOD / 2
    window_start = window_stop - WINDOW_CYCLES * REF_PERIOD
    keep = time <= window_stop
    time_window = time[keep]

    ref = measure.crossings(time, data["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb_clk)"], vdd / 2, "rise")
    ref_times, errors = measure.edge_errors(ref[ref > window_start], fb, REF_PERIOD)
    if ref_times.size != WINDOW_CYCLES or np.isnan(errors).any():
        raise SimulationError(f"{name}: {ref_times.size} reference edges in the window, not all with fb_clk")

    vctrl = data["v(xdut.vctrl)"]
    drift = np.interp(window_stop, time, vctrl) - np.interp(window_start, time, vctrl)
    return {
        "offset": offset,
        "edge_offset": float(np.mean(errors)),
        "charge": inputs["c1"] * drift / WINDOW_CYCLES,
        "vctrl": tone(time_window, vctrl[keep], 1 / REF_PERIOD, WINDOW_CYCLES),
        "vbp": tone(time_window, data["v(xdut.vbp)"][keep], 1 / REF_PERIOD, WINDOW_CYCLES),
        "vbn": tone(time_window, data["v(xdut.vbn)"][keep], 1 / REF_PERIOD, WINDOW_CYCLES),
        "level": float(np.interp(window_stop, time, vctrl)),
    }


def locked_phase(inputs, locked):
    """The fb_clk offset at which the net charge into C1 per cycle is zero.

    The slope comes from the first two runs, 10 ps apart, and is kept for every later step,
    because a secant through two close runs amplifies the simulator's error on the drift of
    vctrl. That error is worth up to 0.3 ps at ff, where the charge is not monotonic in the
    offset below that, so the search also stops once two runs of opposite charge lie closer
    than that and keeps the one nearer zero.
    """
    runs = [lock_run(inputs, locked, offset, f"lock_{index}") for index, offset in enumerate(FIRST_OFFSETS)]
    slope = (runs[1]["charge"] - runs[0]["charge"]) / (runs[1]["offset"] - runs[0]["offset"])
    if slope >= 0:
        raise SimulationError(f"net charge into C1 does not fall as fb_clk moves later "
                              f"({runs[0]['charge']:.3e} C to {runs[1]['charge']:.3e} C)")
    while True:
        last = min(runs, key=lambda run: abs(run["charge"]))
        step = -last["charge"] / slope
        if abs(step) < OFFSET_TOLERANCE:
            return last, slope
        early = [run["offset"] for run in runs if run["charge"] > 0]
        late = [run["offset"] for run in runs if run["charge"] < 0]
        if early and late and min(abs(first - second) for first in early for second in late) < OFFSET_RESOLUTION:
            return last, slope
        if len(runs) == SEARCH_RUNS:
            raise SimulationError(f"no locked phase within {SEARCH_RUNS} runs, last step {step * 1e12:.3f} ps")
        offset = last["offset"] + step
        if abs(offset) > OFFSET_LIMIT:
            raise SimulationError(f"locked phase beyond {OFFSET_LIMIT * 1e12:.0f} ps ({offset * 1e12:.1f} ps)")
        runs.append(lock_run(inputs, locked, offset, f"lock_{len(runs)}"))


def loop_capacitor(path):
    found = re.findall(r"^c1\s+vctrl\s+vss\s+\{([0-9.]+)p\*cap_scale\}", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SimulationError(f"{path}: no single c1 on vctrl written as {{Cp*cap_scale}}")
    return float(found[0]) * 1e-12 * float(os.environ["SIGNOFF_CAP_SCALE"])


def main():
    inputs = ngspice.signoff_inputs()
    inputs["c1"] = loop_capacitor(ROOT / "spice" / "bunsync.sp")

    # ring at this corner
    preset = preset_level(inputs)
    levels = bias_levels(inputs)
    band, table = choose_band(inputs, levels, preset)
    locked = gains(inputs, levels, band, preset, table[band])
    ring_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # detector and pumps at the locked phase
    run, slope = locked_phase(inputs, locked)
    deviation = deviation_bound([locked["kvctrl"], locked["kvbp"]], [run["vctrl"], run["vbp"]])
    spur = fm_spur_dbc(deviation, 1 / REF_PERIOD)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print(f"band = {band}")
    print(f"preset_v = {preset:.4f}")
    print(f"locked_vctrl_v = {locked['vctrl']:.4f}")
    print(f"kvco_ghz_per_v = {locked['kvctrl'] / 1e9:.2f}")
    print(f"kvbp_ghz_per_v = {locked['kvbp'] / 1e9:.2f}")
    print(f"icp_ua = {-slope * 1e6:.2f}")
    print(f"locked_offset_ps = {run['edge_offset'] * 1e12 + 0.0:.2f}")
    print(f"ripple_vctrl_mv = {abs(run['vctrl']) * 1e3:.3g}")
    print(f"ripple_vbp_mv = {abs(run['vbp']) * 1e3:.3g}")
    print(f"ripple_vbn_mv = {abs(run['vbn']) * 1e3:.3g}")
    print(f"deviation_mhz = {deviation / 1e6:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"ring_cpu_s = {ring_cpu:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
