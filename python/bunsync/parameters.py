"""Block simulations at one corner that give the loop model its parameters."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import flatten, kit, measure, ngspice
from .blocks import BENCH_DRIVER, core_netlist, preset_level, project_file, top_capacitors
from .waveform import SimulationError, read_wrdata

F_REF = 250e6
PERIOD = 1 / F_REF
BANDS = 8

# ring runs with vbn and vbp held, measured after the start-up (the 24 ring runs of the model
# bench at tt read the same to 0.001 % from 0.6 to 1.6 ns as from 1.0 to 2.2 ns). A ring too
# slow for two rising edges in that window runs again RING_SLOW_SPAN times as long.
RING_STOP = 1.6e-9
RING_SETTLE = 0.6e-9
RING_SLOW_SPAN = 4
# 67 steps a cycle at 5 GHz, for about a quarter less CPU time than a 2 ps bound. At 4 ps
# every run at ff stopped with too small a time step in a tail stack's middle node; 3 ps ran
# band 0 at ff within 0.02 % of the 2 ps frequency. A run that stops that way all the same
# runs again at the fine step.
RING_STEP = 3e-12
RING_FINE_STEP = 2e-12
IMPEDANCE_NUDGE = 1e-3
GAIN_STEP = 5e-3
SLOPE_STEP = 0.02

# detector and pump runs, released at 0.2 ns, then fb_clk behind and ahead of the reference
COMPARE_OFFSET = 300e-12
CORE_SETTLE = 1.2e-9
# the first comparison after the release is left out; the second alone gives the pump
# currents within 0.13 % of the mean of three at tt
CORE_CYCLES = 2
# 3 ps gives charges within 0.05 % of a 2 ps bound at ff, where 4 ps stops at the first
# detector edge. 6 ps moved the static charge by 7 %.
COMPARE_STEPS = (3e-12, 2e-12)


def _head(inputs, title, levels=(), extra=""):
    lines = [title, f".include {inputs['header']}", f".include {inputs['netlist']}"]
    lines += [f".include {project_file('spice', level + '.sp')}" for level in levels]
    return "\n".join(lines) + "\n" + extra + BENCH_DRIVER


def _control(analysis, saves, data, options=".options method=trap"):
    return f"""
{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {data} {' '.join(saves)}
{ngspice.DONE}
.endc
.end
"""


# bias levels

LEVELS_START = 0.05

def bias_levels(inputs, name="levels"):
    """vbp, vbn, the cell's tail current and both pump currents against vctrl."""
    body = """
vsupply vdd 0 {vdd}
vctl vctrl 0 0.3
vpd pd 0 0
xbias vctrl vbp vbn pd vdd 0 bias
vtail cellvss 0 0
xcell vdd 0 cellp celln vbp vbn vdd cellvss delay_cell
xload2 vdd 0 load2p load2n vbp vbn vdd 0 delay_cell
xload3 vdd 0 load3p load3n vbp vbn vdd 0 delay_cell
vupout upout vctrl 0
xup vdd 0 0 vdd upout vbn vbp vdd 0 cp
vdnout dnout vctrl 0
xdn 0 vdd vdd 0 dnout vbn vbp vdd 0 cp
"""
    saves = ["v(vbp)", "v(vbn)", "i(vtail)", "i(vupout)", "i(vdnout)"]
    folder = inputs["folder"]
    try:
        ngspice.run(_head(inputs, "bias levels") + body + _control(f"dc vctl {LEVELS_START} 0.6 0.005", saves,
                                                                   f"{name}.dat", ""), name, folder)
    except SimulationError:
        if not ngspice.operating_point_failed((folder / f"{name}.log").read_text(errors="replace")):
            raise
        # At ss_cold the sweep's first point can fail on the bias generator's pdb where an op at the
        # same vctrl converges, so the sweep is run again from that op's vbp and vbn.
        start = _start_levels(inputs, body, f"{name}_start")
        print(f"{name}: no operating point at the sweep's start, run again from vbp {start['vbp']:.4f} V "
              f"and vbn {start['vbn']:.4f} V")
        nodeset = f".nodeset v(vbp)={start['vbp']:.5f} v(vbn)={start['vbn']:.5f}\n"
        ngspice.run(_head(inputs, "bias levels") + body + nodeset
                    + _control(f"dc vctl {LEVELS_START} 0.6 0.005", saves, f"{name}.dat", ""), name, folder)
    data = read_wrdata(folder / f"{name}.dat")
    return {"vctrl": data["v-sweep"], "vbp": data["v(vbp)"], "vbn": data["v(vbn)"],
            "id": np.abs(data["i(vtail)"]), "up": data["i(vupout)"], "down": -data["i(vdnout)"]}


def _start_levels(inputs, body, name):
    """vbp and vbn from an op of the bias-level deck at the sweep's first vctrl."""
    deck = _head(inputs, "bias levels, op at the sweep's start") + body.replace(
        "vctl vctrl 0 0.3", f"vctl vctrl 0 {LEVELS_START}") + _control("op", ["v(vbp)", "v(vbn)"], f"{name}.dat", "")
    ngspice.run(deck, name, inputs["folder"])
    data = read_wrdata(inputs["folder"] / f"{name}.dat")
    return {"vbp": float(data["v(vbp)"][0]), "vbn": float(data["v(vbn)"][0])}


def level(levels, name, vctrl):
    return float(np.interp(vctrl, levels["vctrl"], levels[name]))


# ring with its bias held

def ring_deck(inputs, band, vbp, vbn, name, step=RING_STEP, stop=RING_STOP):
    vdd = inputs["vdd"]
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))
    body = f"""
vsupply vdd 0 {{vdd}}
vbpset vbp 0 {vbp:.6f}
vbnset vbn 0 {vbn:.6f}
vctl vctrl 0 0
{bits}
vmid trim 0 {{vdd/2}}
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
xbuf clk_d2s clk_out vdd 0 outbuf
xload 0 vdd clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 {{20f*cap_scale}}
xd2s_div ringp ringn trim clk_div vdd 0 d2s
cw_ringp ringp 0 {{1.0f*cap_scale}}
cw_ringn ringn 0 {{1.0f*cap_scale}}
.ic v(ringp)={vdd} v(ringn)={vdd / 2}
"""
    head = _head(inputs, "ring with held bias", ["vco"], kit.cell_netlist("INVx8_ASAP7_75t_R"))
    return head + body + _control(f"tran 1p {stop:.4e} 0 {step:.1e} uic", ["v(ringp)", "v(ringn)"], f"{name}.dat")


