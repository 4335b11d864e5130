#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bunsync import duty, flatten, kit, measure, ngspice
from bunsync.blocks import project_file
from bunsync.parameters import bias_levels, level
from bunsync.waveform import SimulationError, check_log, read_wrdata

SEEDS = range(1, 31)
TARGETS = (2.5e9, 5.0e9)
FREQUENCY_TOLERANCE = 0.02

# ring mismatch off on the first five seeds at 5.0 GHz only, to stay within the CPU budget
RING_OFF_TARGETS = (5.0e9,)
RING_OFF_SEEDS = range(1, 6)

# trap; at 2.5 GHz both 8 ps and 6 ps stopped with "timestep too small" at a tail node of band 0.
# Runs on a known ring period take the largest step below these that divides the period, because
# a grid that slips against the edges puts a beat of up to 1.3 mV on the clock means at 5.0 GHz.
STEP = 4e-12
FINE_STEP = 3.3e-12
RETRY_STEP = 3e-12

# the ring, both converters, the buffer and the corrector, wired as the top level wires them
INSTANCES = (
    "xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco",
    "xd2s_out ringp ringn trim clk_d2s vdd 0 d2s",
    "xbuf clk_d2s clk_out vdd 0 outbuf",
    "xdcc clk_out trim vdd 0 dcc",
    "xd2s_div ringp ringn trim_mid clk_div vdd 0 d2s",
)
RING = ("xvco",)
RING_NODES = ("xvco.n1p", "xvco.n1n", "xvco.n2p", "xvco.n2n", "ringp", "ringn")
AVERAGES = ("xdcc.avgp", "xdcc.avgn")
DRIVEN = ("vdd", "vbp", "vbn", "vctrl", "band0", "band1", "band2", "trim")
LOAD = "INVx8_ASAP7_75t_R"

# band and bias search with trim held at mid supply, from a kicked start without an operating
# point, since at ff the operating point with the ring nodes forced does not converge; a band
# too slow for its run is run again for SEARCH_LONGER times as long
SEARCH_STOP = 2e-9
SEARCH_LONGER = 3
SEARCH_SETTLE = 0.3e-9
SEARCH_READ = 2
SEARCH_STEP = 0.02
SEARCH_TRIES = 4

# The bands are compared at this share of vdd, the preset switch's fixed level before it was
# made to follow the ring, so that the ring's bias does not hang on the preset switch.
BAND_VCTRL = 0.48

# Held-trim runs read their whole cycles. A kicked run leaves out its first cycle after
# SEARCH_SETTLE, since on the larger band capacitors the ring is still growing there (at ff band 0
# took 0.43 ns for it against 0.60 ns for the next ones).
KICK = 1
PROBE_CYCLES = 2

# A seed's held run starts halfway through a high phase of the nominal loop, so that the seed's
# ring and converters have three quarters of a period to leave the nominal state before its
# one whole cycle is read. From the low phase the first cycle's clock means lay up to 3.5 mV
# (1.4 mV rms) from the second's at tt, which the prediction of the balance took in half.
SEED_PROBE_CYCLES = 1
HIGH_START_MARGIN = 0.9
TRIM_SPLIT = 0.03
FILTER_GUESS = 3e-9

# Closed-loop runs from the predicted balance, each started from every node of the case's run
# before it and read over their last two cycles. A run that follows a loop run starts within a
# few mV of trim of it and reads both its cycles, while the first one jumps from the held trim
# (13 mV rms at tt) and lies up to 0.17 % of duty off in its first cycle, which is not read. A
# run that is not at rest sets the next one's start, and one longer run is left for a seed
# that needs it.
FIRST_LOOP_CYCLES = 3
LOOP_CYCLES = 2
LONG_CYCLES = 12
READ_CYCLES = 2
TRIES = 3

# a run from the snapshot has its first rising edge about a quarter period in
STOP_MARGIN = 0.4

# at rest when the motion left in the last cycles can hold the duty at most this far from the
# loop's balance, with the corrector's gain taken GAIN_MARGIN below the nominal loop's
SETTLED_DUTY = 0.1
GAIN_MARGIN = 0.8

# the nominal loop is also started this far from its balance, to measure the corrector's gain
GAIN_STEP = 0.01

# two runs of one case this far apart in trim give its own slopes
SECANT_SPAN = 3e-3

# nominal held runs at these trims from mid supply give the clocks' curve against trim, since
# far from mid supply the trim acts at about half the slope it has there
TRIM_TABLE = (-0.15, -0.09, 0.05, 0.12)
SECANT_ROUNDS = 4

# dc sweeps of every seed's converter and corrector
SWEEP = 0.15
SWEEP_POINTS = 301
TRIM_LOW = 0.05
RAIL_MARGIN = 0.05

PARALLEL = 2


def header(inputs):
    return f".include {inputs['header']}\n.include {inputs['netlist']}\n{inputs['load']}"


def control(tran, saves, data, everything=None):
    dump = f"wrdata {everything[0]} {' '.join(f'v({node})' for node in everything[1])}\n" if everything else ""
    return f"""
{ngspice.CONTROL}
{tran}
wrdata {data} {' '.join(saves)}
{dump}{ngspice.DONE}
.endc
.end
"""


def blocks(subcircuits, offsets):
    lines = []
    for instance in INSTANCES:
        lines += flatten.flatten(subcircuits, instance, offsets, keep=(LOAD.lower(),))
    return "\n".join(lines) + "\n"


