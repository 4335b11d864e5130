"""Device-noise estimates of the control path for the loop model.

ngspice has no periodic noise analysis, so every figure here is an estimate from .noise at
an operating point (or, for the edges, from kT/C over a slew). The ASAP7 cards set no noise
parameters, so the flicker part rests on the BSIM-CMG defaults.
"""

import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from . import measure, ngspice
from .blocks import top_capacitors
from .waveform import SimulationError, read_wrdata

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

F_REF = 250e6
REFERENCE_FLOOR_DBC = -150.0

POINTS_PER_DECADE = 20
SWEEP_MARGIN = 1.02

# gains are handed to ngspice in GHz/V, so that the summing node stays near a volt
GAIN_UNIT = 1e9


# edge nodes of the fb path and of the detector's reference input, with the edge the detector acts on
EDGE_NODES = {
    "div_half": "rise",
    "xdivn.t2": "fall",
    "fb_clk": "rise",
    "xpfd.fbn": "fall",
    "xpfd.refn": "fall",
}
F_CLOCK = 5e9
# Every edge node repeats its slew from its first edges on, the reference input's first edge
# to within 2 %. From 0.5 to 8 ns each node has at least two of the edges it is judged on.
EDGE_STOP = 8e-9
EDGE_SETTLE = 0.5e-9
KTC_FREQS = np.logspace(7, 13, 121)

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
    deck = f"""{name} noise
{body}
.control
set num_threads=1
set sqrnoise
set wr_vecnames
set wr_singlescale
{analyses}
{ngspice.DONE}
.endc
.end
"""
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
    spectra = run_noise(body, "v(freq)", "vctl", freqs, inputs["folder"], "noise_bias",
                        list(vectors.values()))
    scale = GAIN_UNIT ** 2
    return {group: scale * sum(spectra[vectors[device]] for device in members)
            for group, members in groups.items()}


def pump(inputs, vctrl, freqs):
    """Noise current (A^2/Hz) into the output of one pump with both switches on, on freqs."""
    devices = subckt_devices(inputs["netlist"], "cp")
    body = _head(inputs) + _bias_with_loads(vctrl) + """
xcp1 vdd 0 vdd 0 out vbn vbp vdd 0 cp
vsense out vctrl 0
hsense current 0 vsense 1
"""
    vectors = [_device_vector("xcp1", device) for device in devices]
    spectra = run_noise(body, "v(current)", "vctl", freqs, inputs["folder"], "noise_pump", vectors)
    return sum(spectra[vector] for vector in vectors)


def _edge_deck(inputs):
    period = 1 / F_CLOCK
    ref_period = 1 / F_REF
    saves = " ".join(f"v({node})" for node in EDGE_NODES)
    return f"""edges of the divider path and the detector
{_head(inputs)}
.subckt edge_inv in out vdd vss
nn out in vss vss nmos_rvt l=20n nfin=4
np out in vdd vdd pmos_rvt l=20n nfin=4
.ends edge_inv
vsupply vdd 0 {{vdd}}
vclock clock 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})
vref refsrc 0 pulse(0 {{vdd}} 1n 15p 15p {ref_period / 2 - 15e-12:.4e} {ref_period:.4e})
ven en 0 {{vdd}}
vsel0 sel0 0 {{vdd}}
vsel1 sel1 0 {{vdd}}
xclock1 clock clockb vdd 0 edge_inv
xclock2 clockb clk_div vdd 0 edge_inv
xref1 refsrc refb vdd 0 edge_inv
xref2 refb ref_clk vdd 0 edge_inv
xdiv2 clk_div div_half div_halfb vdd 0 div2
xdivn div_half sel0 sel1 fb_clk vdd 0 divn
xpfd ref_clk fb_clk en up upb dn dnb vdd 0 pfd
cw_clk_div clk_div 0 {{0.5f*cap_scale}}
cw_div_half div_half 0 {{0.5f*cap_scale}}
cw_div_halfb div_halfb 0 {{0.5f*cap_scale}}
cw_fb_clk fb_clk 0 {{0.5f*cap_scale}}
cw_ref_clk ref_clk 0 {{0.5f*cap_scale}}
cw_up up 0 {{1f*cap_scale}}
cw_upb upb 0 {{1f*cap_scale}}
cw_dn dn 0 {{1f*cap_scale}}
cw_dnb dnb 0 {{1f*cap_scale}}

* the dividers' dynamic nodes leave no operating point at ff without a shunt; 1 gohm against
* drivers of a few kohm adds no noise worth counting
.options rshunt=1e9
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p {EDGE_STOP:.4e} 0 2p
wrdata edges.dat {saves}
{ngspice.DONE}
.endc
.end
"""


def edge_slews(path, vdd, stop=EDGE_STOP, settle=EDGE_SETTLE):
    """Median |dV/dt| at vdd/2 of each node's named edge after settle, from a wrdata file."""
    data = read_wrdata(path, stop=stop)
    t = data["time"]
    slews = {}
    for node, edge in EDGE_NODES.items():
        v = data[f"v({node})"]
        times = measure.crossings(t, v, vdd / 2, edge)
        times = times[times > settle]
        if times.size < 2:
            raise SimulationError(f"{path}: {times.size} {edge} edges of {node} after {settle:.3g} s")
        slope = np.interp(times, t, np.gradient(v, t))
        if edge == "rise" and (slope <= 0).any() or edge == "fall" and (slope >= 0).any():
            raise SimulationError(f"{path}: the slope of {node} at its {edge} edges has the wrong sign")
        slews[node] = float(np.median(np.abs(slope)))
    return slews


def node_variances(inputs, nodes, name):
    """Integrated thermal noise of each node with the clocks stopped, about kT/C of the node."""
    deck = _edge_deck(inputs).split(".options method=trap")[0]
    deck = deck.split("\n", 1)[1].replace("pulse(0 {vdd}", "dc 0 ac 0 pulse(0 {vdd}")
    spectra = run_noises(deck, [f"v({node})" for node in nodes], "vclock", KTC_FREQS, inputs["folder"], name)
    return [float(trapezoid(each["onoise_spectrum"], KTC_FREQS)) for each in spectra]


def detector_and_dividers(inputs, freqs):
    """Phase noise (rad^2/Hz at 250 MHz, referred to the detector input) of the fb edge.

    An estimate: each edge node of the divider path and of the detector's inputs carries
    about kT/C of noise, which its slew turns into a time error, independent from edge to
    edge. The nodes' variances come from .noise with the clocks stopped, so each node sits
    at a rail with its driver on, and the slews from a transient at 5 GHz into N = 20.
    """
    freqs = _grid(freqs)
    ngspice.run(_edge_deck(inputs), "edges", inputs["folder"])
    slews = edge_slews(Path(inputs["folder"]) / "edges.dat", inputs["vdd"])
    variances = node_variances(inputs, list(EDGE_NODES), "noise_edges")
    variance = sum(each / slews[node] ** 2 for node, each in zip(EDGE_NODES, variances))
    return edge_phase_noise(np.sqrt(variance), F_REF, freqs)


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
