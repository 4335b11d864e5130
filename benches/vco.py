#!/usr/bin/env python3
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from bunsync import measure, ngspice
from bunsync.blocks import loaded_ring, preset_level
from bunsync.waveform import SimulationError, read_wrdata

BANDS = range(8)
ID_FLOOR = 0.25
COUNT_WINDOW = 32

# dc sweep of vctrl, wide enough to hold the usable range at every corner
SWEEP_START = 0.15
SWEEP_STOP = 0.6
SWEEP_STEP = 0.005

# Each band runs twice, each run from its own operating point. vbn falls by slewing on the bias
# amplifier's output whatever the ramp (about 50 mV/ns at ss, 70 at ss_cold, 100 at tt and 180 at ff
# with vctrl stepped to the top), and most steeply just above the low end. The lower run therefore
# steps vctrl from under the low end to the top and lets vbn slew until it should have passed the
# preset point. VBN_SLEW sets the first pair's lower runs, and the later ones take the slew that
# those runs gave. Every period is placed by its own vbn, so the lag costs nothing. The upper run
# starts under the preset point, or under where the lower run ended if that lies lower, and ramps to
# the top at a rate and time step set by the band's frequency, since the slow bands run below 1 GHz
# at the top and need few steps.
VBN_MARGIN = 0.04
RAMP_MARGIN = 0.02
MIN_MARGIN = 0.002
EDGE_START = 0.3e-9
SETTLE = 0.5e-9
JUMP = 50e-12
VBN_SLEW = 45e6
STEP = 2e-12

# The lower run holds its start until this many periods of the band have passed EDGE_START, so
# that three-period averages reach under the low end, and runs on for LAG_PERIODS of the band at
# the preset point after vbn should have passed it, since a period is placed at its middle. A
# slow band runs only one or two periods in SETTLE at tt, and at ss_cold band 0's last period
# lay 34 mV under the preset point without the lag.
HOLD_PERIODS = 4
LAG_PERIODS = 2

OVERLAP = 0.04
JOIN_GAP = 0.002
JOIN_SKIP = 3
RAMP_MARGIN_TOP = 0.03
TOP_GRID = 0.01
TOP_LAG = 0.8e-9
# vbn's lag near the top grows as the bias amplifier slows, to about 1.2 ns at ss, where the lower
# runs' vbn slewed at half its rate at tt, so TOP_LAG grows by TOP_LAG_SLEW over that slew
TOP_LAG_SLEW = 100e6
TOP_CYCLES = 2.5
TOP_SPACING = 15e-3
TOP_RATE = 50e6
TOP_MIN_RATE = 20e6
TOP_SETTLE_CYCLES = 3
STEPS_PER_CYCLE = 50
MIN_STEPS_PER_CYCLE = 45

# Longer bounds stop on too small a step at the bias generator's pdb at tt, and at ff from
# 2.8 ps (note "Step bound of the vco bench's ramps"). Every ring run therefore falls back to
# finer bounds down to STEP when it stops that way.
MAX_STEP = 5e-12

# at ff runs at the 2 ps bound stopped on too small a step at their very last time point, so the
# last retry runs at a finer bound
LAST_STEP = 1.5e-12

# power is read from a run held at the 5 ghz point, since the bias generator's supply current
# follows the ramp rate
POWER_SETTLE = 0.6e-9
POWER_STOP = 1.6e-9

PROBE_CURRENT = 1e-6
CSV_POINTS = 21

# the ring's gain flattens where its tails run out of drain voltage, near the pumps' own
# low end, so the range also starts where every band keeps this share of its gain at the
# preset point
GAIN_FLOOR = 0.25
GAIN_GRID = 0.005

# A runaway loop leaves the sink on, which pulls vctrl towards ground (below 0.15 V it acts as
# a resistor, and at 0.05 V it still draws a quarter of x*i_d). The ring saturates once vbp
# bottoms out, about 0.1 V below the pumps' low end, so any floor under that gives the same
# reach; 0.05 V is the level of the first loop's reach check.
REACH_FLOOR = 0.05
REACH_BAND = 7