def _ring_run(inputs, point, name, step, stop):
    steps = [step] + [RING_FINE_STEP] * (step > RING_FINE_STEP)
    ngspice.run_refined(lambda each: ring_deck(inputs, *point, name, each, stop), name, inputs["folder"], steps)


def ring_frequencies(inputs, points, prefix, steps=None, stops=None, settles=None):
    """Frequency of each (band, vbp, vbn) point, at each one's own maximum step, stop time and
    start of the measurement if given.

    A point on the usual stop time whose window holds fewer than two rising edges runs again
    RING_SLOW_SPAN times as long after its start-up.
    """
    usual = stops is None
    steps = steps or [RING_STEP] * len(points)
    stops = stops or [RING_STOP] * len(points)
    settles = settles or [RING_SETTLE] * len(points)
    names = [f"{prefix}_{index}" for index in range(len(points))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for future in [pool.submit(_ring_run, inputs, point, name, step, stop)
                       for point, name, step, stop in zip(points, names, steps, stops)]:
            future.result()
    result = []
    for point, name, step, stop, settle in zip(points, names, steps, stops, settles):
        try:
            result.append(_ring_frequency(inputs, name, stop, settle))
        except ValueError:
            if not usual:
                raise
            longer = settle + RING_SLOW_SPAN * (stop - settle)
            print(f"{name}: under two cycles from {settle * 1e9:g} to {stop * 1e9:g} ns, run again to {longer * 1e9:g} ns")
            _ring_run(inputs, point, name, step, longer)
            result.append(_ring_frequency(inputs, name, longer, settle))
    return np.array(result)


def _ring_frequency(inputs, name, stop, settle):
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)
    return measure.mean_frequency(data["time"], data["v(ringp)"] - data["v(ringn)"], 0.0, start=settle)


def preset_frequencies(inputs, levels, preset):
    vbp, vbn = level(levels, "vbp", preset), level(levels, "vbn", preset)
    return ring_frequencies(inputs, [(band, vbp, vbn) for band in range(BANDS)], "preset")