def nodes_of(netlist):
    """Every node that the flat netlist's devices, resistors and capacitors touch."""
    found = set()
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "n":
            found.update(words[1:5])
        elif kind in ("c", "r"):
            found.update(words[1:3])
    return sorted(found - {"0"} - set(DRIVEN))


def node_lines(keyword, values, width=6):
    items = [f"v({node})={value:.6f}" for node, value in values.items()]
    return "".join(f"{keyword} {' '.join(items[i:i + width])}\n" for i in range(0, len(items), width))


def loop_deck(inputs, netlist, point, stop, step, data, trim=None, ic=None, everything=None, kicked=False):
    """The output path on its ring at a held bias; trim held by a source when given."""
    vdd = inputs["vdd"]
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if point['band'] >> bit & 1 else 0}" for bit in range(3))
    held = ""
    if trim is not None:
        held = "vtrim trim 0 pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in trim) + ")\n"
    ic = ic or {"ringp": vdd, "ringn": vdd / 2}
    body = f"""duty bench, output path on its ring
{header(inputs)}
vsupply vdd 0 {{vdd}}
vbpset vbp 0 {point['vbp']:.6f}
vbnset vbn 0 {point['vbn']:.6f}
vctl vctrl 0 0
{bits}
{netlist}
xload 0 vdd clk_out load_out {LOAD}
cload clk_out 0 {{20f*cap_scale}}
rmid_top vdd trim_mid {{200k*res_scale}}
rmid_bot trim_mid 0 {{200k*res_scale}}
cw_ringp ringp 0 {{0.5f*cap_scale}}
cw_ringn ringn 0 {{0.5f*cap_scale}}
cw_trim trim 0 {{0.5f*cap_scale}}
cw_clk_d2s clk_d2s 0 {{0.5f*cap_scale}}
cw_clk_out clk_out 0 {{0.5f*cap_scale}}
cw_trim_mid trim_mid 0 {{0.5f*cap_scale}}
cw_clk_div clk_div 0 {{0.5f*cap_scale}}
{held}{node_lines('.ic', ic)}"""
    saves = [f"v({node})" for node in RING_NODES + AVERAGES + ("clk_out", "xdcc.clkb", "trim")]
    dump = (everything, nodes_of(netlist)) if everything else None
    return body + control(f"tran {step:.3e} {stop:.6e} 0 {step:.3e}{' uic' if kicked else ''}", saves, data, dump)


def dc_deck(inputs, subcircuits, tables, common, data, downward=False):
    """Every table's output converter with its inputs forced and its corrector with its averages forced.

    One sweep source moves the converters' differential input and the correctors' differential
    average together; the converters' trim sits at mid supply, and the nominal converter is
    swept once more with trim TRIM_LOW lower for the slope of its offset against trim. A
    downward deck drives x through an inverting source, so its scale still rises.
    """
    lines = []
    saves = []
    for label, table in tables:
        d2s, low, dcc = f"x{label}_d2s", f"x{label}_d2t", f"x{label}_dcc"
        lookup = flatten.offset_lookup(table, {d2s: "xd2s_out", dcc: "xdcc"}) if table else None
        lines += flatten.flatten(subcircuits, f"{d2s} inp inn trim_mid out_{label} vdd 0 d2s", lookup)
        lines += flatten.flatten(subcircuits, f"{dcc} clk_dc trim_{label} vdd 0 dcc", lookup)
        lines += [f"ep_{label} {dcc}.avgp average x 0 0.5", f"en_{label} {dcc}.avgn average x 0 -0.5"]
        saves += [f"v(out_{label})", f"v(trim_{label})"]
        if table is None:
            lines += flatten.flatten(subcircuits, f"{low} inp inn trim_low low_{label} vdd 0 d2s")
            saves.append(f"v(low_{label})")
    source = "vx sweep 0 0\nex x 0 sweep 0 -1" if downward else "vx x 0 0"
    deck = f"""duty bench, converters and correctors at dc
{header(inputs)}
vsupply vdd 0 {{vdd}}
vclk clk_dc 0 0
vmid trim_mid 0 {{vdd/2}}
vlow trim_low 0 {{vdd/2-{TRIM_LOW}}}
{source}
vcommon common 0 {common['ring']:.6f}
vaverage average 0 {common['average']:.6f}
ep inp common x 0 0.5
en inn common x 0 -0.5
""" + "\n".join(lines) + "\n"
    return deck + control(f"dc vx {-SWEEP:.4f} {SWEEP:.4f} {2 * SWEEP / (SWEEP_POINTS - 1):.6f}", saves, data)


def read_cycles(path, vdd, stop, start=0.0, kicked=False):
    """Per whole cycle of clk_out: rising edge, period, duty and the means of trim, averages and clocks."""
    data = read_wrdata(path, stop=stop)
    t = data["time"]
    if kicked:
        start = duty.steady_start(t, data["v(clk_out)"], vdd / 2, start, KICK)
    rises, falls = duty.cycles(t, data["v(clk_out)"], vdd / 2, start)
    rows = {"rise": rises[:-1], "period": np.diff(rises), "duty": 100 * (falls - rises[:-1]) / np.diff(rises)}
    for name, node in (("clock", "clk_out"), ("complement", "xdcc.clkb"), ("trim", "trim"),
                       ("plus", "xdcc.avgp"), ("minus", "xdcc.avgn")):
        rows[name] = duty.cycle_means(t, data[f"v({node})"], rises)
    rows["average"] = rows["plus"] - rows["minus"]
    return data, rows


