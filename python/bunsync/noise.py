"""Device-noise estimates of the control, divider and output paths for the loop model.

ngspice has no periodic noise analysis, so every figure here is an estimate from .noise at
an operating point, or at the frozen instant of an edge, or from kT/C over a slew. The ASAP7
cards set no noise parameters, so the flicker part rests on the BSIM-CMG defaults.
"""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.integrate import trapezoid

from . import kit, measure, ngspice
from .blocks import project_file, top_capacitors
from .waveform import SimulationError, read_wrdata

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

F_REF = 250e6
REFERENCE_FLOOR_DBC = -150.0

POINTS_PER_DECADE = 20
SWEEP_MARGIN = 1.02

# gains are handed to ngspice in GHz/V, so that the summing node stays near a volt
GAIN_UNIT = 1e9


class Spectrum(NamedTuple):
    """A density on the frequency grid, and the part of it that the devices' 1/f noise makes."""
    total: np.ndarray
    flicker: np.ndarray

    def scaled(self, factor):
        """The density with every device's 1/f part times factor."""
        return self.total + (factor - 1) * self.flicker


# The bias generator's devices are grouped by the letter after the element letter: r for the
# replica half-buffer (Nrtail), o for the output half-buffer (Notail), and anything else for the
# amplifier with its start-up and power-down devices (Nami1, Npdvbn).
AMPLIFIER = "bias amplifier"
REPLICA = "bias replica"
LOOP_RESISTOR = "loop resistor"
NOISY = "NnMmRr"


def bias_group(device):
    tag = device[1:2].lower()
    if tag == "r":
        return REPLICA
    if tag == "o":
        return LOOP_RESISTOR
    return AMPLIFIER


# frequency grid

def _grid(freqs):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 1:
        raise ValueError("freqs must be a one-dimensional array of at least one frequency")
    if not np.isfinite(freqs).all() or (freqs <= 0).any():
        raise ValueError("freqs must be finite and positive")
    if (np.diff(freqs) <= 0).any():
        raise ValueError("freqs must be strictly increasing")
    return freqs


def _on_grid(simulated, psd, freqs):
    if simulated[0] > freqs[0] * (1 + 1e-9) or simulated[-1] < freqs[-1] * (1 - 1e-9):
        raise SimulationError(
            f"noise sweep covers {simulated[0]:.4g} to {simulated[-1]:.4g} Hz, "
            f"short of {freqs[0]:.4g} to {freqs[-1]:.4g} Hz")
    return np.interp(np.log(freqs), np.log(simulated), psd)


# .noise runs

def read_noise(path, vectors, freqs):
    """Spectra (squared units per Hz) of the named vectors from a wrdata file, on freqs."""
    freqs = _grid(freqs)
    data = read_wrdata(path)
    missing = [name for name in vectors if name not in data]
    if missing:
        raise SimulationError(f"{path}: no noise vector {', '.join(missing)}")
    simulated = data["time"]
    if (simulated <= 0).any():
        raise SimulationError(f"{path}: the frequency scale holds a value that is not positive")
    spectra = {}
    for name in vectors:
        psd = data[name]
        if (psd < 0).any():
            raise SimulationError(f"{path}: {name} holds a negative power density")
        spectra[name] = _on_grid(simulated, psd, freqs)
    return spectra


def _noise_control(analyses):
    return f""".control
set num_threads=1
set sqrnoise
set wr_vecnames
set wr_singlescale
{analyses}
{ngspice.DONE}
.endc
.end
"""


def run_noise(body, output, source, freqs, folder, name, vectors=()):
    """Runs .noise of output against source and returns {vector: PSD on freqs}.

    body is the deck between the title and the control block. "onoise_spectrum" is always
    returned; vectors adds ngspice's per-device ones (onoise_n.x1.n2 and so on).
    """
    return run_noises(body, [output], source, freqs, folder, name, vectors)[0]


