"""Free-running phase noise of the ring, an estimate from the impulse sensitivity and .noise.

The ASAP7 model cards set no noise parameters, so the flicker part rests on the BSIM-CMG
defaults.
"""

from pathlib import Path

import numpy as np

from . import measure, ngspice
from .blocks import loaded_ring, project_file
from .waveform import SimulationError, read_wrdata

STAGES = 3

# ring nodes in the order of their phase, each a sixth of a period after the one before
NODES = ("n1p", "n2p", "outp", "n1n", "n2n", "outn")
COMPLEMENT = {"n1p": "n1n", "n2p": "n2n", "outp": "outn", "n1n": "n1p", "n2n": "n2p", "outn": "outp"}

# kick run
# At tt's 5.0 GHz point 20 kicks 3.0 periods apart gave the ring's integrated phase noise
# within 0.1 % of 24 kicks 3.6 periods apart. 2.5 periods still leave a clean edge between
# kicks after the guard.
KICKS = 20
KICK_CHARGE = 0.4e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 2.5
GUARD = 1.5
STEPS_PER_CYCLE = 200
HARMONICS = 4
# the ring's period settles to 0.001 ps within 1.5 ns of its start
SETTLE = 1.5e-9

# period estimate, about 100 steps a cycle at 5 ghz; 4 ps stopped on a time step at ff
FREE_STEP = 2e-12
FREE_CYCLES = 8

# frozen stage
BIAS_POINTS = 24
NOISE_LOW = 1e3
NOISE_HIGH = 1e5

# At ss_cold a plain Newton start left one bias point on a false solution, the clamp's stack
# midpoint at the low level and an internal node of its upper device near -5.9 kV, whose gate
# current put 0.2 A/sqrt(Hz) into outn. Points whose nodes leave the rails are solved again,
# first straight through gmin stepping, then through source stepping.
FROZEN_MEANS = ("", ".options noopiter gminsteps=20", ".options noopiter srcsteps=20")
RAIL_MARGIN = 0.1

# Largest sane noise current of one device into an output at NOISE_LOW. The stage's devices
# stay near 3e-10 A/sqrt(Hz) there, and their white part near 1e-11.
MAX_TOTAL = 1e-8
MAX_WHITE = 1e-9


def _ring_deck(inputs, title, band, vctrl, step, stop, extra="", save=""):
    vdd = inputs["vdd"]
    return f"""{title}
.include {inputs['header']}
.include {inputs['netlist']}
.include {project_file('spice', 'vco.sp')}
{loaded_ring(vdd, band, vctrl)}{extra}
.options method=trap
.ic v(xvco.n1p)={vdd} v(xvco.n1n)={vdd / 2}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step * 1e12:.9g}p {stop * 1e9:.9g}n 0 {step * 1e12:.9g}p
wrdata {save}
{ngspice.DONE}
.endc
.end
"""


def _node_vector(node):
    return f"v({node})" if node in ("outp", "outn") else f"v(xvco.{node})"


def _period(data, stop):
    t = data["time"]
    edges = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    edges = edges[edges > SETTLE]
    if edges.size < FREE_CYCLES // 2:
        raise SimulationError(f"{edges.size} rising edges after {SETTLE * 1e9:g} ns, the ring did not oscillate")
    return float(np.mean(np.diff(edges)))


# kick schedule and response

def kick_schedule(references, period, start, kicks=KICKS, spacing=KICK_SPACING):
    """Times and nodes of the kicks: node i % 6, phases stratified over the cycle, signs alternating.

    references maps each node to one rising crossing of its own differential voltage.
    """
    order = (np.arange(kicks) * 7) % kicks
    phases = (order + 0.5) / kicks
    times, nodes = [], []
    earliest = start
    for index in range(kicks):
        node = NODES[index % len(NODES)]
        base = references[node] + phases[index] * period
        cycles = np.ceil((earliest - base) / period)
        times.append(base + cycles * period)
        nodes.append(node)
        earliest = times[-1] + spacing * period
    signs = np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)
    return np.array(times), nodes, signs