def measured(rows, count, rates=True):
    """Window figures of a run: duty, frequency, clock means, trim and the averages' difference."""
    names = ("clock", "complement", "trim", "average")
    return duty.window(rows["rise"], rows["period"], rows["duty"], {name: rows[name] for name in names}, count,
                       rates)


def dc_sweeps(runner, subcircuits, labels, common):
    """Every table's dc sweep, read with its scale rising.

    One deck a table, because a copy that needs gmin stepping at some point of the sweep would
    otherwise drag every other copy through it.
    """
    vdd = runner.vdd

    def deck(label, table, name, downward=False):
        return dc_deck(runner.inputs, subcircuits, [(label, table)], common, f"{name}.dat", downward)

    def fault(label, data):
        for name in data:
            if name.startswith("v("):
                found = duty.sweep_fault(data["v-sweep"], data[name], -RAIL_MARGIN, vdd + RAIL_MARGIN,
                                         rising=name == f"v(trim_{label})")
                if found:
                    return f"{name} {found}"
        return None

    def upward(item):
        label, table = item
        try:
            runner.simulate(deck(label, table, f"dc_{label}"), f"dc_{label}", "dc")
            data = read_wrdata(runner.folder / f"dc_{label}.dat")
        except SimulationError as error:
            return None, str(error)
        found = fault(label, data)
        return (None, found) if found else (data, None)

    # the solver once held seed 8's trim at a false point from the first step of its sweep at ss
    # (-1.9e38 V throughout), and found no operating point at the first step for seed 7 at ff; the
    # same decks swept downward start from the other end and run true
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = dict(zip((label for label, _ in labels), pool.map(upward, labels)))
    sweeps = {label: data for label, (data, _) in results.items()}
    again = [(label, table) for label, table in labels if sweeps[label] is None]
    runner.simulate_all([(f"dc_{label}_down", deck(label, table, f"dc_{label}_down", True))
                         for label, table in again], "dc")
    for label, _ in again:
        data = read_wrdata(runner.folder / f"dc_{label}_down.dat")
        data = {name: values[::-1] for name, values in data.items()}
        data["v-sweep"] = -data["v-sweep"]
        data["time"] = data["v-sweep"]
        found = fault(label, data)
        if found:
            raise SimulationError(f"dc sweep of {label}: {found}, swept either way")
        sweeps[label] = data
    runner.downward = {label: results[label][1] for label, _ in again}
    return sweeps


def dcc_curve(data, label):
    """The corrector's trim against its differential average, over the part where it rises steadily."""
    x, trim = data["v-sweep"], data[f"v(trim_{label})"]
    gain = np.gradient(trim, x)
    peak = int(np.argmax(gain))
    rising = gain > 0.05 * gain[peak]
    low = peak
    while low > 0 and rising[low - 1]:
        low -= 1
    high = peak
    while high < x.size - 1 and rising[high + 1]:
        high += 1
    if high - low < 10:
        raise SimulationError(f"corrector {label}: no steady rise of trim over the sweep")
    return trim[low:high + 1], x[low:high + 1]


def need(curve, trim):
    trims, inputs = curve
    if not trims[0] <= trim <= trims[-1]:
        raise SimulationError(f"trim {trim:.4f} V lies outside the corrector's dc curve")
    return float(np.interp(trim, trims, inputs))


def state_at(everything, moment):
    """Every node voltage of the netlist at one moment of a run, as the next run's initial conditions.

    With every node held, the operating point at time zero converges at once at every corner.
    """
    t = everything["time"]
    found = {}
    for name, values in everything.items():
        node = name[2:-1]
        if name == "time":
            continue
        found[node] = float(np.interp(moment, t, values))
    return found


def snapshot(data, rows, vdd, high=False):
    """A quiet moment of the second last whole cycle, or of the only one: halfway through the low
    phase of clk_out, or through the high phase when asked."""
    t = data["time"]
    k = max(len(rows["rise"]) - 2, 0)
    falls = measure.crossings(t, data["v(clk_out)"], vdd / 2, "fall")
    edge = falls[(falls > rows["rise"][k]) & (falls < rows["rise"][k] + rows["period"][k])]
    if edge.size != 1:
        raise SimulationError("no single falling edge of clk_out in the second last whole cycle")
    if high:
        return (rows["rise"][k] + edge[0]) / 2
    return (edge[0] + rows["rise"][k] + rows["period"][k]) / 2


def last_cycle(rows):
    return rows["rise"][-1], rows["rise"][-1] + rows["period"][-1]


def start_ripple(data, rows, tau, moment=None):
    """Offsets of both averages from their cycle means at time zero of a run from a snapshot.

    The averages are taken in periodic steady state on the run's last whole cycle of clk_out and
    its complement. The phase is that of the snapshot's moment, carried into the last cycle when
    it lies in the one before, or, for a run that itself started from the snapshot, that of its
    own time zero against its first rising edge.
    """
    t = data["time"]
    start, stop = last_cycle(rows)
    if moment is None:
        phase = stop - rows["rise"][0]
    else:
        phase = moment if moment >= start else moment + rows["period"][-2]
    if phase < start:
        raise SimulationError("the first whole cycle starts more than a period in")
    offsets = []
    for node in ("clk_out", "xdcc.clkb"):
        times, response = duty.filter_response(t, data[f"v({node})"], start, stop, tau)
        mean = np.trapezoid(response, times) / (stop - start)
        offsets.append(float(np.interp(phase, times, response)) - mean)
    return tuple(offsets)


