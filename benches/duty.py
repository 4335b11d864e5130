#!/usr/bin/env python3
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bunsync import duty, flatten, kit, measure, ngspice
from bunsync.blocks import preset_level, project_file
from bunsync.parameters import bias_levels, level
from bunsync.waveform import SimulationError, read_wrdata

SEEDS = range(1, 31)
TARGETS = (2.5e9, 5.0e9)
FREQUENCY_TOLERANCE = 0.02
RING_OFF_TARGETS = (5.0e9,)

# trap; at 2.5 GHz both 8 ps and 6 ps stopped with "timestep too small" at a tail node of band 0
STEPS = {2.5e9: 4e-12, 5.0e9: 4e-12}
RETRY_STEP = 0.75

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
LOAD = "INVx8_ASAP7_75t_R"

# band and bias search with trim held at mid supply
SEARCH_STOP = 1.75e-9
SEARCH_READ = 2
SEARCH_STEP = 0.02
SEARCH_TRIES = 3

# held-trim runs read their first whole cycles; a kicked start needs two cycles more
KICK = 1
PROBE_CYCLES = 2
TRIM_SPLIT = 0.03

# closed-loop runs from the predicted state, read over their last cycles
LOOP_CYCLES = 5
READ_CYCLES = 4
TRIM_RATE = 0.1e-3 / 1e-9
AVERAGE_RATE = 0.4e-3 / 1e-9
TRIES = 3

# dc sweeps of every seed's converter and corrector
SWEEP = 0.15
SWEEP_POINTS = 1201
TRIM_LOW = 0.05


def header(inputs):
    return (f".include {inputs['header']}\n"
            f".include {inputs['netlist']}\n"
            + kit.cell_netlist(LOAD))


def control(tran, saves, data):
    return f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{tran}