# the reach run holds vctrl at the floor and starts with vbp and vbn at their dc levels there,
# because from rest vbn takes over 20 ns to slew to them
REACH_SETTLE = 0.7e-9
REACH_STOP = 2.2e-9


def header(inputs):
    return (
        f".include {inputs['header']}\n"
        f".include {inputs['netlist']}\n"
        f".include {Path.cwd() / 'spice' / 'vco.sp'}\n"
    )


def dc_deck(inputs, probe, name=None, start=SWEEP_START, stop=SWEEP_STOP):
    vdd = inputs["vdd"]
    data = inputs["folder"] / f"{name or ('dc_probe' if probe else 'dc_bias')}.txt"
    return f"""vco bench, bias and pump sweep
{header(inputs)}
vsup vdd 0 {vdd}
vbiassup vddb 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 0.3
xbias vctrl vbp vbn pd vddb 0 bias
ivbp vbp 0 {PROBE_CURRENT if probe else 0}

* one stage held switched, its tail is i_d
vtail cellvss 0 0
xcell vdd 0 cellp celln vbp vbn vdd cellvss delay_cell

* pump sourcing into vctrl, then sinking from it
vupout upout vctrl 0
xup vdd 0 0 vdd upout vbn vbp vdd 0 cp
vdnout dnout vctrl 0
xdn 0 vdd vdd 0 dnout vbn vbp vdd 0 cp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vctrl {start:.3f} {stop:.3f} {SWEEP_STEP}
wrdata {data} v(vbp) v(vbn) i(vtail) i(vupout) i(vdnout) i(vbiassup)
echo bunsync: analysis done
.endc
.end
"""


@dataclass
class Ramp:
    """Corners of a pwl vctrl in (time, level) pairs, the run's time step, and where its periods start."""
    points: list
    step: float
    edges_from: float

    @property
    def end(self):
        return self.points[-1][0]

    def source(self):
        return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level:.4f}" for time, level in self.points) + ")"


def picoseconds(time):
    # whole picoseconds, so that the deck and the reader agree on the end of the run
    return round(time * 1e12) * 1e-12


def run_end(time, step):
    """The first time at or after `time` that lies half a step past a whole number of steps, to 0.1 ps.

    ngspice stopped on too small a step at the very end of band 6's upper run at ff with its end on
    the 2 ps grid (5.196, 5.198 and 5.200 ns) and ran through with the end between steps (5.1985
    and 5.199 ns). Band 4's lower run there still stopped that way with its end between steps, which
    the retry at LAST_STEP covers.
    """
    return round((np.ceil(time / step - 0.5 - 1e-6) + 0.5) * step * 1e13) * 1e-13


def ramp_start(dc, low):
    """Lowest vctrl under the low end at which vbn lies no more than VBN_MARGIN above its level there."""
    fine = np.arange(low, low - RAMP_MARGIN - 1e-9, -0.0005)
    vbn = np.interp(fine, dc["vctrl"], dc["vbn"])
    inside = np.flatnonzero(vbn <= np.interp(low, dc["vctrl"], dc["vbn"]) + VBN_MARGIN)
    inside = inside[: np.argmax(np.diff(np.append(inside, -2)) != 1) + 1]
    return float(min(fine[inside[-1]], low - MIN_MARGIN))


def lower_ramp(dc, start, preset, top, step=STEP, period=None, vdd=None, slew=VBN_SLEW):
    """Hold at start, then a step to top, for as long as vbn needs at `slew` to pass the preset point.

    Given the band's expected period at start, the hold lasts HOLD_PERIODS of them after EDGE_START,
    and the run goes on for LAG_PERIODS of the band at the preset point, scaled from that period by speed.
    """
    hold, lag = SETTLE, 0.0
    if period is not None:
        hold = picoseconds(max(SETTLE, EDGE_START + HOLD_PERIODS * period))
        lag = LAG_PERIODS * period * speed(dc, start, vdd) / speed(dc, preset, vdd)
    fall = np.interp(start, dc["vctrl"], dc["vbn"]) - np.interp(preset, dc["vctrl"], dc["vbn"])
    end = run_end(hold + JUMP + fall / slew + lag, step)
    return Ramp([(0.0, start), (hold, start), (picoseconds(hold + JUMP), top), (end, top)], step, EDGE_START)