def run_noises(body, outputs, source, freqs, folder, name, vectors=()):
    """.noise of each output in turn against source in one ngspice run, as run_noise gives it."""
    freqs = _grid(freqs)
    if not outputs:
        raise ValueError("no output to run .noise on")
    start = freqs[0] / SWEEP_MARGIN
    # ngspice ends a decade sweep on the last point below stop, so stop is a step further out
    stop = freqs[-1] * SWEEP_MARGIN * 10 ** (1 / POINTS_PER_DECADE)
    names = ["onoise_spectrum", *vectors]
    files = [f"{name}.noise"] if len(outputs) == 1 else [f"{name}_{index}.noise" for index in range(len(outputs))]

    # each .noise makes a plot of spectra and one of totals, so the spectra are every other plot
    analyses = []
    for index, (output, data) in enumerate(zip(outputs, files)):
        analyses += [f"noise {output} {source} dec {POINTS_PER_DECADE} {start:.6e} {stop:.6e} 1",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata {data} {' '.join(names)}"]
    analyses = "\n".join(analyses)

    # sqrnoise makes the spectra power densities, so devices add; the summary interval of
    # one point is what makes ngspice keep the per-device spectra
    deck = f"{name} noise\n{body}\n" + _noise_control(analyses)
    ngspice.run(deck, name, folder)
    return [read_noise(Path(folder) / data, names, freqs) for data in files]


def subckt_devices(netlist, subckt):
    """Names of the noisy elements (transistors and resistors) of one subcircuit in a netlist."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise SimulationError(f"{netlist}: no subcircuit {subckt}")
    devices = [line.split()[0] for line in found.group(0).splitlines()
               if line[:1] in NOISY and len(line.split()) > 1]
    if not devices:
        raise SimulationError(f"{netlist}: subcircuit {subckt} holds no noisy element")
    return devices


def _device_vector(instance, device):
    device = device.lower()
    return f"onoise_{device[0]}.{instance}.{device}"


def _sum(spectra, vectors):
    return sum((spectra[vector] for vector in vectors), np.zeros_like(spectra["onoise_spectrum"]))


def _is_transistor(device):
    return device[:1] in "Nn"


def _head(inputs):
    return f".include {inputs['header']}\n.include {inputs['netlist']}\n"


def _bias_with_loads(vctrl):
    # the ring's three stages switched one way, both pumps idle, c2 on vbp
    return f"""
vsupply vdd 0 {{vdd}}
vpd pd 0 0
vctl vctrl 0 dc {vctrl:.6f} ac 0
xbias vctrl vbp vbn pd vdd 0 bias
xstage1 vdd 0 s1p s1n vbp vbn vdd 0 delay_cell
xstage2 vdd 0 s2p s2n vbp vbn vdd 0 delay_cell
xstage3 vdd 0 s3p s3n vbp vbn vdd 0 delay_cell
xcp2 0 vdd 0 vdd vbp vbn vbp vdd 0 cp
c2 vbp 0 {{{top_capacitors()[1]:.6e}*cap_scale}}
cw_vbp vbp 0 {{1.0f*cap_scale}}
cw_vbn vbn 0 {{1.0f*cap_scale}}
cw_vctrl vctrl 0 {{1.0f*cap_scale}}
"""


# estimates

def bias_generator(inputs, vctrl, kn, kp, freqs):
    """Open-loop ring frequency noise (Hz^2/Hz) from each group of bias devices, on freqs.

    The ring's frequency moves by kn per volt of vbn and kp per volt of vbp. Both are summed
    inside the deck, so the correlation of the two nodes is kept.
    """
    kn = float(kn)
    kp = float(kp)
    if not (np.isfinite(kn) and np.isfinite(kp)) or kn == 0 and kp == 0:
        raise ValueError(f"kn and kp must be finite and not both zero, got {kn}, {kp}")
    devices = subckt_devices(inputs["netlist"], "bias")
    groups = {}
    for device in devices:
        groups.setdefault(bias_group(device), []).append(device)
    for group in (AMPLIFIER, REPLICA, LOOP_RESISTOR):
        if group not in groups:
            raise SimulationError(f"the bias subcircuit holds no device of the {group}")

    body = _head(inputs) + _bias_with_loads(vctrl) + f"""
xcp1 0 vdd 0 vdd vctrl vbn vbp vdd 0 cp
efreq freq 0 poly(2) vbn 0 vbp 0 0 {kn / GAIN_UNIT:.9e} {kp / GAIN_UNIT:.9e}
"""
    vectors = {device: _device_vector("xbias", device) for device in devices}
    flicker = {device: vectors[device] + "_1overf" for device in devices if _is_transistor(device)}
    spectra = run_noise(body, "v(freq)", "vctl", freqs, inputs["folder"], "noise_bias",
                        list(vectors.values()) + list(flicker.values()))
    scale = GAIN_UNIT ** 2
    return {group: Spectrum(scale * _sum(spectra, [vectors[device] for device in members]),
                            scale * _sum(spectra, [flicker[device] for device in members if device in flicker]))
            for group, members in groups.items()}


def pump(inputs, vctrl, freqs):
    """Noise current (A^2/Hz) into the output of one pump with both switches on, as a Spectrum."""
    devices = subckt_devices(inputs["netlist"], "cp")
    body = _head(inputs) + _bias_with_loads(vctrl) + """
xcp1 vdd 0 vdd 0 out vbn vbp vdd 0 cp
vsense out vctrl 0
hsense current 0 vsense 1
"""
    vectors = [_device_vector("xcp1", device) for device in devices]
    flicker = [_device_vector("xcp1", device) + "_1overf" for device in devices if _is_transistor(device)]
    spectra = run_noise(body, "v(current)", "vctl", freqs, inputs["folder"], "noise_pump", vectors + flicker)
    return Spectrum(_sum(spectra, vectors), _sum(spectra, flicker))


# path edges

# Each path's edges in the order they happen, from the ring's crossing to the path's output.
# At N = 20 (sel0 and sel1 high) fb_clk rises through flop c and the toggle flop h.
OUTPUT_CHAIN = (("xd2s_out.amp", "rise"), ("xd2s_out.mid", "fall"), ("clk_d2s", "rise"), ("xbuf.n1", "fall"),
                ("xbuf.n2", "rise"), ("xbuf.n3", "fall"), ("clk_out", "rise"))
DIVIDER_CHAIN = (("xd2s_div.amp", "rise"), ("xd2s_div.mid", "fall"), ("clk_div", "rise"), ("xdiv2.qn", "fall"),
                 ("div_half", "rise"), ("xdivn.qnc", "fall"), ("xdivn.qc", "rise"), ("xdivn.qnh", "fall"),
                 ("xdivn.qh", "rise"), ("xdivn.t2", "fall"), ("fb_clk", "rise"))

# Besides the edge nodes, the frozen deck holds the ring pair and the dividers' latch and
# dynamic nodes at their values of the instant, since a DC solution would not keep their state.
# Stack midpoints and the d2s's analog nodes are left to the DC solution.
HELD = ("ringp", "ringn", "div_halfb", "xdiv2.a", "xdiv2.b", "xdivn.da", "xdivn.aa", "xdivn.ab", "xdivn.qna",
        "xdivn.qa", "xdivn.ba", "xdivn.bb", "xdivn.qnb", "xdivn.qb", "xdivn.ca", "xdivn.cb", "xdivn.ha",
        "xdivn.hb", "xdivn.t1", "xdivn.s0r", "xdivn.s1r")
OUTPUT_CELLS = {"xd2s_out": "d2s", "xbuf": "outbuf"}
DIVIDER_CELLS = {"xd2s_div": "d2s", "xdiv2": "div2", "xdivn": "divn"}

# the detector's inverted inputs, kept as a kT/C estimate
DETECTOR_NODES = {"xpfd.fbn": "fall", "xpfd.refn": "fall"}

LOAD = "INVx8_ASAP7_75t_R"
F_CLOCK = 5e9

# The ring's period settles within 1.5 ns of its start. fb_clk rises once a reference period,
# so a run one period and 0.2 ns past the settle holds a rise after it, and the chains take
# under 150 ps.
PATH_STEP = 2e-12
PATH_SETTLE = 2e-9
PATH_STOP = PATH_SETTLE + 1 / F_REF + 0.2e-9
DETECTOR_SETTLE = 0.5e-9
STAGE_DELAY = 150e-12
START_WINDOW = 0.5 / F_CLOCK
KTC_FREQS = np.logspace(7, 13, 121)
CONDUCTANCE_STEP = 2e-3
MAX_REGENERATION = 3.0
# the edge spectra are smooth, so five points a decade serve
EDGE_POINTS_PER_DECADE = 5

# The duty corrector is closed around a linear stand-in of the d2s, whose duty falls by
# DUTY_PER_TRIM per volt of trim (tt, 5 GHz: +7.1 % at vdd/2 - 0.25 V, -10.4 % at vdd/2 + 0.25 V).
# Below the corrector's bandwidth the edge noise does not depend on it.
DUTY_PER_TRIM = 0.35


def _path_cells(vdd, corrector=True, dividers="vdd"):
    # both paths as the top level wires them, trim held at mid-rail; the frozen deck leaves out the
    # corrector, whose noise reaches clk_out through trim alone and is counted there
    dcc = "xdcc clk_out trim vdd 0 dcc" if corrector else ""
    return f"""{kit.cell_netlist(LOAD)}
vtrim trim 0 {vdd / 2:.6f}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
xbuf clk_d2s clk_out vdd 0 outbuf
{dcc}
xload 0 vdd clk_out load_out {LOAD}
cload clk_out 0 {{20f*cap_scale}}
xd2s_div ringp ringn trim_mid clk_div vdd 0 d2s
rmid_top vdd trim_mid {{200k*res_scale}}
rmid_bot trim_mid 0 {{200k*res_scale}}
xdiv2 clk_div div_half div_halfb {dividers} 0 div2
xdivn div_half sel0 sel1 fb_clk {dividers} 0 divn
cw_ringp ringp 0 {{1.0f*cap_scale}}
cw_ringn ringn 0 {{1.0f*cap_scale}}
cw_trim trim 0 {{0.5f*cap_scale}}
cw_clk_d2s clk_d2s 0 {{0.5f*cap_scale}}
cw_clk_out clk_out 0 {{0.5f*cap_scale}}
cw_trim_mid trim_mid 0 {{0.5f*cap_scale}}
cw_clk_div clk_div 0 {{0.5f*cap_scale}}
cw_div_half div_half 0 {{0.5f*cap_scale}}
cw_div_halfb div_halfb 0 {{0.5f*cap_scale}}
cw_fb_clk fb_clk 0 {{0.5f*cap_scale}}

* the dividers' dynamic nodes leave no operating point at ff without a shunt; 1 gohm against
* drivers of a few kohm adds no noise worth counting
.options rshunt=1e9
"""


EDGE_INVERTER = """.subckt edge_inv in out vdd vss
nn out in vss vss nmos_rvt l=20n nfin=4
np out in vdd vdd pmos_rvt l=20n nfin=4
.ends edge_inv
"""


def _path_deck(inputs, band, vctrl, nodes):
    vdd = inputs["vdd"]
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))
    saves = " ".join(f"v({node})" for node in nodes)
    return f"""divider and output paths on the ring
{_head(inputs)}.include {project_file('spice', 'vco.sp')}
{EDGE_INVERTER}
vsupply vdd 0 {vdd}
vpd pd 0 0
vctl vctrl 0 {vctrl:.6f}
{bits}
xbias vctrl vbp vbn pd vdd 0 bias
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco
{_path_cells(vdd, dividers="vdddiv")}
* the dividers leave no operating point at ss beside the running ring, so they start unpowered
vdividers vdddiv 0 pwl(0 0 100p {vdd})
* one reference edge through real edges into the detector; an edge at 7 ns on the 2 ps grid
* stopped the run at tt on too small a time step, so the edge sits off the grid
vref refsrc 0 pwl(0 0 1.0007n 0 1.0157n {vdd})
ven en 0 {vdd}
xref1 refsrc refb vdd 0 edge_inv
xref2 refb ref_clk vdd 0 edge_inv
xpfd ref_clk fb_clk en up upb dn dnb vdd 0 pfd
cw_ref_clk ref_clk 0 {{0.5f*cap_scale}}
cw_up up 0 {{0.5f*cap_scale}}
cw_upb upb 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_dnb dnb 0 {{0.5f*cap_scale}}
.options method=trap
.ic v(xvco.n1p)={vdd} v(xvco.n1n)={vdd / 2}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {PATH_STEP * 1e12:g}p {PATH_STOP * 1e9:g}n 0 {PATH_STEP * 1e12:g}p
wrdata paths.dat {saves}
{ngspice.DONE}
.endc
.end
"""


def chain_edges(data, chain, vdd, settle=PATH_SETTLE):
    """Instant, slew and ramp time of each edge of a chain, from the last output edge back.

    Each edge is its node's last crossing of vdd/2 before the next edge of the chain, at most
    STAGE_DELAY before it. The ramp time is the swing from the node's level before the edge
    (its extreme over START_WINDOW) to vdd/2, over the slew.
    """
    t = data["time"]
    edges = []
    later = None
    for node, edge in reversed(chain):
        key = f"v({node})"
        if key not in data:
            raise SimulationError(f"no vector {key} in the path run")
        v = data[key]
        times = measure.crossings(t, v, vdd / 2, edge)
        if later is None:
            times = times[times > settle]
        else:
            times = times[(times <= later) & (times > later - STAGE_DELAY)]
        if times.size == 0:
            raise SimulationError(f"no {edge} edge of {node} in the path run where the chain needs one")
        time = float(times[-1])
        slope = float(np.interp(time, t, np.gradient(v, t)))
        if edge == "rise" and slope <= 0 or edge == "fall" and slope >= 0:
            raise SimulationError(f"the slope of {node} at its {edge} edge has the wrong sign")
        window = v[(t >= time - START_WINDOW) & (t <= time)]
        start = window.min() if edge == "rise" else window.max()
        edges.append({"node": node, "edge": edge, "time": time, "slew": abs(slope),
                      "ramp": abs(vdd / 2 - start) / abs(slope)})
        later = time
    if edges[-1]["time"] <= settle:
        raise SimulationError(f"the chain to {chain[-1][0]} starts before the ring settles")
    return edges[::-1]


def edge_slews(data, nodes, vdd, settle=DETECTOR_SETTLE):
    """Median |dV/dt| at vdd/2 of each node's named edge after settle."""
    t = data["time"]
    slews = {}
    for node, edge in nodes.items():
        key = f"v({node})"
        if key not in data:
            raise SimulationError(f"no vector {key} in the path run")
        v = data[key]
        times = measure.crossings(t, v, vdd / 2, edge)
        times = times[times > settle]
        if times.size == 0:
            raise SimulationError(f"no {edge} edge of {node} after {settle:.3g} s")
        slope = np.interp(times, t, np.gradient(v, t))
        if edge == "rise" and (slope <= 0).any() or edge == "fall" and (slope >= 0).any():
            raise SimulationError(f"the slope of {node} at its {edge} edges has the wrong sign")
        slews[node] = float(np.median(np.abs(slope)))
    return slews


# frozen edges

def _flicker_vectors(netlist, cells):
    return [_device_vector(instance, device) + "_1overf"
            for instance, cell in cells.items()
            for device in subckt_devices(netlist, cell) if _is_transistor(device)]


def _frozen_deck(inputs, edges, values, vectors, freqs, name):
    """Both paths with HELD and every chain node held, one .noise per edge at its instant's values.

    values[k] maps every held node to its voltage at edge k's instant.
    """
    vdd = inputs["vdd"]
    held = list(HELD)
    chain = [edge["node"] for edge in edges]
    start = freqs[0] / SWEEP_MARGIN
    stop = freqs[-1] * SWEEP_MARGIN * 10 ** (1 / EDGE_POINTS_PER_DECADE)
    sources = [f"vheld{index} {node} 0 dc 0" + (" ac 1" if index == 0 else "") for index, node in enumerate(held)]
    for index, node in enumerate(chain):
        sources += [f"vedge{index} {node} 0 dc 0", f"hedge{index} hedge{index} 0 vedge{index} 1"]

    analyses = []
    for index, point in enumerate(values):
        for number, node in enumerate(held):
            analyses.append(f"alter vheld{number} dc = {point[node]:.6f}")
        for number, node in enumerate(chain):
            analyses.append(f"alter vedge{number} dc = {point[node]:.6f}")
        value = point[chain[index]]
        analyses += ["op",
                     f"wrdata {name}_{index}.held i(vedge{index})",
                     f"alter vedge{index} dc = {value + CONDUCTANCE_STEP:.6f}",
                     "op",
                     f"wrdata {name}_{index}.stepped i(vedge{index})",
                     f"alter vedge{index} dc = {value:.6f}",
                     f"noise v(hedge{index}) vheld0 dec {EDGE_POINTS_PER_DECADE} {start:.6e} {stop:.6e} 1",
                     "setplot previous",
                     f"wrdata {name}_{index}.noise onoise_spectrum {' '.join(vectors)}"]
    analyses = "\n".join(analyses)
    return f"""divider and output path edges, frozen at each edge
{_head(inputs)}
vsupply vdd 0 {vdd}
{_path_cells(vdd, corrector=False)}
* held nodes, and each edge node's current as a voltage over 1 ohm
{chr(10).join(sources)}
""" + _noise_control(analyses)


def read_held_currents(folder, name, count):
    """Current into each edge's held node and the node's conductance, from the frozen run.

    Each edge leaves two files, the held source's current at the instant's voltage (.held) and
    with the node CONDUCTANCE_STEP higher (.stepped). The current is signed as it flows into
    the node from the circuit, and the conductance is positive where the circuit pulls the node
    back.
    """
    values = {}
    for kind in ("held", "stepped"):
        found = []
        for index in range(count):
            path = Path(folder) / f"{name}_{index}.{kind}"
            data = read_wrdata(path)
            vector = f"i(vedge{index})"
            if vector not in data or data[vector].size != 1:
                raise SimulationError(f"{path}: no single value of {vector}")
            found.append(float(data[vector][0]))
        values[kind] = np.array(found)
    current, stepped = values["held"], values["stepped"]
    if (current == 0).any():
        raise SimulationError(f"a held current of {name} is zero")
    return current, (current - stepped) / CONDUCTANCE_STEP


def edge_windows(ramp, tau):
    """The integrals of the node's memory of a charge error and of its square over the ramp (s).

    The node holds a charge error with time constant tau, its capacitance over its
    conductance, and gathers it from the start of its ramp, so a slow noise current acts for
    the first integral and a white one for the second. A negative tau is a node that
    regenerates.
    """
    if not (np.isfinite(ramp) and ramp > 0) or not np.isfinite(tau) or tau == 0:
        raise ValueError(f"ramp must be positive and tau finite and not zero, got {ramp!r} and {tau!r}")
    ratio = ramp / tau
    if ratio < -MAX_REGENERATION:
        raise ValueError(f"the node regenerates {-ratio:.3g} time constants within its ramp, past the linear estimate")
    if abs(ratio) < 1e-6:
        return ramp, ramp
    return tau * -np.expm1(-ratio), tau / 2 * -np.expm1(-2 * ratio)


def edge_time_noise(noise, slew, ramp, current, conductance):
    """White variance (s^2) and flicker density (s^2/Hz) of one edge's time.

    noise is the Spectrum of the current into the held edge node (A^2/Hz), current the held
    node's current at the crossing (the edge's own, capacitance times slew) and conductance its
    small-signal conductance there. The voltage error at the crossing is the noise charge that
    the node gathers over its windows, over its capacitance, and the time error is that voltage
    over the slew. The 1/f part is slow against the windows and keeps its shape.
    """
    total = np.asarray(noise.total, dtype=float)
    flicker = np.asarray(noise.flicker, dtype=float)
    if total.shape != flicker.shape or total.ndim != 1 or total.size == 0:
        raise ValueError("total and flicker must be one-dimensional and of equal length")
    if not (np.isfinite(total).all() and np.isfinite(flicker).all()) or (flicker < 0).any():
        raise ValueError("noise densities must be finite and not negative")
    if (flicker > total * (1 + 1e-6)).any():
        raise ValueError("the 1/f part exceeds the total")
    if not (np.isfinite(slew) and slew > 0 and np.isfinite(current) and current != 0):
        raise ValueError(f"slew must be positive and current not zero, got {slew!r} and {current!r}")
    if not np.isfinite(conductance):
        raise ValueError(f"conductance must be finite, got {conductance!r}")
    current = abs(current)
    capacitance = current / slew
    tau = capacitance / conductance if conductance != 0 else np.inf
    slow, white_window = edge_windows(ramp, tau) if np.isfinite(tau) else (ramp, ramp)
    white = float(np.median(np.clip(total - flicker, 0, None)))
    return white * white_window / (2 * current ** 2), flicker * (slow / current) ** 2


def chain_phase_noise(edge_noise, f_carrier, freqs):
    """Phase noise (rad^2/Hz at f_carrier) of a chain's independent edge errors, as a Spectrum.

    edge_noise holds (white variance, flicker density) of each edge, as edge_time_noise gives
    them. The white errors are sampled once per carrier cycle.
    """
    freqs = _grid(freqs)
    if not edge_noise:
        raise ValueError("a chain needs at least one edge")
    variance = sum(white for white, _ in edge_noise)
    pink = (2 * np.pi * f_carrier) ** 2 * sum(np.asarray(flicker, dtype=float) for _, flicker in edge_noise)
    if np.shape(pink) != freqs.shape:
        raise ValueError("each flicker density needs one value per frequency")
    return Spectrum(edge_phase_noise(np.sqrt(variance), f_carrier, freqs) + pink, pink)


def _trim_deck(inputs):
    # the corrector's clk and its complement follow trim through the d2s's duty slope, so the loop is closed
    vdd = inputs["vdd"]
    slope = -vdd * DUTY_PER_TRIM
    offset = vdd / 2 - slope * vdd / 2
    return _head(inputs) + f"""
vsupply vdd 0 dc {vdd} ac 0
xdcc clk trim vdd 0 dcc
eclk clk 0 poly(1) trim 0 {offset:.6f} {slope:.6f}
eclkb xdcc.clkb 0 poly(1) trim 0 {vdd - offset:.6f} {-slope:.6f}
cw_trim trim 0 {{0.5f*cap_scale}}
"""


def trim_phase_noise(inputs, freqs):
    """Phase noise (rad^2/Hz at 5 GHz) that the duty corrector's trim noise puts on clk_out's rising edge.

    A threshold shift moves the rising and falling edges apart, so the rising edge moves by half
    the duty change, DUTY_PER_TRIM / 2 periods per volt.
    """
    vectors = _flicker_vectors(inputs["netlist"], {"xdcc": "dcc"})
    spectra = run_noise(_trim_deck(inputs), "v(trim)", "vsupply", freqs, inputs["folder"], "noise_trim", vectors)
    gain = (np.pi * DUTY_PER_TRIM) ** 2
    return Spectrum(gain * spectra["onoise_spectrum"], gain * _sum(spectra, vectors))


def _detector_deck(inputs):
    # clocks stopped, so each input node sits at a rail with its driver on
    return _head(inputs) + EDGE_INVERTER + f"""
vsupply vdd 0 {inputs['vdd']}
vref refsrc 0 dc 0 ac 0
vfb fbsrc 0 dc 0
ven en 0 {inputs['vdd']}
xref1 refsrc refb vdd 0 edge_inv
xref2 refb ref_clk vdd 0 edge_inv
xfb1 fbsrc fbb vdd 0 edge_inv
xfb2 fbb fb_clk vdd 0 edge_inv
xpfd ref_clk fb_clk en up upb dn dnb vdd 0 pfd
cw_ref_clk ref_clk 0 {{0.5f*cap_scale}}
cw_fb_clk fb_clk 0 {{0.5f*cap_scale}}
cw_up up 0 {{0.5f*cap_scale}}
cw_upb upb 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_dnb dnb 0 {{0.5f*cap_scale}}
"""


def detector(inputs, slews, freqs):
    """Phase noise (rad^2/Hz at 250 MHz) of the detector's input edges, kT/C over slew.

    Each inverted input carries about kT/C of thermal noise at the moment of its edge,
    independent from edge to edge. The variances come from .noise with the clocks stopped.
    """
    freqs = _grid(freqs)
    nodes = list(DETECTOR_NODES)
    spectra = run_noises(_detector_deck(inputs), [f"v({node})" for node in nodes], "vref", KTC_FREQS,
                         inputs["folder"], "noise_detector")
    variance = sum(trapezoid(each["onoise_spectrum"], KTC_FREQS) / slews[node] ** 2
                   for node, each in zip(nodes, spectra))
    psd = edge_phase_noise(np.sqrt(variance), F_REF, freqs)
    return Spectrum(psd, np.zeros_like(psd))


def paths(inputs, band, vctrl, freqs):
    """Edge noise of the output path, the divider path and the detector, each as a Spectrum.

    The ring runs free at vctrl in band and drives both converters, as at the top level. The
    output path is phase noise at 5 GHz at clk_out, the divider path and the detector are
    referred to the detector input at 250 MHz.
    """
    freqs = _grid(freqs)
    folder = Path(inputs["folder"])
    vdd = inputs["vdd"]
    chains = {"output path": (OUTPUT_CHAIN, F_CLOCK), "divider path": (DIVIDER_CHAIN, F_REF)}
    nodes = list(HELD) + [node for chain, _ in chains.values() for node, _ in chain] + list(DETECTOR_NODES)

    # edges of both paths on the ring
    ngspice.run(_path_deck(inputs, band, vctrl, nodes), "paths", folder)
    data = read_wrdata(folder / "paths.dat", stop=PATH_STOP)
    found = {name: chain_edges(data, chain, vdd) for name, (chain, _) in chains.items()}
    edges = [edge for name in chains for edge in found[name]]
    holding = list(HELD) + [edge["node"] for edge in edges]
    values = [{node: float(np.interp(edge["time"], data["time"], data[f"v({node})"])) for node in holding}
              for edge in edges]

    # each edge frozen at its instant
    vectors = _flicker_vectors(inputs["netlist"], {**OUTPUT_CELLS, **DIVIDER_CELLS})
    ngspice.run(_frozen_deck(inputs, edges, values, vectors, freqs, "noise_edges"), "noise_edges", folder)
    currents, conductances = read_held_currents(folder, "noise_edges", len(edges))
    times = []
    for index, (edge, current, conductance) in enumerate(zip(edges, currents, conductances)):
        spectra = read_noise(folder / f"noise_edges_{index}.noise", ["onoise_spectrum", *vectors], freqs)
        noise = Spectrum(spectra["onoise_spectrum"], _sum(spectra, vectors))
        try:
            times.append(edge_time_noise(noise, edge["slew"], edge["ramp"], current, conductance))
        except ValueError as error:
            raise SimulationError(f"edge of {edge['node']}: {error}") from None

    result = {}
    position = 0
    for name, (chain, carrier) in chains.items():
        result[name] = chain_phase_noise(times[position:position + len(chain)], carrier, freqs)
        position += len(chain)
    trim = trim_phase_noise(inputs, freqs)
    output = result["output path"]
    result["output path"] = Spectrum(output.total + trim.total, output.flicker + trim.flicker)
    result["detector"] = detector(inputs, edge_slews(data, DETECTOR_NODES, vdd), freqs)
    return result


def reference(freqs):
    """The reference floor as single-sided phase noise at 250 MHz (rad^2/Hz), on freqs."""
    freqs = _grid(freqs)
    return np.full(freqs.shape, dbc_to_rad2(REFERENCE_FLOOR_DBC))


def dbc_to_rad2(level_dbc):
    """Single-sideband phase noise L(f) in dBc/Hz to single-sided S_phi in rad^2/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def rad2_to_dbc(psd):
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


def kt_over_c(capacitance, temperature_c):
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS) / capacitance


def edge_phase_noise(sigma_t, f_ref, freqs):
    """A white edge-time error of sigma_t per reference edge as single-sided phase noise at f_ref."""
    freqs = _grid(freqs)
    variance = (2 * np.pi * f_ref * sigma_t) ** 2
    return np.full(freqs.shape, 2 * variance / f_ref)