def gain_points(levels, band, vctrl):
    vbp, vbn = level(levels, "vbp", vctrl), level(levels, "vbn", vctrl)
    return [(band, vbp, vbn), (band, vbp, vbn + GAIN_STEP), (band, vbp + GAIN_STEP, vbn)]


def gains(levels, band, vctrl, frequencies):
    """Frequency, df/dvbn and df/dvbp at vctrl from the runs of gain_points, and df/dvctrl
    through the bias levels."""
    freq, with_vbn, with_vbp = frequencies
    kn = (with_vbn - freq) / GAIN_STEP
    kp = (with_vbp - freq) / GAIN_STEP
    step = 0.01
    dvbp = (level(levels, "vbp", vctrl + step) - level(levels, "vbp", vctrl - step)) / (2 * step)
    dvbn = (level(levels, "vbn", vctrl + step) - level(levels, "vbn", vctrl - step)) / (2 * step)
    return {"band": band, "vctrl": vctrl, "frequency": freq, "kn": kn, "kp": kp,
            "kv": kn * dvbn + kp * dvbp}


def ring_gains(inputs, levels, band, vctrl, prefix):
    return gains(levels, band, vctrl, ring_frequencies(inputs, gain_points(levels, band, vctrl), prefix))


def operating_points(inputs, levels, preset, f_preset, targets, prefix="n"):
    """Ring gains where each band runs at its target, from one Newton step off the preset point.

    targets maps a name to (band, target frequency). The step's slope comes from one ring run
    at the bias levels of a nearby vctrl on the side of the target, against the band's preset
    frequency.
    """
    steps, jobs = {}, []
    for name, (band, target) in targets.items():
        steps[name] = math.copysign(SLOPE_STEP, f_preset[band] - target)
        vctrl = preset + steps[name]
        jobs.append((band, level(levels, "vbp", vctrl), level(levels, "vbn", vctrl)))
    near = dict(zip(targets, ring_frequencies(inputs, jobs, f"{prefix}_slope")))

    points, jobs = {}, []
    for name, (band, target) in targets.items():
        slope = (near[name] - f_preset[band]) / steps[name]
        if not slope < 0:
            raise SimulationError(f"band {band} does not slow as vctrl rises at the preset point")
        vctrl = preset + (target - f_preset[band]) / slope
        if not levels["vctrl"][0] < vctrl < levels["vctrl"][-1]:
            raise SimulationError(f"band {band} would need vctrl {vctrl:.3f} V for {target / 1e9:.2f} GHz")
        points[name] = (band, vctrl)
        jobs += gain_points(levels, band, vctrl)
    frequencies = ring_frequencies(inputs, jobs, f"{prefix}_gains")
    return {name: gains(levels, band, vctrl, frequencies[3 * index:3 * index + 3])
            for index, (name, (band, vctrl)) in enumerate(points.items())}


# detector, pumps and bias generator as the top level wires them

def core_body(probe=True, top=None):
    """The top level's detector, lock window, pumps, bias generator, preset switch, C1 and C2, flattened.

    Each pump's output runs through a zero-volt source named after the pump's instance, so
    that its current can be read.
    """
    text = core_netlist(top or project_file("spice", "bunsync.sp"))
    body, pumps = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower().startswith((".subckt", ".ends")):
            continue
        if probe and words[0].lower().startswith("x") and words[-1].lower() == "cp":
            instance, output = words[0].lower(), words[5].lower()
            words[5] = f"{instance}_out"
            body.append(" ".join(words))
            body.append(f"vprobe_{instance} {instance}_out {output} 0")
            pumps.append((instance, output))
            continue
        body.append(line)
    if probe and not pumps:
        raise SimulationError("the top level holds no charge pump")
    return "\n".join(body) + "\n", pumps