def kick_response(edges, kick_times, period, guard=GUARD):
    """Time shift of the edges caused by each kick (s, positive when the edges come later).

    The edges between kicks are fitted together with one period and one step a kick; edges
    within `guard` periods after a kick are left out while the disturbance settles.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or kick_times.ndim != 1 or not np.isfinite(edges).all() or not np.isfinite(kick_times).all():
        raise ValueError("edges and kick times must be finite one-dimensional arrays")
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period!r}")
    if (np.diff(edges) <= 0).any() or (np.diff(kick_times) <= 0).any():
        raise ValueError("edges and kick times must be increasing")

    index = np.round((edges - edges[0]) / period)
    if (np.abs(np.diff(index) - 1) > 0).any():
        raise ValueError("edges are not one period apart; an edge is missing or doubled")
    keep = np.ones(edges.size, dtype=bool)
    for time in kick_times:
        keep &= ~((edges > time) & (edges < time + guard * period))
    after = edges[:, None] > kick_times[None, :]

    # every kick needs clean edges before and after it
    bounds = np.concatenate([[-np.inf], kick_times, [np.inf]])
    for low, high in zip(bounds[:-1], bounds[1:]):
        if not (keep & (edges > low) & (edges < high)).any():
            raise ValueError("a kick has no clean edge on one side")

    matrix = np.column_stack([np.ones(edges.size), index, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    residual = edges[keep] - matrix @ solution
    return solution[2:], float(np.sqrt(np.mean(residual ** 2))), float(solution[1])


def fit_isf(theta, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, a2, b2, ...) of the sensitivity against phase (rad)."""
    theta = np.asarray(theta, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if theta.shape != sensitivity.shape or theta.ndim != 1:
        raise ValueError("theta and sensitivity must be one-dimensional and of equal length")
    if not (np.isfinite(theta).all() and np.isfinite(sensitivity).all()):
        raise ValueError("theta and sensitivity must be finite")
    if theta.size < 2 * harmonics + 3:
        raise ValueError(f"{theta.size} samples are too few for {harmonics} harmonics")
    return np.linalg.lstsq(_basis(theta, harmonics), sensitivity, rcond=None)[0]


def isf_value(coefficients, theta):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(theta, dtype=float), harmonics) @ coefficients


def _basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * theta), np.sin(order * theta)]
    return np.column_stack(columns)


# device noise at the bias points

def signed_amplitudes(into_p, into_n, into_sum):
    """Signed noise amplitudes of one generator into both outputs over the bias points.

    Each argument holds the magnitude (A/sqrt(Hz)) of the generator's noise current into outp,
    into outn and into both together. The sign of the cross term follows from the sum; the
    output that carries more over the cycle is taken as positive throughout.
    """
    p, n, s = (np.asarray(x, dtype=float) for x in (into_p, into_n, into_sum))
    if not (p.shape == n.shape == s.shape) or p.ndim != 1:
        raise ValueError("amplitudes must be one-dimensional arrays of equal length")
    if not (np.isfinite(p).all() and np.isfinite(n).all() and np.isfinite(s).all()):
        raise ValueError("amplitudes must be finite")
    if (p < 0).any() or (n < 0).any() or (s < 0).any():
        raise ValueError("amplitudes are magnitudes and cannot be negative")

    cross = (s ** 2 - p ** 2 - n ** 2) / 2
    scale = np.max(p * n) if p.size else 0.0
    sign = np.sign(cross)
    weak = np.abs(cross) <= 1e-6 * scale
    sign[weak] = 1.0 if cross.sum() >= 0 else -1.0
    if p.sum() >= n.sum():
        return p, sign * n
    return sign * p, n