def upper_ramp(begin, high, frequency, share, lag=TOP_LAG):
    """Ramp from begin past high for a band that runs at `frequency` at begin and share(v) of that at v.

    The rate keeps about TOP_SPACING of vctrl between periods as the band slows, within TOP_MIN_RATE
    and TOP_RATE. vbn
    lags the ramp by up to `lag` near the top, and the run goes on for TOP_CYCLES periods after
    that, so that whole periods lie above the usable range.
    """
    settle = picoseconds(max(SETTLE, TOP_SETTLE_CYCLES / frequency))
    step = round(min(MAX_STEP, max(STEP, 1 / (STEPS_PER_CYCLE * frequency))) * 1e13) * 1e-13
    levels = np.append(np.arange(begin, high + RAMP_MARGIN_TOP, TOP_GRID), high + RAMP_MARGIN_TOP)
    middle = (levels[1:] + levels[:-1]) / 2
    rate = np.clip(TOP_SPACING * frequency * share(middle), TOP_MIN_RATE, TOP_RATE)
    times = settle + np.concatenate(([0.0], np.cumsum(np.diff(levels) / rate)))
    at_high = np.interp(high, levels, times)
    end = run_end(at_high + lag + TOP_CYCLES / (frequency * float(share(high))), step)
    if times[-1] > end:
        levels = np.append(levels[times < end], np.interp(end, times, levels))
        times = np.append(times[times < end], end)
    points = [(0.0, begin)] + [(picoseconds(time), level) for time, level in zip(times, levels)]
    if points[-1][0] < end:
        points.append((end, levels[-1]))
    return Ramp(points, step, settle)


def speed(dc, vctrl, vdd):
    """The ring's frequency at vctrl up to a factor that each band sets: tail current over swing.

    It reads the top of the range 15 to 20 % fast against a band's own periods at tt and at slow and cold.
    """
    return np.interp(vctrl, dc["vctrl"], dc["id"]) / (vdd - vctrl)


def speed_share(dc, vdd, begin):
    return lambda vctrl: speed(dc, vctrl, vdd) / speed(dc, begin, vdd)


def shortest_period(band, fastest):
    """A band's shortest period in its lower run, from the fastest periods of the two slowest bands run so far.

    The band capacitors add to the ring's load in equal steps, so a band's shortest period lies on
    the line through those of the bands above it. None until two bands have run.
    """
    measured = sorted(fastest)
    if len(measured) < 2:
        return None
    slow, next_slow = measured[0], measured[1]
    return 1 / fastest[slow] + (slow - band) * (1 / fastest[slow] - 1 / fastest[next_slow])


def lower_step(band, fastest):
    """Time step of a band's lower run: STEPS_PER_CYCLE steps to its shortest period, and STEP in the two fastest bands."""
    period = shortest_period(band, fastest)
    if period is None:
        return STEP
    return round(min(MAX_STEP, max(STEP, period / STEPS_PER_CYCLE)) * 1e13) * 1e-13


def refinements(step):
    """Step bounds for a ring run: its own, then finer ones down to STEP, then LAST_STEP."""
    return sorted({step, *(bound for bound in (0.7 * step, 0.5 * step) if bound > STEP), STEP, LAST_STEP},
                  reverse=True)


def dc_levels(dc, vctrl):
    return float(np.interp(vctrl, dc["vctrl"], dc["vbp"])), float(np.interp(vctrl, dc["vctrl"], dc["vbn"]))


def ramp_deck(inputs, band, ramp, name, dc, means, step):
    return ring_deck(inputs, band, ramp.source(), ramp.end, step, name, means, dc_levels(dc, ramp.points[0][1]))


