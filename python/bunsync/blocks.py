"""Short block simulations that more than one bench needs, each run afresh by its bench."""

from . import ngspice
from .waveform import read_wrdata


def preset_level(inputs, name="preset"):
    """vctrl as the preset switch holds it on the 40 pF loop capacitor at this corner."""
    deck = f"""preset level
.include {inputs['header']}
.include {inputs['netlist']}
vsupply vdd 0 {{vdd}}
vpreset preset 0 {{vdd}}
xpreset vctrl preset vdd 0 preset
c1 vctrl 0 {{40p*cap_scale}}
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