def kind_of(name):
    """The share of the bench's CPU time that a run's name books it under."""
    if name.startswith(("search", "nominal")):
        return name.split("_")[0]
    if name.endswith("_held"):
        return "held"
    return "loop_first" if name.endswith("_loop1") else "loop_again"


class Runner:
    """Runs the bench's decks in its folder, one name each, and keeps each kind's CPU time."""

    def __init__(self, inputs):
        self.inputs = inputs
        self.vdd = inputs["vdd"]
        self.folder = inputs["folder"]
        self.retries = 0
        self.fine = False
        self.settled_grid = False
        self.cpu = Counter()
        self.rings = {}
        self.lock = threading.Lock()

    def simulate(self, deck, name, kind):
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder, stdout=out,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[kind] += seconds
        try:
            if process.returncode != 0:
                raise SimulationError(f"ngspice exited {process.returncode} on {path}, see {log}")
            check_log(log)
        except SimulationError as error:
            error.seconds = seconds
            raise

    def simulate_all(self, jobs, kind):
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(self.simulate, deck, name, kind) for name, deck in jobs]
            for future in futures:
                future.result()

    def loop(self, name, netlist, point, stop, trim=None, ic=None, everything=False, period=None, kicked=False):
        # "timestep too small" at a ring tail node comes and goes with the exact step at ff (3.99 ps
        # failed where 4.0 and 3.93 ps ran), so a run that stops that way is run again on the next
        # two finer grids that divide the period, and last at 3 ps. Once a run has stopped before
        # the cases start, every later run begins at 3.3 ps, because at ff two to five in ten
        # runs near 4 ps stopped, many of them late in the run, and none of twenty at 3.3 ps.
        dump = f"{name}_all.dat" if everything else None
        kind = kind_of(name)
        first = FINE_STEP if self.fine else STEP
        if period is None:
            grids = (first, RETRY_STEP)
        else:
            steps = np.ceil(period / first)
            grids = tuple(period / count for count in (steps, steps + 1, steps + 2, np.ceil(period / RETRY_STEP)))
        for grid in grids:
            deck = loop_deck(self.inputs, netlist, point, stop, grid, f"{name}.dat", trim, ic, dump, kicked)
            try:
                self.simulate(deck, name, kind)
            except SimulationError as error:
                log = (self.folder / f"{name}.log").read_text(errors="replace")
                if grid == grids[-1] or "timestep too small" not in log.lower():
                    raise
                with self.lock:
                    self.retries += 1
                    self.cpu[kind] -= error.seconds
                    self.cpu["stopped"] += error.seconds
                    if not self.settled_grid:
                        self.fine = True
                continue
            data, rows = read_cycles(self.folder / f"{name}.dat", self.vdd, stop, SEARCH_SETTLE if kicked else 0.0,
                                     kicked)
            return data, rows, read_wrdata(self.folder / dump) if everything else None


def ring_frequency(runner, netlist, levels, band, vctrl, name):
    """The ring's frequency in a band at a held bias, and every node at the run's end.

    A run already made at the same band and vctrl is taken again, under its own name.
    """
    key = (band, round(vctrl, 6))
    if key in runner.rings:
        return runner.rings[key]
    point = {"band": band, "vctrl": vctrl, "vbp": level(levels, "vbp", vctrl), "vbn": level(levels, "vbn", vctrl)}
    vdd = runner.vdd
    ic = {"ringp": vdd, "ringn": vdd / 2, "xd2s_out.ref": vdd / 2, "xd2s_div.ref": vdd / 2,
          "xdcc.avgp": vdd / 2, "xdcc.avgn": vdd / 2}
    for stop in (SEARCH_STOP, SEARCH_LONGER * SEARCH_STOP):
        _, rows, dump = runner.loop(name, netlist, point, stop, trim=[(0, vdd / 2)], ic=ic, everything=True,
                                    kicked=True)
        if rows["period"].size >= SEARCH_READ:
            break
    else:
        raise SimulationError(f"{name}: {rows['period'].size} whole cycles in {stop * 1e9:g} ns, the ring hardly runs")
    runner.rings[key] = point, 1 / rows["period"][-SEARCH_READ:].mean(), dump, name
    return runner.rings[key]


def search(runner, netlist, levels, start, target, fastest, slowest):
    """Band and vctrl for the target: band from the two end bands at vctrl `start`, vctrl by secant steps.

    Returns the point, the frequency, every node at the last run's end and the first run's name.
    """
    # capacitance falls linearly with the band code, so the period does
    periods = 1 / slowest + (1 / fastest - 1 / slowest) * np.arange(8) / 7
    band = int(np.argmin(np.abs(1 / periods - target)))
    label = f"search_{target / 1e9:.1f}g"
    point, frequency, dump, first = ring_frequency(runner, netlist, levels, band, start, f"{label}_0")
    previous = None
    for attempt in range(1, SEARCH_TRIES + 1):
        if abs(frequency / target - 1) <= FREQUENCY_TOLERANCE / 2:
            return point, frequency, dump, first
        if previous is None:
            # the ring slows as vctrl rises
            vctrl = point["vctrl"] + SEARCH_STEP * np.sign(frequency - target)
        else:
            slope = (frequency - previous[1]) / (point["vctrl"] - previous[0]["vctrl"])
            vctrl = point["vctrl"] + (target - frequency) / slope
        if not levels["vctrl"][0] < vctrl < levels["vctrl"][-1]:
            raise SimulationError(f"band {band} would need vctrl {vctrl:.3f} V for {target / 1e9:.1f} GHz")
        previous = (point, frequency)
        point, frequency, dump, _ = ring_frequency(runner, netlist, levels, band, vctrl, f"{label}_{attempt}")
    if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
        raise SimulationError(f"band {band} runs at {frequency / 1e9:.3f} GHz after the search for {target / 1e9:.1f} GHz")
    return point, frequency, dump, first