# At ss_cold ngspice finds no operating point for some bands at some levels of vctrl (band 1 at
# the lower run's start), with "singular matrix" at the band capacitors' inner nodes. Gmin
# stepping from the start found it there, so a ring run whose operating point fails is run again
# that way, and then with vbp and vbn also set near their DC levels.
OP_MEANS = ((), ("noopiter",), ("noopiter", "nodeset"))


def operating_point_lines(means, levels):
    """Option and .nodeset lines of a ring deck for means, with levels the DC (vbp, vbn) at its start."""
    unknown = set(means) - {"noopiter", "nodeset"}
    if unknown:
        raise ValueError(f"unknown operating-point means {sorted(unknown)}")
    lines = []
    if "noopiter" in means:
        lines.append(".options noopiter")
    if "nodeset" in means:
        if levels is None:
            raise ValueError("a .nodeset needs the DC levels of vbp and vbn")
        lines.append(f".nodeset v(vbp)={levels[0]:.5f} v(vbn)={levels[1]:.5f}")
    return "".join(line + "\n" for line in lines)


def run_ring(deck_at, name, folder, steps):
    """Runs deck_at(means, step) with each of OP_MEANS in turn while the operating point fails,
    each refined on a failed time step."""
    for position, means in enumerate(OP_MEANS):
        try:
            return ngspice.run_refined(partial(deck_at, means), name, folder, steps)
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if position + 1 == len(OP_MEANS) or not log.is_file() or \
                    not ngspice.operating_point_failed(log.read_text(errors="replace")):
                raise
        print(f"{name}: no operating point with {' and '.join(means) or 'the default means'}, "
              f"run again with {' and '.join(OP_MEANS[position + 1])}")