def phase_noise(theta, isf_p, isf_n, thermal, flicker, flicker_slope, freqs, flicker_freq, stages=STAGES):
    """Single-sided phase noise (rad^2/Hz) of the free-running ring from one stage's sources.

    theta: bias points over one cycle. isf_p, isf_n: sensitivity of the stage's outputs there
    (rad/C). thermal, flicker: {generator: (a_p, a_n)} signed amplitudes (A/sqrt(Hz)) at each
    point, flicker ones at flicker_freq with PSD falling as f^-flicker_slope[generator].
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or not np.isfinite(freqs).all() or (freqs <= 0).any():
        raise ValueError("freqs must be positive and finite")
    isf_p = np.asarray(isf_p, dtype=float)
    isf_n = np.asarray(isf_n, dtype=float)
    if isf_p.shape != np.shape(theta) or isf_n.shape != np.shape(theta):
        raise ValueError("each sensitivity needs one value per bias point")
    omega2 = (2 * np.pi * freqs) ** 2

    # white part: mean over the cycle of the squared effective sensitivity
    white = 0.0
    for a_p, a_n in thermal.values():
        white += np.mean((isf_p * np.asarray(a_p) + isf_n * np.asarray(a_n)) ** 2)

    # flicker: the slow fluctuation sees the cycle average of the effective sensitivity
    pink = np.zeros_like(freqs)
    for name, (a_p, a_n) in flicker.items():
        average = np.mean(isf_p * np.asarray(a_p) + isf_n * np.asarray(a_n))
        pink += average ** 2 * (flicker_freq / freqs) ** flicker_slope[name]

    return {"thermal": stages * white / omega2, "flicker": stages * pink / omega2}


# ngspice noise tables

def read_noise_table(path):
    """{device: (total, flicker)} output noise densities at each frequency of one wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"noise table {path} is missing") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"noise table {path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"noise table {path} holds a value that is not a number") from None
    if rows.shape[1] != len(names):
        raise SimulationError(f"noise table {path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.isfinite(rows).all():
        raise SimulationError(f"noise table {path} holds NaN or infinity")

    columns = {}
    for position, name in enumerate(names):
        columns.setdefault(name, position)
    table = {}
    for name, position in columns.items():
        if not name.startswith("onoise_") or name.startswith("onoise_total") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if "_" in device.split(".")[-1]:
            continue
        flicker = f"onoise_{device}_1overf"
        if flicker not in columns:
            raise SimulationError(f"noise table {path}: no flicker column for {device}")
        table[device] = (rows[:, position], rows[:, columns[flicker]])
    if not table:
        raise SimulationError(f"noise table {path} names no device")
    return table


def _frozen_deck(inputs, points, folder, tag, indices, options=""):
    lines = [
        "ring noise, one stage frozen at the bias points of the cycle",
        f".include {inputs['header']}",
        f".include {inputs['netlist']}",
        f"vsupply vdd 0 {inputs['vdd']}",
        "vinp inp 0 0 ac 1",
        "vinn inn 0 0",
        "vhp outp 0 0",
        "vhn outn 0 0",
        "vbp vbp 0 0",
        "vbn vbn 0 0",
        "xdut inp inn outp outn vbp vbn vdd 0 delay_cell",
        "",
        "* noise current into each held output and into both, as voltages over 1 ohm",
        "hp hp 0 vhp 1",
        "hn hn 0 vhn 1",
        "hs hs 0 poly(2) vhp vhn 0 1 1",
        options,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    plot = 1
    for index in indices:
        for source, value in zip(("vinp", "vinn", "vhp", "vhn", "vbp", "vbn"), points[index]):
            lines.append(f"alter {source} dc = {value:.6f}")
        lines += ["op", f"wrdata {folder / f'{tag}_{index}_op.txt'} all"]
        for output in ("hp", "hn", "hs"):
            lines.append(f"noise v({output}) vinp lin 2 {NOISE_LOW:g} {NOISE_HIGH:g} 1")
            lines.append(f"setplot noise{plot}")
            lines.append(f"wrdata {folder / f'{tag}_{index}_{output}.txt'} all")
            plot += 2
    lines += [ngspice.DONE, ".endc", ".end", ""]
    return "\n".join(lines)


def read_operating_point(path):
    """{node: voltage} of every node, internal ones included, from the wrdata of one op."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SimulationError(f"operating point {path} is missing") from None
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise SimulationError(f"operating point {path} is not one row under its names")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError:
        raise SimulationError(f"operating point {path} holds a value that is not a number") from None

    # branch currents and the current-sensing outputs are not node voltages
    voltages = {name: value for name, value in zip(lines[0], values)
                if "#branch" not in name and "$" not in name and name not in ("hp", "hn", "hs")}
    if not voltages:
        raise SimulationError(f"operating point {path} names no node")
    return voltages


def stray_nodes(voltages, vdd, margin=RAIL_MARGIN):
    """Nodes of an operating point that lie outside the rails by more than margin (V), worst first."""
    if not voltages:
        raise ValueError("an operating point needs at least one node")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    excess = {name: max(-margin - value, value - vdd - margin) for name, value in voltages.items()}
    for name, value in voltages.items():
        if not np.isfinite(value):
            excess[name] = np.inf
    return [name for name in sorted(excess, key=excess.get, reverse=True) if excess[name] > 0]


def _solve_frozen(inputs, points, folder, tag):
    """Runs the frozen stage at every bias point, each under the first means that keeps it on the rails."""
    vdd = inputs["vdd"]
    pending = list(range(len(points)))
    for level, options in enumerate(FROZEN_MEANS):
        name = f"{tag}_frozen" if level == 0 else f"{tag}_frozen_{level}"
        for index in pending:
            for suffix in ("op", "hp", "hn", "hs"):
                (folder / f"{tag}_{index}_{suffix}.txt").unlink(missing_ok=True)
        try:
            ngspice.run(_frozen_deck(inputs, points, folder, tag, pending, options), name, folder)
        except SimulationError:
            log = folder / f"{name}.log"
            if level + 1 == len(FROZEN_MEANS) or not log.is_file() or \
                    not ngspice.operating_point_failed(log.read_text(errors="replace")):
                raise
        stray = {}
        for index in pending:
            path = folder / f"{tag}_{index}_op.txt"
            nodes = stray_nodes(read_operating_point(path), vdd) if path.is_file() else ["(no operating point)"]
            if nodes:
                stray[index] = nodes
        if not stray:
            return
        pending = sorted(stray)
        if level + 1 < len(FROZEN_MEANS):
            print(f"{tag}: bias points {', '.join(map(str, pending))} left the rails "
                  f"({stray[pending[0]][0]} first), solved again with {FROZEN_MEANS[level + 1]}")
    index = pending[0]
    raise SimulationError(f"{tag}: bias point {index} has no operating point within the rails "
                          f"under any means; {', '.join(stray[index][:3])} lie outside")


def _stage_sources(folder, tag, count):
    """Signed thermal and flicker amplitudes of each device, and each flicker slope."""
    tables = {output: [read_noise_table(folder / f"{tag}_{index}_{output}.txt") for index in range(count)]
              for output in ("hp", "hn", "hs")}
    devices = sorted(tables["hp"][0])
    for output, series in tables.items():
        for table in series:
            if sorted(table) != devices:
                raise SimulationError(f"noise tables of {tag} name different devices")
    if len(devices) < 10:
        raise SimulationError(f"noise tables of {tag} name only {len(devices)} devices")

    thermal, flicker, slope = {}, {}, {}
    for device in devices:
        total = {output: np.array([table[device][0] for table in tables[output]]) for output in tables}
        pink = {output: np.array([table[device][1] for table in tables[output]]) for output in tables}
        white = {output: np.sqrt(np.clip(total[output][:, 0] ** 2 - pink[output][:, 0] ** 2, 0, None))
                 for output in tables}

        # a false operating point shows as noise far past any the stage makes
        for output in tables:
            worst = int(np.argmax(total[output][:, 0]))
            if total[output][worst, 0] > MAX_TOTAL:
                raise SimulationError(
                    f"noise tables of {tag}: {device} puts {total[output][worst, 0]:.3g} A/sqrt(Hz) into "
                    f"{output} at bias point {worst}, past the sane {MAX_TOTAL:g}")
            worst = int(np.argmax(white[output]))
            if white[output][worst] > MAX_WHITE:
                raise SimulationError(
                    f"noise tables of {tag}: {device} puts {white[output][worst]:.3g} A/sqrt(Hz) of white noise "
                    f"into {output} at bias point {worst}, past the sane {MAX_WHITE:g}")
        thermal[device] = signed_amplitudes(white["hp"], white["hn"], white["hs"])
        flicker[device] = signed_amplitudes(pink["hp"][:, 0], pink["hn"][:, 0], pink["hs"][:, 0])

        # flicker slope from both frequencies, weighted towards the points that carry it
        low, high = pink["hp"][:, 0] + pink["hn"][:, 0], pink["hp"][:, 1] + pink["hn"][:, 1]
        if low.sum() > 0 and high.sum() > 0:
            slope[device] = 2 * np.log(low.sum() / high.sum()) / np.log(NOISE_HIGH / NOISE_LOW)
        else:
            slope[device] = 1.0
    return thermal, flicker, slope


def ring_phase_noise(inputs, band, vctrl, freqs, folder=None):
    """Thermal and flicker phase noise (rad^2/Hz, single-sided) of the free-running ring."""
    folder = Path(folder or inputs["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    if band not in range(8):
        raise ValueError(f"band must be 0 to 7, got {band!r}")
    freqs = np.asarray(freqs, dtype=float)
    tag = f"ring_noise_b{band}_{round(vctrl * 1e4):04d}"
    nodes = [_node_vector(node) for node in NODES]

    # period and phase
    stop = SETTLE + 1.2e-9
    save = folder / f"{tag}_free.txt"
    deck = _ring_deck(inputs, "ring noise, free run", band, vctrl, FREE_STEP, stop,
                      save=f"{save} " + " ".join(nodes))
    ngspice.run(deck, f"{tag}_free", folder)
    data = read_wrdata(save, stop=stop)
    period = _period(data, stop)
    references = {}
    for node in NODES:
        diff = data[_node_vector(node)] - data[_node_vector(COMPLEMENT[node])]
        crossings = measure.crossings(data["time"], diff, 0.0, "rise")
        crossings = crossings[crossings > SETTLE]
        if crossings.size == 0:
            raise SimulationError(f"node {node} never crosses its complement")
        references[node] = float(crossings[0])

    # kick run, trap at STEPS_PER_CYCLE
    start = SETTLE + 2.5 * period
    times, kicked, signs = kick_schedule(references, period, start)
    stop = np.ceil((times[-1] + (KICK_SPACING + 1) * period) / 1e-12) * 1e-12
    sources = []
    for node in NODES:
        points = ["0 0"]
        for time, name, sign in zip(times, kicked, signs):
            if name != node:
                continue
            peak = sign * 2 * KICK_CHARGE / KICK_WIDTH
            points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
        target = "outp" if node == "outp" else "outn" if node == "outn" else f"xvco.{node}"
        sources.append(f"ikick_{node} 0 {target} pwl({' '.join(points)})")
    save = folder / f"{tag}_kick.txt"
    deck = _ring_deck(inputs, "ring noise, charge kicks", band, vctrl, period / STEPS_PER_CYCLE, stop,
                      extra="* charge kicks\n" + "\n".join(sources) + "\n",
                      save=f"{save} v(vbp) v(vbn) " + " ".join(nodes))
    ngspice.run(deck, f"{tag}_kick", folder)
    data = read_wrdata(save, stop=stop)
    t = data["time"]
    edges = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    edges = edges[edges > SETTLE + period]
    try:
        shifts, residual, period = kick_response(edges, times, period)
    except ValueError as error:
        raise SimulationError(f"kick run {save}: {error}") from None
    if residual > 0.2 * np.sqrt(np.mean(shifts ** 2)):
        raise SimulationError(f"kick run {save}: edge residual {residual:.3g} s against shifts of "
                              f"{np.sqrt(np.mean(shifts ** 2)):.3g} s rms")

    # sensitivity of each node in its own phase, one function for all six by symmetry
    theta = []
    for time, node in zip(times, kicked):
        diff = data[_node_vector(node)] - data[_node_vector(COMPLEMENT[node])]
        crossings = measure.crossings(t, diff, 0.0, "rise")
        before = crossings[crossings <= time]
        if before.size == 0:
            raise SimulationError(f"kick run {save}: no crossing of {node} before {time:.4g} s")
        theta.append(2 * np.pi * ((time - before[-1]) / period % 1))
    sensitivity = -2 * np.pi * shifts / period / (signs * KICK_CHARGE)
    coefficients = fit_isf(np.array(theta), sensitivity)

    # one cycle of stage 2 (inputs n1p, n1n) before the first kick
    diff = data["v(xvco.n2p)"] - data["v(xvco.n2n)"]
    crossings = measure.crossings(t, diff, 0.0, "rise")
    crossings = crossings[(crossings > SETTLE) & (crossings < times[0] - period)]
    if crossings.size == 0:
        raise SimulationError(f"kick run {save}: no full cycle of stage 2 before the first kick")
    phase = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sample = crossings[-1] + phase / (2 * np.pi) * period
    names = ("v(xvco.n1p)", "v(xvco.n1n)", "v(xvco.n2p)", "v(xvco.n2n)", "v(vbp)", "v(vbn)")
    points = np.column_stack([np.interp(sample, t, data[name]) for name in names])

    # stage 2 frozen at each point
    _solve_frozen(inputs, points, folder, tag)
    thermal, flicker, slope = _stage_sources(folder, tag, BIAS_POINTS)
    isf_p = isf_value(coefficients, phase)
    isf_n = isf_value(coefficients, phase - np.pi)
    result = phase_noise(phase, isf_p, isf_n, thermal, flicker, slope, freqs, NOISE_LOW)
    result["f0"] = 1 / period
    return result