KEYS = ("clock", "complement", "duty")


class Balance:
    """The nominal loop's slopes against trim, the corrector's gain and its in-loop need.

    table holds the nominal held runs' clock means and duty at every trim of TRIM_TABLE, from
    which a prediction takes secant slopes between a window's trim and the balance.
    """

    def __init__(self, lines, table=None, gain=None, offset=0.0):
        self.lines = lines
        self.table = table
        self.gain = gain
        self.offset = offset

    def slope(self, key):
        return self.lines[key][2]

    def secant(self, key, start, stop):
        trims, values = self.table["trim"], self.table[key]
        if abs(stop - start) < 1e-4:
            return float(np.interp(start, trims, np.gradient(values, trims)))
        return (duty.extended(trims, values, stop) - duty.extended(trims, values, start)) / (stop - start)

    def difference_slope(self):
        return self.slope("clock") - self.slope("complement")

    def held_next(self, window, curve, slopes=None):
        """Predicted balance from a held-trim window, with the nominal loop's offset of need."""
        return self._next(window, curve, self.offset, slopes)

    def loop_next(self, window, curve, slopes=None):
        """Predicted balance from a closed-loop window; the need is read from the trim's own motion."""
        need_here = window["average"] - window["trim_rate"] / self.gain
        return self._next(window, curve, need_here - need(curve, window["trim"]), slopes)

    def local(self, earlier, later):
        """Slopes of the clock means and duty between two windows of one case, where they can be trusted.

        Far from mid supply the trim acts on the converter at about half the nominal slope, so a
        case away from it converges in fewer runs on its own slopes.
        """
        step = later["trim"] - earlier["trim"]
        if abs(step) < SECANT_SPAN:
            return None
        slopes = {key: (later[key] - earlier[key]) / step for key in ("clock", "complement", "duty")}
        difference = slopes["clock"] - slopes["complement"]
        # a noisy pair of runs at ff once gave a quarter of the nominal slope and a step of 7 mV
        if not 0.4 < difference / self.difference_slope() < 2.5:
            return None
        return slopes

    def _next(self, window, curve, offset, slopes):
        rounds = 1 if slopes or not self.table else SECANT_ROUNDS
        slopes = slopes or {key: self.slope(key) for key in KEYS}
        for _ in range(rounds):
            trim = duty.balance(window["trim"], window["clock"] - window["complement"],
                                slopes["clock"] - slopes["complement"], offset, curve)
            if self.table:
                slopes = {key: self.secant(key, window["trim"], trim) for key in KEYS}
        shift = trim - window["trim"]
        means = (window["clock"] + slopes["clock"] * shift, window["complement"] + slopes["complement"] * shift)
        return trim, means, slopes["duty"] * shift


def distance(window, balance, curve, tau):
    """Largest distance in duty from the loop's balance that the motion left in a window allows.

    The averages' rate gives their lag behind the clock means, and trim's rate the corrector's
    input error; either moves the balance through the slopes of the clock means and the need.
    """
    trims, needed = curve
    need_slope = float(np.interp(window["trim"], trims, np.gradient(needed, trims)))
    error = tau * abs(window["average_rate"]) + abs(window["trim_rate"]) / (GAIN_MARGIN * balance.gain)
    return abs(balance.slope("duty")) * error / (abs(balance.difference_slope()) + need_slope)


def loop_run(runner, name, netlist, point, target, trim, means, ripple, start, cycles, everything=False,
             period=None, shift=0.0):
    """A closed-loop run whose trim should average `trim` at time zero.

    trim starts `shift` lower than that, the amount by which an earlier run's cycle means came
    out above its initial value (about 0.6 mV at 2.5 GHz, from trim's own clock ripple).
    """
    ic = dict(start, trim=trim - shift, **{"xdcc.avgp": means[0] + ripple[0], "xdcc.avgn": means[1] + ripple[1]})
    data, rows, dump = runner.loop(name, netlist, point, (cycles + STOP_MARGIN) / target, ic=ic, everything=everything,
                                   period=period)
    window = measured(rows, READ_CYCLES)
    middle = np.mean(rows["rise"][-READ_CYCLES:] + rows["period"][-READ_CYCLES:] / 2)
    return {"name": name, "closed": True, "data": data, "rows": rows, "all": dump, "start": trim, "window": window,
            "shift": window["trim"] - window["trim_rate"] * middle - (trim - shift)}


def following(run, tau, vdd):
    """Every node at the run's snapshot, and both averages' ripple there, to start the next run from."""
    moment = snapshot(run["data"], run["rows"], vdd)
    return state_at(run["all"], moment), start_ripple(run["data"], run["rows"], tau, moment)