def run_rings(jobs, folder):
    """Runs (deck_at, name, steps) jobs two at a time through run_ring."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_ring, deck_at, name, folder, steps) for deck_at, name, steps in jobs]
        for run in runs:
            run.result()


def ring_deck(inputs, band, source, end, step, name, means=(), levels=None):
    vdd = inputs["vdd"]
    return f"""vco bench, band {band}, {name}
{header(inputs)}
{loaded_ring(vdd, band, source)}
{operating_point_lines(means, levels)}.ic v(xvco.n1p)={vdd} v(xvco.n1n)={vdd / 2}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step * 1e12:.1f}p {end * 1e9:.4f}n 0 {step * 1e12:.1f}p
wrdata {inputs["folder"] / f"{name}.txt"} v(outp) v(outn) v(vctrl) v(vbp) v(vbn) i(vring) i(vbiassup)
echo bunsync: analysis done
.endc
.end
"""


def reach_deck(inputs, levels):
    vdd = inputs["vdd"]
    vbp = np.interp(REACH_FLOOR, levels["vctrl"], levels["vbp"])
    vbn = np.interp(REACH_FLOOR, levels["vctrl"], levels["vbn"])
    return f"""vco bench, band {REACH_BAND} at the floor
{header(inputs)}
{loaded_ring(vdd, REACH_BAND, REACH_FLOOR)}
.ic v(vbp)={vbp:.5f} v(vbn)={vbn:.5f} v(xvco.n1p)={vdd} v(xvco.n1n)={vdd / 2}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {STEP * 1e12:g}p {REACH_STOP * 1e9:g}n 0 {STEP * 1e12:g}p uic
wrdata {inputs["folder"] / "reach.txt"} v(outp) v(outn) v(vctrl) v(vbp) v(vbn)
echo bunsync: analysis done
.endc
.end
"""


def read_dc(path):
    data = read_wrdata(path)
    return {
        "vctrl": data["v-sweep"] if "v-sweep" in data else data["time"],
        "vbp": data["v(vbp)"],
        "vbn": data["v(vbn)"],
        "id": np.abs(data["i(vtail)"]),
        "up": data["i(vupout)"],
        "dn": -data["i(vdnout)"],
        "ibias": -data["i(vbiassup)"],
    }


def usable_span(dc, preset):
    # x is the pump's own ratio at the preset point; each direction is held to it
    x = np.interp(preset, dc["vctrl"], (dc["up"] + dc["dn"]) / 2 / dc["id"])
    if not np.isfinite(x) or x <= 0:
        raise SimulationError(f"pump ratio at preset is {x}")
    if (dc["up"] <= 0).any() or (dc["dn"] <= 0).any():
        low = dc["vctrl"][(dc["up"] <= 0) | (dc["dn"] <= 0)]
        raise SimulationError(f"a pump runs backwards at vctrl {low[0]:.3f} V")
    # the pumps alone match up to where the ring hardly runs, so the range also ends where i_d
    # falls below a fraction of its preset value
    floor = ID_FLOOR * np.interp(preset, dc["vctrl"], dc["id"])
    keep = np.flatnonzero(dc["id"] >= floor)
    keep = keep[: np.argmax(np.diff(np.append(keep, -2)) != 1) + 1]
    low, high = measure.usable_range(dc["vctrl"][keep], dc["up"][keep], dc["dn"][keep], x * dc["id"][keep])
    if not low <= preset <= high:
        raise SimulationError(f"preset {preset:.3f} V lies outside the usable range {low:.3f} to {high:.3f} V")
    return low, high, float(x)


def periods(path, stop_time, dc, settle, minimum=20):
    data = read_wrdata(path, stop=stop_time)
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > settle]
    if edges.size < minimum:
        raise SimulationError(f"{path}: {edges.size} rising edges, the ring did not oscillate")
    mid = (edges[1:] + edges[:-1]) / 2
    if dc is None:
        return data, edges, np.interp(mid, t, data["v(vctrl)"]), 1 / np.diff(edges)

    # The amplifier drives the tails' gates on vbn with a time constant of a few ns, so vbn
    # lags the ramp by tens of millivolts of vctrl. Each period is placed at the vctrl that
    # gives its mean vbn at DC, which the ring follows within a period.
    order = np.argsort(dc["vbn"])
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (data["v(vbn)"][1:] + data["v(vbn)"][:-1]) / 2)])
    vbn = np.diff(np.interp(edges, t, area)) / np.diff(edges)
    if vbn.min() < dc["vbn"].min() or vbn.max() > dc["vbn"].max():
        raise SimulationError(f"{path}: vbn leaves the span of the DC sweep")
    vctrl = np.interp(vbn, dc["vbn"][order], dc["vctrl"][order])
    return data, edges, vctrl, 1 / np.diff(edges)


def vbn_slew(path, ramp, level):
    """Mean rate at which vbn fell in a lower run from the step to `level`, or to the run's end if it stayed above."""
    data = read_wrdata(path, stop=ramp.end)
    t, vbn = data["time"], data["v(vbn)"]
    jump = ramp.points[1][0]
    top = np.interp(jump, t, vbn)
    under = np.flatnonzero((t > jump) & (vbn <= level))
    end = t[under[0]] if under.size else ramp.end
    fall = top - np.interp(end, t, vbn)
    if not fall > 0 or not end > jump:
        raise SimulationError(f"{path}: vbn did not fall after the step")
    return float(fall / (end - jump))


def run_periods(path, ramp, dc, minimum=20):
    """Each period of a ramp run at the vctrl that gives its vbn at DC, with its frequency."""
    _, _, vctrl, freq = periods(path, ramp.end, dc, ramp.edges_from, minimum)
    return vctrl, freq