def lockwin_input_stage(netlist_text):
    """The lock window cut down to the devices whose gates are on its inputs, with the wire
    loads of the nets they drive, as subcircuit lockwin_input.

    Where nothing reads inwin, the block acts on the loop only through the load on ref, up
    and dn. The devices come from the cell netlist, so a change to the cell reaches the
    stand-in. inwin is left undriven, so 1 Mohm to vss keeps it defined.
    """
    cell = flatten.read_subcircuits(netlist_text).get("lockwin")
    if cell is None:
        raise ValueError("no complete .subckt lockwin in the cell netlist")
    ports, lines = cell.ports, cell.lines
    inputs, supplies = {"ref", "up", "dn"}, {"vdd", "vss"}
    if {port.lower() for port in ports} != inputs | supplies | {"inwin"}:
        raise ValueError(f"lockwin has ports {' '.join(ports)}, not ref up dn inwin vdd vss")
    devices = [line for line in lines if line[0] in "nN" and line.split()[2].lower() in inputs]
    gated = {line.split()[2].lower() for line in devices}
    if gated != inputs:
        raise ValueError(f"lockwin: no device gate on {', '.join(sorted(inputs - gated))}")
    driven = {node.lower() for line in devices for node in line.split()[1:5:2]} - inputs - supplies
    loads = [line for line in lines if line[0] in "cC" and line.split()[1].lower() in driven]
    if {line.split()[1].lower() for line in loads} != driven:
        raise ValueError(f"lockwin: no wire load on every net of its input stage ({', '.join(sorted(driven))})")
    return "\n".join([f".subckt lockwin_input {' '.join(ports)}", *devices, *loads,
                      "rinwin inwin vss 1meg", ".ends lockwin_input"]) + "\n"