def settle(runner, label, netlist, point, target, balance, curve, first, tau, shift):
    """Closed-loop runs from a predicted balance until one is at rest, the last of them longer.

    first is (trim, clock means, source run) for the first loop run. Each run starts from every
    node of the run before it at that run's snapshot, with the averages' ripple there, and takes
    its time step from that run's ring period. shift starts trim in the first run; later runs
    take their own from the run before.
    """
    trim, means, source = first
    runs = []
    slopes = None
    for attempt in range(1, TRIES + 2):
        cycles = LONG_CYCLES if attempt > TRIES else LOOP_CYCLES if source["closed"] else FIRST_LOOP_CYCLES
        start, ripple = following(source, tau, runner.vdd)
        run = loop_run(runner, f"{label}_loop{attempt}", netlist, point, target, trim, means, ripple, start,
                       cycles, True, source["rows"]["period"][-1], shift)
        shift = run["shift"]
        runs.append(run)
        # a held run has no trim ripple, so its clock means sit apart from a running loop's; only
        # two loop runs give a case its own slopes
        if attempt > 1:
            slopes = balance.local(source["window"], run["window"]) or slopes
        trim, means, residual = balance.loop_next(run["window"], curve, slopes)
        run["residual"] = residual
        run["distance"] = distance(run["window"], balance, curve, tau)
        if run["distance"] <= SETTLED_DUTY:
            return run, runs
        source = run
    window = runs[-1]["window"]
    raise SimulationError(f"{label}: trim moved {window['trim_rate'] * 1e-6:.3f} mV/ns and the averages' difference "
                          f"{window['average_rate'] * 1e-6:.3f} mV/ns after {len(runs)} loop runs, up to "
                          f"{runs[-1]['distance']:.3f} % from balance")


def held_run(runner, name, netlist, point, target, trim, means, ripple, start, period, cycles=PROBE_CYCLES,
             everything=False, margin=STOP_MARGIN):
    """trim held by a source; the averages still start near their means, since they load the complement."""
    ic = dict(start, **{"xdcc.avgp": means[0] + ripple[0], "xdcc.avgn": means[1] + ripple[1]})
    data, rows, dump = runner.loop(name, netlist, point, (cycles + margin) / target, trim=[(0, trim)], ic=ic,
                                   everything=everything, period=period)
    if rows["rise"].size < cycles:
        raise SimulationError(f"{name}: {rows['rise'].size} whole cycles, {cycles} needed")
    rows = {key: value[:cycles] for key, value in rows.items()}
    return {"name": name, "closed": False, "data": data, "rows": rows, "all": dump, "start": trim,
            "window": measured(rows, cycles, rates=cycles > 1)}


def nominal_state(runner, netlist, point, target, curve, running):
    """The nominal loop at rest, its slopes against trim, the corrector's gain and a ring snapshot."""
    vdd = runner.vdd
    period = 1 / target
    label = f"nominal_{target / 1e9:.1f}g"
    trim_a, trim_b = vdd / 2 - TRIM_SPLIT, vdd / 2

    # from the search's running ring, for the first snapshot and the filter's time constant
    stop = (KICK + PROBE_CYCLES + 2.5) * period
    data, rows, dump = runner.loop(f"{label}_kick", netlist, point, stop, trim=[(0, trim_a)],
                                   ic=dict(running, **{"xdcc.avgp": vdd / 2, "xdcc.avgn": vdd / 2}), everything=True)
    moment = snapshot(data, rows, vdd)
    start = state_at(dump, moment)
    first, last = last_cycle(rows)
    tau = duty.filter_time(data["time"], data["v(clk_out)"], data["v(xdcc.avgp)"], first, last, FILTER_GUESS)

    # clock means and duty against trim; about half a volt of each mean per volt of trim, in
    # opposite directions, starts the averages of the second run
    ripple = start_ripple(data, rows, tau, moment)
    means = (rows["clock"][-1], rows["complement"][-1])
    probes = {}
    names = {trim_a: "a", trim_b: "b"}
    names.update({vdd / 2 + step: f"{step * 1e3:+.0f}mv" for step in TRIM_TABLE})
    for trim in sorted(names):
        shift = (trim - trim_a) / 2
        probes[trim] = held_run(runner, f"{label}_{names[trim]}", netlist, point, target, trim,
                                (means[0] - shift, means[1] + shift), ripple, start, rows["period"][-1])
    a, b = probes[trim_a]["window"], probes[trim_b]["window"]
    lines = {key: (trim_b, b[key], (b[key] - a[key]) / (trim_b - trim_a)) for key in KEYS}
    table = {key: np.array([probe["window"][key] for probe in probes.values()]) for key in KEYS}
    table["trim"] = np.array(list(probes))
    balance = Balance(lines, table)

    # loop at the predicted balance, then off it by GAIN_STEP for the corrector's gain
    trim, means, _ = balance.held_next(b, curve)
    period = 1 / b["frequency"]
    source = probes[trim_b]
    centre = loop_run(runner, f"{label}_centre", netlist, point, target, trim, means,
                      start_ripple(source["data"], source["rows"], tau), start, FIRST_LOOP_CYCLES, True, period)
    window = centre["window"]
    shift = GAIN_STEP
    means = (window["clock"] + balance.slope("clock") * shift, window["complement"] + balance.slope("complement") * shift)
    off = loop_run(runner, f"{label}_off", netlist, point, target, window["trim"] + shift, means,
                   start_ripple(centre["data"], centre["rows"], tau), start, FIRST_LOOP_CYCLES, period=period,
                   shift=centre["shift"])
    away = off["window"]
    error = (away["average"] - need(curve, away["trim"])) - (window["average"] - need(curve, window["trim"]))
    gain = (away["trim_rate"] - window["trim_rate"]) / error
    if not gain > 0:
        raise SimulationError(f"{label}: the corrector's trim moves against its input ({gain * 1e-9:.3g}/ns)")
    balance.gain = gain
    balance.offset = window["average"] - window["trim_rate"] / gain - need(curve, window["trim"])

    # at rest from the centre run, or from its prediction
    trim, means, residual = balance.loop_next(window, curve)
    centre["residual"] = residual
    centre["distance"] = distance(window, balance, curve, tau)
    runs = [centre]
    result = centre
    if centre["distance"] > SETTLED_DUTY:
        result, runs = settle(runner, label, netlist, point, target, balance, curve, (trim, means, centre),
                              tau, centre["shift"])
    moment = snapshot(result["data"], result["rows"], vdd, high=True)
    start = state_at(result["all"], moment)
    ripple = start_ripple(result["data"], result["rows"], tau, moment)
    return {"balance": balance, "start": start, "tau": tau, "ripple": ripple, "shift": centre["shift"],
            "result": result, "loop_runs": len(runs)}


