"""Short block simulations that more than one bench needs, each run afresh by its bench."""

import importlib.util
import re
from pathlib import Path

from . import ngspice
from .waveform import read_wrdata


def project_file(*parts):
    """A file of the project, under the root that every bench starts in.

    The package can be installed from another checkout (a fault's copy of the project uses
    the same environment), so files are never found relative to the package itself.
    """
    path = Path.cwd().joinpath(*parts)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; benches run from the project's root")
    return path


def bench_module(name):
    """Another bench's script as a module, so that two benches share its definitions."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", project_file("benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# bench-only drivers on their own supply: two inverters give real edges and a real source impedance
BENCH_DRIVER = """
.subckt bench_inv in out vdd vss
nn out in vss vss nmos_rvt l=20n nfin=4
np out in vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inv
.subckt bench_driver in out vdd vss
x1 in inner vdd vss bench_inv
x2 inner out vdd vss bench_inv
cw_inner inner vss {0.5f*cap_scale}
.ends bench_driver
"""


def preset_level(inputs, name="preset"):
    """vctrl as the preset switch holds it on the loop capacitor at this corner."""
    deck = f"""preset level
.include {inputs['header']}
.include {inputs['netlist']}
vsupply vdd 0 {{vdd}}
vpreset preset 0 {{vdd}}
xpreset vctrl preset vdd 0 preset
c1 vctrl 0 {{{top_capacitors()[0]:.6e}*cap_scale}}
.ic v(vctrl)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 100n
wrdata {name}.dat v(vctrl)
{ngspice.DONE}
.endc
.end
"""
    ngspice.run(deck, name, inputs["folder"])
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=100e-9)
    return float(data["v(vctrl)"][-1])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def loaded_ring(vdd, band, vctrl):
    """Bias generator and ring in one band, both d2s as its load, vctrl given as a source value."""
    bits = [vdd if band >> bit & 1 else 0 for bit in range(3)]
    return f"""vring vddr 0 {vdd}
vbiassup vddb 0 {vdd}
vload vddl 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 {vctrl}
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
xbias vctrl vbp vbn pd vddb 0 bias
xvco b0 b1 b2 vctrl vbp vbn outp outn vddr 0 vco

* both d2s as load, trim at mid-rail
vtrim trim 0 {vdd / 2}
xd2sout outp outn trim clkout vddl 0 d2s
xd2sdiv outp outn trim clkdiv vddl 0 d2s
cw_outp outp 0 {{1.0f*cap_scale}}
cw_outn outn 0 {{1.0f*cap_scale}}
"""


def spice_number(text):
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError(f"not a plain SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def loop_capacitors(top_text, cap_scale):
    """C1 and C2 of the top level, with the corner's capacitor spread."""
    values = {}
    for line in top_text.splitlines():
        found = re.match(r"^(c1|c2)\s+\S+\s+\S+\s+\{\s*([^*}\s]+)\s*\*\s*cap_scale\s*\}", line.strip(),
                         re.IGNORECASE)
        if found:
            values[found.group(1).lower()] = spice_number(found.group(2)) * cap_scale
    if set(values) != {"c1", "c2"}:
        raise ValueError("the top level does not give both c1 and c2 as {C*cap_scale}")
    return values["c1"], values["c2"]


def top_capacitors(cap_scale=1.0):
    """C1 and C2 as the top level has them, times cap_scale."""
    return loop_capacitors(project_file("spice", "bunsync.sp").read_text(), cap_scale)


# instances of the top level that make up the ring, its converters and the dividers
RING_AND_DIVIDERS = ("xvco", "xd2s_out", "xbuf", "xdcc", "xd2s_div", "rmid_top", "rmid_bot",
                     "xdiv2", "xdivn")


def core_netlist(top_path, name="bunsync_core"):
    """The top level without its ring, converters and dividers, as subcircuit `name`.

    The detector, the lock window on its outputs, both pumps, the bias generator, the preset
    switch, C1 and C2 stay as the top level wires them, with the same ports, so that fb_clk
    becomes an input, inwin stays an output and clk_out is left open. Wire loads of nets
    that only the removed instances used are dropped.
    """
    text = Path(top_path).read_text()
    lines = [line for line in text.splitlines()
             if not (line.split() and line.split()[0].lower() in RING_AND_DIVIDERS)]
    if len(lines) != len(text.splitlines()) - len(RING_AND_DIVIDERS):
        raise ValueError(f"{top_path} does not hold exactly one of each of {', '.join(RING_AND_DIVIDERS)}")

    used = set()
    for line in lines:
        words = line.split()
        if words and not words[0].lower().startswith(("*", "cw_", ".subckt")):
            used.update(word.lower() for word in words[1:])
    text = "\n".join(line for line in lines
                     if not (line.lower().startswith("cw_") and line.split()[1].lower() not in used))
    if not re.search(r"^\.subckt bunsync\b", text, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{top_path} holds no .subckt bunsync")
    text = re.sub(r"\.subckt bunsync\b", f".subckt {name}", text, flags=re.IGNORECASE)
    return re.sub(r"\.ends bunsync\b", f".ends {name}", text, flags=re.IGNORECASE) + "\n"