def gain_floor(periods, low, preset, name):
    """Lowest vctrl from which the band's gain stays above GAIN_FLOOR of its gain at preset."""
    vctrl, freq = periods

    # only the gain below the preset point counts, so the grid ends one step above it
    grid = np.arange(low, preset + 1.5 * GAIN_GRID, GAIN_GRID)
    high = grid[-1]
    if vctrl.min() > grid[0] or vctrl.max() < grid[-1]:
        raise SimulationError(f"{name}: the periods do not cover {low:.3f} to {high:.3f} V")

    # three-period average against noise in single periods, from the last period below the
    # range to the first above it, since vbn still settles in the ramp's first periods
    kernel = np.ones(3) / 3
    vctrl = np.convolve(vctrl, kernel, "valid")
    freq = np.convolve(freq, kernel, "valid")
    below, above = np.flatnonzero(vctrl <= grid[0]), np.flatnonzero(vctrl >= grid[-1])
    if below.size == 0 or above.size == 0 or above[0] <= below[-1]:
        raise SimulationError(f"{name}: the averaged periods do not cover {low:.3f} to {high:.3f} V")
    vctrl, freq = vctrl[below[-1]:above[0] + 1], freq[below[-1]:above[0] + 1]
    if (np.diff(vctrl) <= 0).any():
        raise SimulationError(f"{name}: vctrl does not rise steadily along the ramp")
    gain = -np.gradient(np.interp(grid, vctrl, freq), grid)
    floor = GAIN_FLOOR * np.interp(preset, grid, gain)
    if floor <= 0:
        raise SimulationError(f"{name}: the band does not slow as vctrl rises at the preset point")
    weak = np.flatnonzero((gain < floor) & (grid < preset))
    return float(grid[weak[-1] + 1]) if weak.size else float(grid[0])


def reach(path):
    # the highest frequency held over three periods, so that one short period never sets it
    _, _, vctrl, freq = periods(path, REACH_STOP, None, REACH_SETTLE, minimum=10)
    smooth = np.convolve(freq, np.ones(3) / 3, "valid")
    best = int(np.argmax(smooth))
    return float(smooth[best]), float(vctrl[best + 1])


def joined(lower, upper):
    """Both runs of a band as one set of periods: the lower run's up to JOIN_GAP under the upper run's period
    JOIN_SKIP, then the upper run's from there.

    The upper run's first periods still settle from its operating point (band 2 at ss rose 0.14 % in frequency
    from its first period to its second as vctrl rose 1 mV), so they are taken only where the lower run does not
    reach. The runs differ by up to 1 % in the slow bands, so periods closer than the gap could cross.
    """
    if lower[0].size == 0 or upper[0].size == 0:
        raise SimulationError("a run of the band gave no periods")
    first = min(JOIN_SKIP, upper[0].size - 1)
    while first > 0 and lower[0].max() < upper[0][first] - JOIN_GAP:
        first -= 1
    under = lower[0] < upper[0][first] - JOIN_GAP
    return np.concatenate((lower[0][under], upper[0][first:])), np.concatenate((lower[1][under], upper[1][first:]))


def band_curve(periods, low, high, name):
    vctrl, freq = periods

    # periods from the last one below the usable range to the first one above it
    if vctrl.min() > low or vctrl.max() < high:
        raise SimulationError(f"{name}: the periods do not cover {low:.3f} to {high:.3f} V")
    first = np.flatnonzero(vctrl <= low)[-1]
    last = np.flatnonzero(vctrl >= high)[0]
    inside = np.arange(first, last + 1)
    if inside.size < 10:
        raise SimulationError(f"{name}: {inside.size} periods inside the usable range")

    # both runs are slow, so the periods lie on one smooth curve; it must fall steadily with vctrl
    vctrl, freq = vctrl[inside], freq[inside]
    if (np.diff(vctrl) <= 0).any() or (np.diff(freq) >= 0).any():
        raise SimulationError(f"{name}: the frequency does not fall steadily along the ramps")

    return {"vctrl": vctrl, "freq": freq}


def frequency(curve, vctrl):
    # a monotone cubic, because near the top of the range the periods lie tens of millivolts apart
    # and the curve bends between them
    return PchipInterpolator(curve["vctrl"], curve["freq"])(vctrl)


def slope(curve, vctrl, step=0.005):
    return abs(frequency(curve, vctrl + step) - frequency(curve, vctrl - step)) / (2 * step)


def power_at(path, vdd):
    data = read_wrdata(path, stop=POWER_STOP)
    t = data["time"]
    edges = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    edges = edges[edges > POWER_SETTLE]
    if edges.size < 5:
        raise SimulationError(f"{path}: {edges.size} rising edges after {POWER_SETTLE * 1e9:g} ns")
    ring = measure.mean_power(t, data["i(vring)"], vdd, edges[0], edges[-1])
    bias = measure.mean_power(t, data["i(vbiassup)"], vdd, edges[0], edges[-1])
    return ring, bias, float((edges.size - 1) / (edges[-1] - edges[0]))