def equivalent_shift(seed, nominal):
    """Trim shift that gives the nominal converter the seed's converter offset at mid trim."""
    slope = (nominal[1] - nominal[0]) / TRIM_LOW
    if abs(slope) < 1e-3:
        raise SimulationError(f"the converter's offset moves {slope:.3g} V per volt of trim")
    return (seed - nominal[1]) / slope


def seed_duty(runner, netlist, point, target, base, curve, shift, label):
    """Closed-loop duty of one seed: a held-trim run at the dc guess, then loop runs from its prediction."""
    balance, start, tau = base["balance"], base["start"], base["tau"]
    trim_b, _, _ = balance.lines["clock"]

    # first guess: the nominal clock means at the trim that gives the nominal converter this offset
    guess = {"trim": trim_b - shift, "clock": balance.lines["clock"][1], "complement": balance.lines["complement"][1]}
    trim, means, _ = balance.held_next(guess, curve)
    period = 1 / base["result"]["window"]["frequency"]
    probe = held_run(runner, f"{label}_held", netlist, point, target, trim, means, base["ripple"], start, period,
                     SEED_PROBE_CYCLES, everything=True, margin=HIGH_START_MARGIN)
    trim, means, _ = balance.held_next(probe["window"], curve)
    result, runs = settle(runner, label, netlist, point, target, balance, curve, (trim, means, probe), tau,
                          base["shift"])
    result["tries"] = len(runs)
    return result