def with_lockwin_input(text):
    """text with its one lock window instance turned into the input stage."""
    text, count = re.subn(r"^(x\S*\s.*\s)lockwin\s*$", r"\1lockwin_input", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ValueError(f"the top level holds {count} lockwin instances, one expected")
    return text


def core_deck_body(inputs, probe=True):
    """core_body with the lock window by its input stage, for decks in which nothing reads inwin."""
    body, pumps = core_body(probe)
    stage = lockwin_input_stage(Path(inputs["netlist"]).read_text())
    return stage + with_lockwin_input(body), pumps


def ring_loads():
    # the ring's tails on vbn and symmetric loads on vbp, the cells held still
    return "".join(f"xringload{index} vdd vss ringload{index}p ringload{index}n vbp vbn vdd vss delay_cell\n"
                   for index in range(3))


def compare_deck(inputs, levels, vctrl, offset, name, step=COMPARE_STEPS[0]):
    """Reference and fb_clk at 250 MHz, fb_clk `offset` behind, pumps released after the settle.

    The supplies ramp up from zero with vctrl, vbp and vbn on their capacitors at the bias
    levels, and no operating point is taken. The operating point of this deck went NaN in the
    kit's model at ss and -40 C and at ff, and which initial conditions let it converge changed
    with vctrl. At tt the pump currents came out within 0.01 % of those from the operating point.
    """
    body, pumps = core_deck_body(inputs)
    ref_start = CORE_SETTLE + PERIOD / 4
    stop = ref_start + (CORE_CYCLES + 0.5) * PERIOD
    release = ref_start - PERIOD / 2
    deck = f"""
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vground vss 0 0
vbench vbench 0 pwl(0 0 100p {{vdd}})
vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6e} 20p 20p {PERIOD / 2:.6e} {PERIOD:.6e})
xref_drv ref_src ref_clk vbench 0 bench_driver
vfb fb_src 0 pulse(0 {{vdd}} {ref_start + offset:.6e} 20p 20p {PERIOD / 2:.6e} {PERIOD:.6e})
xfb_drv fb_src fb_clk vbench 0 bench_driver
vrelease release_src 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})
xcp_en_drv release_src cp_en vbench 0 bench_driver
rpd pd 0 1k
rpreset preset 0 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rclk_out clk_out 0 1meg
{body}{ring_loads()}
.ic v(vctrl)={vctrl:.5f} v(vbp)={level(levels, 'vbp', vctrl):.5f} v(vbn)={level(levels, 'vbn', vctrl):.5f}
"""
    saves = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(vbp)", "v(up)", "v(dn)"]
    saves += [f"i(vprobe_{instance})" for instance, _ in pumps]
    tran = f"tran 1p {stop:.6e} 0 {step:.1e} uic"
    return _head(inputs, "detector and pumps") + deck + _control(tran, saves, f"{name}.dat"), pumps, stop


def _comparisons(data, vdd, pumps):
    """Edge error, charge of each pump and vctrl step for each comparison."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb_clk)"], vdd / 2, "rise")
    ref = ref[ref > CORE_SETTLE]
    if ref.size < CORE_CYCLES:
        raise SimulationError(f"{ref.size} reference edges after the settle, {CORE_CYCLES} needed")
    _, errors = measure.edge_errors(ref, fb, PERIOD)
    if np.isnan(errors).any():
        raise SimulationError("a reference edge has no fb_clk edge within half a period")

    rows = []
    for edge, error in zip(ref[:CORE_CYCLES], errors[:CORE_CYCLES]):
        start, stop = edge - PERIOD / 2, min(edge + PERIOD / 2, time[-1])
        inside = (time >= start) & (time <= stop)
        charge = {output: float(np.trapezoid(data[f"i(vprobe_{instance})"][inside], time[inside]))
                  for instance, output in pumps}
        step = float(np.interp(stop, time, data["v(vctrl)"]) - np.interp(start, time, data["v(vctrl)"]))
        high_up = data["v(up)"][inside] > vdd / 2
        high_dn = data["v(dn)"][inside] > vdd / 2
        overlap = float(np.trapezoid((high_up & high_dn).astype(float), time[inside]))
        rows.append({"error": float(error), "charge": charge, "step": step, "overlap": overlap})
    return rows


def pump_charges(inputs, levels, vctrl, prefix="compare"):
    """icp1, icp2, C1 and the reset overlap from comparisons behind and ahead, and the mismatch.

    A probe's current is taken as flowing into the pump's output net (the current through
    the zero-volt source from the pump towards the net).
    """
    def compare(offset, name):
        _, pumps, stop = compare_deck(inputs, levels, vctrl, offset, name)
        ngspice.run_refined(lambda step: compare_deck(inputs, levels, vctrl, offset, name, step)[0],
                            name, inputs["folder"], COMPARE_STEPS)
        return pumps, stop

    runs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(compare, sign * COMPARE_OFFSET, f"{prefix}_{label}")
                   for sign, label in ((1, "lag"), (-1, "lead"))}
        for label, future in futures.items():
            pumps, runs[label] = future.result()
    outputs = {output for _, output in pumps}
    if not {"vctrl", "vbp"} <= outputs:
        raise SimulationError(f"pump outputs are {sorted(outputs)}, not vctrl and vbp")

    rows = {}
    for label, stop in runs.items():
        data = read_wrdata(inputs["folder"] / f"{prefix}_{label}.dat", stop=stop)
        rows[label] = _comparisons(data, inputs["vdd"], pumps)

    def mean(label, key, output=None):
        values = [row[key][output] if output else row[key] for row in rows[label][1:]]
        return float(np.mean(values))

    spread = mean("lag", "error") - mean("lead", "error")
    result = {"error_lag": mean("lag", "error"), "error_lead": mean("lead", "error"),
              "overlap": mean("lead", "overlap")}
    for output, name in (("vctrl", "icp1"), ("vbp", "icp2")):
        lag, lead = mean("lag", "charge", output), mean("lead", "charge", output)
        result[name] = (lag - lead) / spread
    result["c1"] = (mean("lag", "charge", "vctrl") - mean("lead", "charge", "vctrl")) / (
        mean("lag", "step") - mean("lead", "step"))
    result["mismatch"] = pump_mismatch(levels, vctrl, result["icp1"])
    return result


def pump_mismatch(levels, vctrl, icp1):
    """Up against down current of pump 1 at vctrl, as a fraction of their mean, signed as the
    detector's up output drives it.

    The static charge of the comparisons also holds the switches' injected charge, which
    is no current mismatch, so the pumps' own dc currents give it.
    """
    source, sink = level(levels, "up", vctrl), level(levels, "down", vctrl)
    if source <= 0 or sink <= 0:
        raise SimulationError(f"pump currents {source:.3g} and {sink:.3g} A at {vctrl:.3f} V")
    with_up, with_down = (source, sink) if icp1 > 0 else (sink, source)
    return (with_up - with_down) / ((with_up + with_down) / 2)


def vbp_impedance(inputs, vctrl, name="impedance"):
    """Small-signal impedance at vbp, and vbn's share of it, with the pumps off and vctrl held.

    The operating point failed to converge at one vctrl at ff (0.37029 V, a singular matrix at
    the preset switch) while 1 mV either side converged, so a failed run is made once more
    1 mV higher, where the impedance differs by well under a percent.
    """
    try:
        return _vbp_impedance(inputs, vctrl, name)
    except (SimulationError, ValueError):
        log = inputs["folder"] / f"{name}.log"
        if not log.is_file() or not re.search(r"singular matrix|stepping failed|\bnan\b", log.read_text()):
            raise
        print(f"{name}: no operating point at vctrl {vctrl:.5f} V, run again at {vctrl + IMPEDANCE_NUDGE:.5f} V")
        return _vbp_impedance(inputs, vctrl + IMPEDANCE_NUDGE, name)


def _vbp_impedance(inputs, vctrl, name):
    body, _ = core_deck_body(inputs, probe=False)
    deck = f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
vctl vctrl 0 {vctrl:.5f}
iinject 0 vbp dc 0 ac 1
rpd pd 0 1k
rpreset preset 0 1k
rcp_en cp_en 0 1k
rref ref_clk 0 1k
rfb fb_clk 0 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rclk_out clk_out 0 1meg
{body}{ring_loads()}
"""
    # c1 sits on the held vctrl, so it is shorted and only c2 and the devices remain at vbp
    saves = ["v(vbp)", "v(vbn)"]
    analysis = "ac dec 20 1e4 1e11"
    ngspice.run(_head(inputs, "impedance at vbp") + deck + _control(analysis, saves, f"{name}.dat", ""),
                name, inputs["folder"])
    data = read_wrdata_complex(inputs["folder"] / f"{name}.dat")
    return fit_impedance(data["frequency"], data["v(vbp)"], data["v(vbn)"])


def read_wrdata_complex(path):
    """An ac wrdata file: frequency, then real and imaginary parts of each vector."""
    text = Path(path).read_text()
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: no ac data")
    names = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if rows.shape[1] != len(names):
        raise SimulationError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    frequency = rows[:, 0]
    vectors = {"frequency": frequency}
    # with wr_singlescale each complex vector takes two columns, both headed by its name
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 >= len(names) or names[column + 1] != name:
            raise SimulationError(f"{path}: vector {name} has no imaginary column")
        vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
        column += 2
    return vectors


def fit_impedance(frequency, z_vbp, z_vbn):
    """R and the corner of vbp's impedance, and vbn's response relative to vbp's, at low frequency."""
    frequency = measure._vector("frequency", frequency)
    measure._increasing("frequency", frequency)
    z_vbp = np.asarray(z_vbp, dtype=complex)
    z_vbn = np.asarray(z_vbn, dtype=complex)
    if z_vbp.shape != frequency.shape or z_vbn.shape != frequency.shape:
        raise ValueError("impedance and frequency arrays differ in length")
    magnitude = np.abs(z_vbp)
    r = float(magnitude[0])
    if not math.isfinite(r) or r <= 0:
        raise ValueError(f"impedance at {frequency[0]:.3g} Hz is {r!r}")
    flat = magnitude[: max(3, frequency.size // 20)]
    if flat.max() / flat.min() > 1.05:
        raise ValueError("vbp's impedance is not flat at the lowest frequencies")
    below = np.flatnonzero(magnitude < r / math.sqrt(2))
    if below.size == 0:
        raise ValueError("vbp's impedance never falls 3 dB")
    index = int(below[0])
    corner = float(np.exp(np.interp(-r / math.sqrt(2), -magnitude[index - 1:index + 1],
                                    np.log(frequency[index - 1:index + 1]))))
    tau = 1 / (2 * math.pi * corner)
    return {"r": r, "tau": tau, "c2": tau / r, "vbn_share": float((z_vbn[0] / z_vbp[0]).real)}


def loop_parameters(n, gains, pumps, impedance, ratio=1.0):
    """LoopParameters at one operating point; ratio scales the pump currents to its vctrl."""
    from .model import LoopParameters

    c2 = impedance["c2"]
    kp = gains["kp"] + gains["kn"] * impedance["vbn_share"]
    overlap = pumps["overlap"]
    mismatch = pumps["mismatch"]
    return LoopParameters(f_ref=F_REF, n=n, icp1=pumps["icp1"] * ratio, icp2=pumps["icp2"] * ratio,
                          c1=pumps["c1"], c2=c2, r=impedance["r"], kv=gains["kv"], kp=kp,
                          reset_overlap=overlap, mismatch=mismatch)


def pump_ratio(levels, vctrl, reference):
    current = (level(levels, "up", vctrl) + level(levels, "down", vctrl)) / 2
    base = (level(levels, "up", reference) + level(levels, "down", reference)) / 2
    if base <= 0 or current <= 0:
        raise SimulationError(f"pump current {current:.3g} A at {vctrl:.3f} V against {base:.3g} A")
    return current / base


# preset switch

def preset_switch(inputs, name="preset"):
    """The preset level and the time constant with which the switch charges C1 to it."""
    level = preset_level(inputs, name)
    data = read_wrdata(inputs["folder"] / f"{name}.dat")
    return level, settling_time_constant(data["time"], data["v(vctrl)"])


def settling_time_constant(time, voltage, low=0.03, high=0.3):
    """Time constant of an exponential approach, fitted where the remaining error lies between
    `low` and `high` of the whole step."""
    time = measure._vector("time", time)
    voltage = measure._vector("voltage", voltage)
    measure._same_length(time=time, voltage=voltage)
    measure._increasing("time", time)
    final, start = voltage[-1], voltage[0]
    step = final - start
    if step == 0:
        raise ValueError("the voltage does not move")
    remaining = (final - voltage) / step
    inside = (remaining <= high) & (remaining >= low)
    if inside.sum() < 5:
        raise ValueError("too few points between the fit limits; the run may not have settled")
    slope = np.polyfit(time[inside], np.log(remaining[inside]), 1)[0]
    if not slope < 0:
        raise ValueError("the voltage does not approach its final value")
    tau = -1 / slope

    # the final value is the last sample, so the run must last well past the fitted part
    if time[-1] - time[inside][0] < 6 * tau:
        raise ValueError("the voltage has not settled at the end of the run")
    return tau


# the switch opens 2 ns into the run; its charge has spread over C1 well within 1 ns
RELEASE_AT = 2e-9
RELEASE_READ = 1e-9


def preset_release(inputs, level, name="preset_release"):
    """The step of vctrl on C1 as the preset switch opens, driven as the sequencer drives it.

    The switch's channel and overlap charge lands on C1 when preset falls, so the loop is
    released from a little off the preset level.
    """
    deck = f"""preset switch release
.include {inputs['header']}
.include {inputs['netlist']}
{BENCH_DRIVER}
vsupply vdd 0 {{vdd}}
vhold hold_src 0 pwl(0 {{vdd}} {RELEASE_AT:.4e} {{vdd}} {RELEASE_AT + 20e-12:.4e} 0)
xpreset_drv hold_src preset vdd 0 bench_driver
xpreset vctrl preset vdd 0 preset
cw_preset preset 0 {{0.5f*cap_scale}}
c1 vctrl 0 {{{top_capacitors()[0]:.6e}*cap_scale}}
.ic v(vctrl)={level:.6f}
""" + _control(f"tran 2p {RELEASE_AT + RELEASE_READ:.4e} 0 5p", ["v(vctrl)"], f"{name}.dat")
    ngspice.run(deck, name, inputs["folder"])
    data = read_wrdata(inputs["folder"] / f"{name}.dat")
    return release_step(data["time"], data["v(vctrl)"], RELEASE_AT, RELEASE_AT + RELEASE_READ, level)


def release_step(time, vctrl, release, read, level):
    """vctrl at `read` less vctrl at `release`, which must sit within 0.2 mV of `level`."""
    time = measure._vector("time", time)
    vctrl = measure._vector("vctrl", vctrl)
    measure._same_length(time=time, vctrl=vctrl)
    measure._increasing("time", time)
    if not time[0] <= release < read <= time[-1] * (1 + 1e-9):
        raise SimulationError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s does not hold {release:.4g} "
                              f"and {read:.4g} s")
    before = float(np.interp(release, time, vctrl))
    if abs(before - level) > 2e-4:
        raise SimulationError(f"vctrl sits at {before:.5f} V before the release, not at the preset level {level:.5f} V")
    return float(np.interp(read, time, vctrl)) - before