wrdata {data} {' '.join(saves)}
{ngspice.DONE}
.endc
.end
"""


def blocks(subcircuits, offsets):
    lines = []
    for instance in INSTANCES:
        lines += flatten.flatten(subcircuits, instance, offsets, keep=(LOAD.lower(),))
    return "\n".join(lines) + "\n"


def loop_deck(inputs, netlist, point, stop, step, data, trim=None, ic=None):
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
{held}.ic {' '.join(f'v({node})={value:.6f}' for node, value in ic.items())}
"""
    saves = [f"v({node})" for node in RING_NODES + AVERAGES + ("clk_out", "xdcc.clkb", "trim")]
    return body + control(f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", saves, data)


def dc_deck(inputs, subcircuits, tables, common, data):
    """Every table's output converter with its inputs forced and its corrector with its averages forced.

    One sweep source moves the converters' differential input and the correctors' differential
    average together; the converters' trim sits at mid supply.
    """
    lines = []
    saves = []
    for label, table in tables:
        d2s, low, dcc = f"x{label}_d2s", f"x{label}_d2t", f"x{label}_dcc"
        lookup = flatten.offset_lookup(table, {d2s: "xd2s_out", low: "xd2s_out", dcc: "xdcc"}) if table else None
        lines += flatten.flatten(subcircuits, f"{d2s} inp inn trim_mid out_{label} vdd 0 d2s", lookup)
        lines += flatten.flatten(subcircuits, f"{low} inp inn trim_low low_{label} vdd 0 d2s", lookup)
        lines += flatten.flatten(subcircuits, f"{dcc} clk_dc trim_{label} vdd 0 dcc", lookup)
        lines += [f"ep_{label} {dcc}.avgp average x 0 0.5", f"en_{label} {dcc}.avgn average x 0 -0.5"]
        saves += [f"v(out_{label})", f"v(low_{label})", f"v(trim_{label})"]
    deck = f"""duty bench, converters and correctors at dc
{header(inputs)}
vsupply vdd 0 {{vdd}}
vclk clk_dc 0 0
vmid trim_mid 0 {{vdd/2}}
vlow trim_low 0 {{vdd/2-{TRIM_LOW}}}
vx x 0 0
vcommon common 0 {common['ring']:.6f}
vaverage average 0 {common['average']:.6f}
ep inp common x 0 0.5
en inn common x 0 -0.5
""" + "\n".join(lines) + "\n"
    return deck + control(f"dc vx {-SWEEP:.4f} {SWEEP:.4f} {2 * SWEEP / (SWEEP_POINTS - 1):.6f}", saves, data)


def read_cycles(path, vdd, stop, start=0.0):
    """Per whole cycle of clk_out: rising edge, period, duty and the means of trim, averages and clocks."""
    data = read_wrdata(path, stop=stop)
    t = data["time"]
    rises, falls = duty.cycles(t, data["v(clk_out)"], vdd / 2, start)
    rows = {"rise": rises[:-1], "period": np.diff(rises), "duty": 100 * (falls - rises[:-1]) / np.diff(rises)}
    for name, node in (("clock", "clk_out"), ("complement", "xdcc.clkb"), ("trim", "trim"),
                       ("plus", "xdcc.avgp"), ("minus", "xdcc.avgn")):
        rows[name] = duty.cycle_means(t, data[f"v({node})"], rises)
    return data, rows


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


def equilibrium(difference, curve):
    """Trim at which the clocks' mean difference equals what the corrector needs to hold that trim.

    difference(trim) is the mean of clk_out less that of its complement; curve is the
    corrector's (trim, differential average) from the dc sweep.
    """
    trims, needed = curve
    grid = np.linspace(trims[0], trims[-1], 2001)
    values = np.array([difference(value) for value in grid]) - np.interp(grid, trims, needed)
    sign = np.flatnonzero(np.sign(values[1:]) != np.sign(values[:-1]))
    if sign.size != 1:
        raise SimulationError(f"{sign.size} balance points of the corrector over trim {trims[0]:.3f} to {trims[-1]:.3f} V")
    i = int(sign[0])
    return float(grid[i] - values[i] * (grid[i + 1] - grid[i]) / (values[i + 1] - values[i]))


def converter_offsets(data, label, vdd):
    """The output converter's input offset at trim vdd/2 - TRIM_LOW and at vdd/2."""
    x = data["v-sweep"]
    return (duty.switching_point(x, data[f"v(low_{label})"], vdd / 2),
            duty.switching_point(x, data[f"v(out_{label})"], vdd / 2))


def equivalent_trim(seed, nominal, vdd):
    """Maps a trim on the seed's converter to the trim that gives the nominal converter the same offset."""
    low = vdd / 2 - TRIM_LOW
    slope = (nominal[1] - nominal[0]) / TRIM_LOW
    if abs(slope) < 1e-3:
        raise SimulationError(f"the converter's offset moves {slope:.3g} V per volt of trim")

    def mapped(trim):
        shift = seed[0] - nominal[0] + (trim - low) * ((seed[1] - nominal[1]) - (seed[0] - nominal[0])) / TRIM_LOW
        return trim + shift / slope

    return mapped


def filter_time(data, rows):
    """Time constant of the averaging filters, fitted to their ripple over the last whole cycle."""
    t = data["time"]
    start, stop = rows["rise"][-1], rows["rise"][-1] + rows["period"][-1]
    times, running = duty.ripple(t, data["v(clk_out)"], start, stop)
    measured = np.interp(times, t, data["v(xdcc.avgp)"])
    measured = measured - np.trapezoid(measured, times) / (stop - start)
    inverse = float(np.dot(running, measured) / np.dot(running, running))
    if inverse <= 0:
        raise SimulationError("the averaging filter's ripple does not follow clk_out")
    return 1 / inverse


def start_ripple(data, rows, tau):
    """Each average's ripple at time zero, from the first whole cycle of its clock carried back one period."""
    t = data["time"]
    start, period = rows["rise"][0], rows["period"][0]
    if start > period:
        raise SimulationError("the first whole cycle starts more than a period in")
    offsets = []
    for node in ("clk_out", "xdcc.clkb"):
        times, running = duty.ripple(t, data[f"v({node})"], start, start + period)
        offsets.append(float(np.interp(period, times, running)) / tau)
    return tuple(offsets)


def snapshot(data, rows, vdd):
    """Ring nodes at a moment where clk_out has settled low and the ring still holds it there.

    The moment lies halfway between a falling edge of clk_out and the ring's next rising
    crossing, so that the operating point solved with the ring nodes held gives clk_out low,
    as the running loop has it, and the first whole cycle starts soon after. The averages'
    ripple at that moment is kept as an offset from their cycle means.
    """
    t = data["time"]
    ring = data["v(ringp)"] - data["v(ringn)"]
    k = len(rows["rise"]) - 2
    falls = measure.crossings(t, data["v(clk_out)"], vdd / 2, "fall")
    edge = falls[(falls > rows["rise"][k]) & (falls < rows["rise"][k] + rows["period"][k])]
    rises = measure.crossings(t, ring, 0.0, "rise")
    if edge.size != 1:
        raise SimulationError("no single falling edge of clk_out in the last whole cycle")
    later = rises[rises > edge[0]]
    if later.size == 0:
        raise SimulationError("no rising ring crossing after the last falling edge of clk_out")
    moment = (edge[0] + later[0]) / 2
    held = float(np.interp(moment, t, ring))
    if held > -0.1:
        raise SimulationError(f"the ring holds only {-held * 1e3:.0f} mV at the snapshot")
    nodes = {node: float(np.interp(moment, t, data[f"v({node})"])) for node in RING_NODES}
    ripple = (float(np.interp(moment, t, data["v(xdcc.avgp)"])) - rows["plus"][k],
              float(np.interp(moment, t, data["v(xdcc.avgn)"])) - rows["minus"][k])
    return nodes, ripple


class Runner:
    """Runs the bench's decks in its folder, one name each."""

    def __init__(self, inputs):
        self.inputs = inputs
        self.vdd = inputs["vdd"]
        self.folder = inputs["folder"]
        self.retries = 0

    def loop(self, name, netlist, point, stop, step, trim=None, ic=None):
        # a run that stops with "timestep too small" at a ring tail is run once more on a finer grid
        for grid in (step, step * RETRY_STEP):
            deck = loop_deck(self.inputs, netlist, point, stop, grid, f"{name}.dat", trim, ic)
            try:
                ngspice.run(deck, name, self.folder)
            except SimulationError:
                log = (self.folder / f"{name}.log").read_text(errors="replace")
                if grid != step or "timestep too small" not in log.lower():
                    raise
                self.retries += 1
                continue
            return read_cycles(self.folder / f"{name}.dat", self.vdd, stop)


def ring_frequency(runner, netlist, levels, band, vctrl, name):
    point = {"band": band, "vctrl": vctrl, "vbp": level(levels, "vbp", vctrl), "vbn": level(levels, "vbn", vctrl)}
    _, rows = runner.loop(name, netlist, point, SEARCH_STOP, STEPS[5.0e9], trim=[(0, runner.vdd / 2)])
    if rows["period"].size < SEARCH_READ + KICK:
        raise SimulationError(f"{name}: {rows['period'].size} whole cycles, the ring hardly runs")
    return point, 1 / rows["period"][-SEARCH_READ:].mean()


def search(runner, netlist, levels, preset, target, fastest, slowest):
    """Band and vctrl for the target: band from the two end bands at preset, vctrl by secant steps."""
    # capacitance falls linearly with the band code, so the period does
    periods = 1 / slowest + (1 / fastest - 1 / slowest) * np.arange(8) / 7
    band = int(np.argmin(np.abs(1 / periods - target)))
    label = f"search_{target / 1e9:.1f}g"
    point, frequency = ring_frequency(runner, netlist, levels, band, preset, f"{label}_0")
    previous = None
    for attempt in range(1, SEARCH_TRIES + 1):
        if abs(frequency / target - 1) <= FREQUENCY_TOLERANCE / 2:
            return point, frequency
        if previous is None:
            # the ring slows as vctrl rises
            vctrl = point["vctrl"] + SEARCH_STEP * np.sign(frequency - target)
        else:
            slope = (frequency - previous[1]) / (point["vctrl"] - previous[0]["vctrl"])
            vctrl = point["vctrl"] + (target - frequency) / slope
        if not levels["vctrl"][0] < vctrl < levels["vctrl"][-1]:
            raise SimulationError(f"band {band} would need vctrl {vctrl:.3f} V for {target / 1e9:.1f} GHz")
        previous = (point, frequency)
        point, frequency = ring_frequency(runner, netlist, levels, band, vctrl, f"{label}_{attempt}")
    if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
        raise SimulationError(f"band {band} runs at {frequency / 1e9:.3f} GHz after the search for {target / 1e9:.1f} GHz")
    return point, frequency


def clock_lines(rows_a, rows_b, trim_a, trim_b):
    """Means of clk_out, its complement and the duty against trim, from runs at two held trims."""
    lines = {}
    for key in ("clock", "complement", "duty"):
        a, b = rows_a[key].mean(), rows_b[key].mean()
        lines[key] = (trim_a, a, (b - a) / (trim_b - trim_a))
    return lines


def at(lines, key, trim):
    origin, value, slope = lines[key]
    return value + slope * (trim - origin)


def nominal_state(runner, netlist, point, target, curve):
    """The nominal loop's settled state: trim, averages, slopes against trim, and a ring snapshot."""
    vdd, step = runner.vdd, STEPS[target]
    period = 1 / target
    label = f"nominal_{target / 1e9:.1f}g"
    trim_a, trim_b = vdd / 2 - TRIM_SPLIT, vdd / 2

    # kicked start for the snapshot, then a run at each trim from it
    stop = (KICK + PROBE_CYCLES + 2.5) * period
    data, rows = runner.loop(f"{label}_kick", netlist, point, stop, step, trim=[(0, trim_a)],
                             ic={"ringp": vdd, "ringn": vdd / 2, "xdcc.avgp": vdd / 2, "xdcc.avgn": vdd / 2})
    nodes, ripple = snapshot(data, rows, vdd)
    tau = filter_time(data, rows)
    probes = []
    plus, minus = rows["clock"][-1], rows["complement"][-1]
    for name, trim in (("a", trim_a), ("b", trim_b)):
        if probes:
            # about half a volt of each mean per volt of trim, in opposite directions
            plus, minus = plus - (trim_b - trim_a) / 2, minus + (trim_b - trim_a) / 2
        ic = dict(nodes, **{"xdcc.avgp": plus, "xdcc.avgn": minus})
        data, probe = runner.loop(f"{label}_{name}", netlist, point, (PROBE_CYCLES + 0.6) * period, step,
                                  trim=[(0, trim)], ic=ic)
        probes.append({key: value[:PROBE_CYCLES] for key, value in probe.items()})
    lines = clock_lines(probes[0], probes[1], trim_a, trim_b)

    # closed loop from the balance; its last cycle gives the seeds' snapshot
    measured = {key: (trim_b, probes[1][key].mean(), lines[key][2]) for key in lines}
    result = settle(runner, label, netlist, point, target, measured, curve, nodes,
                    start_ripple(data, probe, tau), tau)
    nodes, ripple = snapshot(result["data"], result["rows"], vdd)
    tau = filter_time(result["data"], result["rows"])
    return {"lines": lines, "nodes": nodes, "ripple": ripple, "tau": tau, "loop": result}


def judge(rows):
    """Duty over the last READ_CYCLES, and how fast trim and the averages' difference still move there.

    The averages are read through their own cycle means, not against the clocks' means, since
    a 4 ps grid puts a slow beat of about 0.5 mV on the clocks' means from cycle to cycle.
    """
    if rows["duty"].size < READ_CYCLES:
        raise SimulationError(f"{rows['duty'].size} whole cycles, {READ_CYCLES} needed")
    last = slice(-READ_CYCLES, None)
    high = (rows["duty"][last] * rows["period"][last]).sum()
    span = rows["rise"][-1] - rows["rise"][-READ_CYCLES]
    difference = rows["plus"] - rows["minus"]
    return {"duty": float(high / rows["period"][last].sum()),
            "frequency": float(1 / rows["period"][last].mean()),
            "rate": float((rows["trim"][-1] - rows["trim"][-READ_CYCLES]) / span),
            "average_rate": float((difference[-1] - difference[-READ_CYCLES]) / span),
            "trim": float(rows["trim"][last].mean())}


def settled(result):
    return abs(result["rate"]) <= TRIM_RATE and abs(result["average_rate"]) <= AVERAGE_RATE


def seed_duty(runner, netlist, point, target, base, curve, mapped, label):
    """Closed-loop duty of one seed, from a held-trim run at the dc guess and a loop run from there."""
    step, period = STEPS[target], 1 / target
    lines, nodes, ripple = base["lines"], base["nodes"], base["ripple"]

    # first guess: the nominal clocks at the trim that gives the nominal converter this offset
    guess = equilibrium(lambda value: at(lines, "clock", mapped(value)) - at(lines, "complement", mapped(value)), curve)
    ic = dict(nodes, **{"xdcc.avgp": at(lines, "clock", mapped(guess)) + ripple[0],
                        "xdcc.avgn": at(lines, "complement", mapped(guess)) + ripple[1]})
    data, probe = runner.loop(f"{label}_held", netlist, point, (PROBE_CYCLES + 0.6) * period, step,
                              trim=[(0, guess)], ic=ic)
    measured = {key: (guess, probe[key][:PROBE_CYCLES].mean(), lines[key][2])
                for key in ("clock", "complement", "duty")}

    # the seed's own edges set the averages' ripple at the start
    tau = base["tau"]
    result = settle(runner, label, netlist, point, target, measured, curve, nodes, start_ripple(data, probe, tau), tau)
    result["guess"] = guess
    return result


def settle(runner, label, netlist, point, target, measured, curve, nodes, ripple, tau):
    """Loop runs from the predicted balance until one shows the loop at rest.

    measured holds the clocks' means at one held trim with the nominal slopes; each run that
    is not at rest serves as the next held-trim run, since trim hardly moves in its first cycles.
    """
    step, period = STEPS[target], 1 / target
    for attempt in range(1, TRIES + 1):
        trim = equilibrium(lambda value: at(measured, "clock", value) - at(measured, "complement", value), curve)
        ic = dict(nodes, trim=trim, **{"xdcc.avgp": at(measured, "clock", trim) + ripple[0],
                                       "xdcc.avgn": at(measured, "complement", trim) + ripple[1]})
        data, rows = runner.loop(f"{label}_loop{attempt}", netlist, point, (LOOP_CYCLES + 0.6) * period, step, ic=ic)
        result = judge(rows)
        result.update(start=trim, tries=attempt, data=data, rows=rows)
        if settled(result):
            return result
        measured = {key: (rows["trim"][:PROBE_CYCLES].mean(), rows[key][:PROBE_CYCLES].mean(), measured[key][2])
                    for key in ("clock", "complement", "duty")}
        ripple = start_ripple(data, rows, tau)
    raise SimulationError(f"{label}: trim moved {result['rate'] * 1e-6:.3f} mV/ns and the averages' difference "
                          f"{result['average_rate'] * 1e-6:.3f} mV/ns after {TRIES} loop runs")


def tag(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "g"


def main():
    inputs = ngspice.signoff_inputs()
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
    preset = preset_level(inputs)
    slowest = ring_frequency(runner, nominal, levels, 0, preset, "search_band0")[1]
    fastest = ring_frequency(runner, nominal, levels, 7, preset, "search_band7")[1]
    points = {target: search(runner, nominal, levels, preset, target, fastest, slowest)[0] for target in TARGETS}

    # converters and correctors at dc, at the ring's common mode at the highest frequency
    data = read_wrdata(runner.folder / f"search_{TARGETS[-1] / 1e9:.1f}g_0.dat")
    common = {"ring": float(np.mean((data["v(ringp)"] + data["v(ringn)"]) / 2)), "average": vdd / 2}
    labels = [("nominal", None)] + [(f"s{seed}", tables[seed]) for seed in SEEDS]
    ngspice.run(dc_deck(inputs, subcircuits, labels, common, "dc.dat"), "dc", runner.folder)
    data = read_wrdata(runner.folder / "dc.dat")
    curves = {label: dcc_curve(data, label) for label, _ in labels}
    offsets = {label: converter_offsets(data, label, vdd) for label, _ in labels}

    # nominal loop at each frequency
    bases = {target: nominal_state(runner, nominal, points[target], target, curves["nominal"]) for target in TARGETS}

    # every seed, ring mismatch on, and off where it is run
    jobs = [(seed, target, True) for target in TARGETS for seed in SEEDS]
    jobs += [(seed, target, False) for target in RING_OFF_TARGETS for seed in SEEDS]

    def run(job):
        seed, target, ring = job
        lookup = flatten.offset_lookup(tables[seed], zero_under=() if ring else RING)
        netlist = blocks(subcircuits, lookup)
        mapped = equivalent_trim(offsets[f"s{seed}"], offsets["nominal"], vdd)
        label = f"s{seed}_{tag(target)}{'' if ring else '_ringoff'}"
        return seed_duty(runner, netlist, points[target], target, bases[target], curves[f"s{seed}"], mapped, label)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))

    # per-seed record
    with open(runner.folder / "duty_seeds.csv", "w") as out:
        out.write("seed,frequency_ghz,ring_mismatch,duty_pct,trim_mv,trim_rate_mv_per_ns,average_rate_mv_per_ns,loop_runs,d2s_offset_mv\n")
        for (seed, target, ring), result in results.items():
            out.write(f"{seed},{result['frequency'] / 1e9:.4f},{'on' if ring else 'off'},{result['duty']:.3f},"
                      f"{result['trim'] * 1e3:.2f},{result['rate'] * 1e-6:.4f},{result['average_rate'] * 1e-6:.4f},"
                      f"{result['tries']},{offsets[f's{seed}'][1] * 1e3:.2f}\n")

    # figures
    print("duty: schematic, ring, both d2s, dcc and outbuf into INVx8 and 20 fF, "
          f"delvtrand sigma {flatten.SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin) on every device of those blocks")
    print("duty: ring mismatch off is run at " + ", ".join(f"{t / 1e9:.1f} GHz" for t in RING_OFF_TARGETS)
          + " only, printed as duty_ring_off_pct")
    for target in TARGETS:
        point, base = points[target], bases[target]
        print(f"band_{tag(target)} = {point['band']}")
        print(f"vctrl_{tag(target)}_v = {point['vctrl']:.4f}")
        print(f"frequency_{tag(target)}_ghz = {base['loop']['frequency'] / 1e9:.4f}")
        print(f"duty_nominal_{tag(target)}_pct = {base['loop']['duty']:.3f}")
        print(f"trim_nominal_{tag(target)}_mv = {base['loop']['trim'] * 1e3:.2f}")
    for target in TARGETS:
        for seed in SEEDS:
            print(f"duty_pct = {results[(seed, target, True)]['duty']:.3f}")
    for target in RING_OFF_TARGETS:
        for seed in SEEDS:
            print(f"duty_ring_off_pct = {results[(seed, target, False)]['duty']:.3f}")
    print(f"d2s_offset_nominal_mv = {offsets['nominal'][1] * 1e3:.2f}")
    for seed in SEEDS:
        print(f"d2s_offset_mv = {offsets[f's{seed}'][1] * 1e3:.2f}")
    for (target, ring) in [(t, True) for t in TARGETS] + [(t, False) for t in RING_OFF_TARGETS]:
        values = np.array([results[(seed, target, ring)]["duty"] for seed in SEEDS])
        name = f"{tag(target)}{'' if ring else '_ring_off'}"
        print(f"duty_min_{name}_pct = {values.min():.3f}")
        print(f"duty_max_{name}_pct = {values.max():.3f}")
    rates = np.array([abs(result["rate"]) for result in results.values()])
    averages = np.array([abs(result["average_rate"]) for result in results.values()])
    print(f"trim_rate_max_mv_per_ns = {rates.max() * 1e-6:.4f}")
    print(f"average_rate_max_mv_per_ns = {averages.max() * 1e-6:.4f}")
    print(f"loop_reruns = {sum(result['tries'] - 1 for result in results.values())}")
    print(f"finer_grid_reruns = {runner.retries}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