def tag(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "g"


def main():
    # the kit cell is read once, because finding it in the kit netlist takes 0.1 s
    inputs = dict(ngspice.signoff_inputs(), load=kit.cell_netlist(LOAD))
    vdd = inputs["vdd"]
    runner = Runner(inputs)

    # flat netlists, one offset table a seed
    subcircuits = flatten.read_subcircuits(inputs["netlist"].read_text(), project_file("spice", "vco.sp").read_text())
    keep = (LOAD.lower(),)
    devices = flatten.device_paths(subcircuits, INSTANCES, keep)
    tables = {seed: flatten.draw_offsets(devices, seed) for seed in SEEDS}
    nominal = blocks(subcircuits, None)

    # band and bias for each frequency
    levels = bias_levels(inputs)
    start = BAND_VCTRL * vdd
    slowest = ring_frequency(runner, nominal, levels, 0, start, "search_band0")[1]
    fastest = ring_frequency(runner, nominal, levels, 7, start, "search_band7")[1]
    searched = {target: search(runner, nominal, levels, start, target, fastest, slowest) for target in TARGETS}
    points = {target: found[0] for target, found in searched.items()}

    # converters and correctors at dc, at the ring's common mode at the highest frequency
    data = read_wrdata(runner.folder / f"{searched[TARGETS[-1]][3]}.dat")
    common = {"ring": float(np.mean((data["v(ringp)"] + data["v(ringn)"]) / 2)), "average": vdd / 2}
    labels = [("nominal", None)] + [(f"s{seed}", tables[seed]) for seed in SEEDS]
    sweeps = dc_sweeps(runner, subcircuits, labels, common)
    curves = {label: dcc_curve(sweeps[label], label) for label, _ in labels}
    offsets = {label: duty.switching_point(sweeps[label]["v-sweep"], sweeps[label][f"v(out_{label})"], vdd / 2)
               for label, _ in labels}
    sweep = sweeps["nominal"]
    nominal_offsets = (duty.switching_point(sweep["v-sweep"], sweep["v(low_nominal)"], vdd / 2), offsets["nominal"])
    dcc_offsets = {label: need(curves[label], vdd / 2) for label, _ in labels}

    # nominal loop at each frequency
    bases = {target: nominal_state(runner, nominal, points[target], target, curves["nominal"],
                                   state_at(searched[target][2], searched[target][2]["time"][-1]))
             for target in TARGETS}

    # every seed with ring mismatch on, and the first few with it off, on the grid chosen so far
    runner.settled_grid = True
    jobs = [(seed, target, True) for target in TARGETS for seed in SEEDS]
    jobs += [(seed, target, False) for target in RING_OFF_TARGETS for seed in RING_OFF_SEEDS]

    def run(job):
        seed, target, ring = job
        lookup = flatten.offset_lookup(tables[seed], zero_under=() if ring else RING)
        netlist = blocks(subcircuits, lookup)
        shift = equivalent_shift(offsets[f"s{seed}"], nominal_offsets)
        label = f"s{seed}_{tag(target)}{'' if ring else '_ringoff'}"
        return seed_duty(runner, netlist, points[target], target, bases[target], curves[f"s{seed}"], shift, label)

    # the first failure stops the cases not yet started
    results = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {job: pool.submit(run, job) for job in jobs}
        try:
            for job, future in futures.items():
                results[job] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # per-seed record
    with open(runner.folder / "duty_seeds.csv", "w") as out:
        out.write("seed,frequency_ghz,ring_mismatch,duty_pct,trim_mv,trim_rate_mv_per_ns,average_rate_mv_per_ns,"
                  "residual_pct,distance_pct,loop_runs,d2s_offset_mv,dcc_offset_mv\n")
        for (seed, target, ring), result in results.items():
            window = result["window"]
            out.write(f"{seed},{window['frequency'] / 1e9:.4f},{'on' if ring else 'off'},{window['duty']:.3f},"
                      f"{window['trim'] * 1e3:.2f},{window['trim_rate'] * 1e-6:.4f},"
                      f"{window['average_rate'] * 1e-6:.4f},{result['residual']:.4f},{result['distance']:.4f},{result['tries']},"
                      f"{offsets[f's{seed}'] * 1e3:.2f},{dcc_offsets[f's{seed}'] * 1e3:.2f}\n")

    # figures
    print("duty: schematic, ring, both d2s, dcc and outbuf into INVx8 and 20 fF, "
          f"delvtrand sigma {flatten.SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin) on every device of those blocks")
    print("duty: ring mismatch off is run at " + ", ".join(f"{t / 1e9:.1f} GHz" for t in RING_OFF_TARGETS)
          + f" on seeds {RING_OFF_SEEDS[0]} to {RING_OFF_SEEDS[-1]} only, printed as duty_ring_off_pct")
    for target in TARGETS:
        point, base = points[target], bases[target]
        window = base["result"]["window"]
        print(f"band_{tag(target)} = {point['band']}")
        print(f"vctrl_{tag(target)}_v = {point['vctrl']:.4f}")
        print(f"frequency_{tag(target)}_ghz = {window['frequency'] / 1e9:.4f}")
        print(f"duty_nominal_{tag(target)}_pct = {window['duty']:.3f}")
        print(f"trim_nominal_{tag(target)}_mv = {window['trim'] * 1e3:.2f}")
        print(f"dcc_gain_{tag(target)}_per_ns = {base['balance'].gain * 1e-9:.4f}")
        print(f"dcc_loop_offset_{tag(target)}_mv = {base['balance'].offset * 1e3:.3f}")
        print(f"filter_time_{tag(target)}_ns = {base['tau'] * 1e9:.4f}")
    for target in TARGETS:
        for seed in SEEDS:
            print(f"duty_pct = {results[(seed, target, True)]['window']['duty']:.3f}")
    for target in RING_OFF_TARGETS:
        for seed in RING_OFF_SEEDS:
            print(f"duty_ring_off_pct = {results[(seed, target, False)]['window']['duty']:.3f}")
    print(f"d2s_offset_nominal_mv = {offsets['nominal'] * 1e3:.2f}")
    for seed in SEEDS:
        print(f"d2s_offset_mv = {offsets[f's{seed}'] * 1e3:.2f}")
    print(f"dcc_offset_nominal_mv = {dcc_offsets['nominal'] * 1e3:.2f}")
    for seed in SEEDS:
        print(f"dcc_offset_mv = {dcc_offsets[f's{seed}'] * 1e3:.2f}")
    cases = [(t, True, SEEDS) for t in TARGETS] + [(t, False, RING_OFF_SEEDS) for t in RING_OFF_TARGETS]
    for target, ring, seeds in cases:
        values = np.array([results[(seed, target, ring)]["window"]["duty"] for seed in seeds])
        name = f"{tag(target)}{'' if ring else '_ring_off'}"
        print(f"duty_min_{name}_pct = {values.min():.3f}")
        print(f"duty_max_{name}_pct = {values.max():.3f}")
    judged = list(results.values()) + [base["result"] for base in bases.values()]
    print(f"trim_rate_max_mv_per_ns = {max(abs(r['window']['trim_rate']) for r in judged) * 1e-6:.4f}")
    print(f"average_rate_max_mv_per_ns = {max(abs(r['window']['average_rate']) for r in judged) * 1e-6:.4f}")
    print(f"duty_residual_max_pct = {max(abs(r['residual']) for r in judged):.4f}")
    print(f"duty_distance_max_pct = {max(r['distance'] for r in judged):.4f}")
    print(f"loop_reruns = {sum(result['tries'] - 1 for result in results.values())}")
    print(f"long_runs = {sum(result['tries'] > TRIES for result in results.values())}")
    print(f"finer_grid_reruns = {runner.retries}")
    print(f"fine_grid = {int(runner.fine)}")
    print(f"dc_downward_sweeps = {len(runner.downward)}")
    for label, reason in runner.downward.items():
        print(f"duty: the dc sweep of {label} was run again downward, since upward {reason}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_bench_s = {own.ru_utime + own.ru_stime:.1f}")
    for kind in ("search", "dc", "nominal", "held", "loop_first", "loop_again", "stopped"):
        print(f"cpu_{kind}_s = {runner.cpu[kind]:.1f}")
    print(f"cpu_rest_s = {total - sum(runner.cpu.values()):.1f}")
    print(f"cpu_s = {total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