def main():
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]
    vdd = inputs["vdd"]

    # bias, pumps and the usable range
    ngspice.run_all([("dc_bias", dc_deck(inputs, False)), ("dc_probe", dc_deck(inputs, True)),
                     ("dc_floor", dc_deck(inputs, False, "dc_floor", REACH_FLOOR, SWEEP_START))], folder)
    dc = read_dc(folder / "dc_bias.txt")
    probe = read_dc(folder / "dc_probe.txt")
    floor = read_dc(folder / "dc_floor.txt")
    preset = preset_level(inputs)
    low, high, ratio = usable_span(dc, preset)

    # lower runs from the fastest band down, two at a time, and band 7 held at the floor for the reach
    start = ramp_start(dc, low)
    lowers, fastest, slew = {}, {}, VBN_SLEW
    for pair in zip(BANDS[::-2], BANDS[-2::-2]):
        ramps = {band: lower_ramp(dc, start, preset, high + RAMP_MARGIN_TOP, lower_step(band, fastest),
                                  shortest_period(band, fastest), vdd, slew)
                 for band in pair}
        jobs = [(partial(ramp_deck, inputs, band, ramp, f"lower_b{band}", dc), f"lower_b{band}", refinements(ramp.step))
                for band, ramp in ramps.items()]
        if REACH_BAND in pair:
            jobs.append((lambda means, step: reach_deck(inputs, floor), "reach", [STEP]))
        run_rings(jobs, folder)
        if not fastest:
            level = np.interp(preset, dc["vctrl"], dc["vbn"])
            slew = min(vbn_slew(folder / f"lower_b{band}.txt", ramp, level) for band, ramp in ramps.items())
        for band, ramp in ramps.items():
            lowers[band] = run_periods(folder / f"lower_b{band}.txt", ramp, dc, minimum=5)
            fastest[band] = float(lowers[band][1].max())
            if ramp.step > STEP and ramp.step * fastest[band] > 1 / MIN_STEPS_PER_CYCLE:
                raise SimulationError(f"band {band}: {1 / (ramp.step * fastest[band]):.0f} steps a period "
                                      f"at {fastest[band] / 1e9:.2f} GHz in its lower run")
    lowers = [lowers[band] for band in BANDS]
    reach_freq, reach_vctrl = reach(folder / "reach.txt")

    # upper runs from under the preset point, or under where the lower run ended if that lies lower, each
    # paced by its band's frequency there
    uppers, lag = [], TOP_LAG * max(1.0, TOP_LAG_SLEW / slew)
    for vctrl, freq in lowers:
        begin = min(vctrl.max(), preset) - OVERLAP
        if begin < vctrl.min():
            raise SimulationError(f"the lower run's periods end at {vctrl.max():.3f} V, too close to its start")
        uppers.append(upper_ramp(begin, high, freq[np.flatnonzero(vctrl <= begin)[-1]], speed_share(dc, vdd, begin), lag))
    run_rings([(partial(ramp_deck, inputs, band, ramp, f"upper_b{band}", dc), f"upper_b{band}", refinements(ramp.step))
               for band, ramp in zip(BANDS, uppers)], folder)
    bands = [joined(lower, run_periods(folder / f"upper_b{band}.txt", ramp, dc, minimum=5))
             for band, lower, ramp in zip(BANDS, lowers, uppers)]

    pump_low = low
    low = max(gain_floor(bands[band], pump_low, preset, f"band {band}") for band in BANDS)
    if not low <= preset <= high:
        raise SimulationError(f"preset {preset:.3f} V lies outside the usable range {low:.3f} to {high:.3f} V")
    grid = np.linspace(low, high, CSV_POINTS)
    curves = [band_curve(bands[band], low, high, f"band {band}") for band in BANDS]

    fmin = np.array([frequency(c, grid).min() for c in curves])
    fmax = np.array([frequency(c, grid).max() for c in curves])
    fpre = np.array([frequency(c, preset) for c in curves])
    kvco = np.array([slope(c, preset) for c in curves])
    overlap = measure.band_overlaps(fmin, fmax)
    margin_up, margin_down = measure.count_margins(fpre, fmin, fmax, COUNT_WINDOW)

    # 5 ghz operating point: the band whose preset frequency lies nearest
    target = 5e9
    near = int(np.argmin(np.abs(fpre - target)))
    fine = np.linspace(low, high, 2001)
    v5 = fine[int(np.argmin(np.abs(frequency(curves[near], fine) - target)))]
    if abs(frequency(curves[near], v5) / target - 1) > 0.01:
        raise SimulationError(f"band {near} does not reach 5 GHz inside the usable range")
    kvco5 = slope(curves[near], v5)
    run_ring(lambda means, step: ring_deck(inputs, near, f"{v5:.4f}", POWER_STOP, step, "power", means,
                                           dc_levels(dc, v5)), "power", folder, [STEP])
    ring_power, bias_power, f_power = power_at(folder / "power.txt", vdd)
    if abs(f_power / target - 1) > 0.02:
        raise SimulationError(f"band {near} held at {v5:.4f} V runs at {f_power / 1e9:.3f} GHz, not near 5 GHz")

    r_vbp = (np.interp(preset, probe["vctrl"], probe["vbp"]) - np.interp(preset, dc["vctrl"], dc["vbp"])) / -PROBE_CURRENT

    # curve for the loop design
    with open(folder / "vco_curve.csv", "w") as out:
        out.write("band,vctrl,vbp,f_ghz\n")
        for band, curve in zip(BANDS, curves):
            for v in grid:
                out.write(f"{band},{v:.4f},{np.interp(v, dc['vctrl'], dc['vbp']):.4f},"
                          f"{frequency(curve, v) / 1e9:.4f}\n")

    # figures
    print(f"fmin_ghz = {fmin[0] / 1e9:.4f}")
    print(f"fmax_ghz = {fmax[-1] / 1e9:.4f}")
    for value in overlap:
        print(f"overlap_pct = {value:.2f}")
    print(f"reach_ghz = {reach_freq / 1e9:.4f}")
    print(f"reach_vctrl_v = {reach_vctrl:.4f}")
    print(f"vctrl_lo_pump_v = {pump_low:.4f}")
    print(f"vctrl_lo_v = {low:.4f}")
    print(f"vctrl_hi_v = {high:.4f}")
    print(f"preset_v = {preset:.4f}")
    print(f"vbp_preset_v = {np.interp(preset, dc['vctrl'], dc['vbp']):.4f}")
    print(f"vbn_preset_v = {np.interp(preset, dc['vctrl'], dc['vbn']):.4f}")
    print(f"id_preset_ua = {np.interp(preset, dc['vctrl'], dc['id']) * 1e6:.2f}")
    print(f"pump_ratio = {ratio:.4f}")
    print(f"r_vbp_preset_kohm = {r_vbp / 1e3:.4f}")
    for band in BANDS:
        print(f"f_preset_b{band}_ghz = {fpre[band] / 1e9:.4f}")
        print(f"f_min_b{band}_ghz = {fmin[band] / 1e9:.4f}")
        print(f"f_max_b{band}_ghz = {fmax[band] / 1e9:.4f}")
        print(f"span_b{band} = {fmax[band] / fmin[band]:.4f}")
        print(f"kvco_b{band}_ghz_per_v = {kvco[band] / 1e9:.2f}")
        if np.isfinite(margin_up[band]):
            print(f"margin_up_b{band}_pct = {margin_up[band]:.2f}")
        if np.isfinite(margin_down[band]):
            print(f"margin_down_b{band}_pct = {margin_down[band]:.2f}")
    print(f"band_5g = {near}")
    print(f"vctrl_5g_v = {v5:.4f}")
    print(f"kvco_5g_ghz_per_v = {kvco5 / 1e9:.2f}")
    print(f"ring_power_5g_mw = {ring_power * 1e3:.4f}")
    print(f"bias_power_5g_mw = {bias_power * 1e3:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
