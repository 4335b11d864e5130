#!/usr/bin/env python3
"""Each band at its preset point with pump 2's sink held on.

Through a pull-in the detector's up pulse can fill most of a reference period, and pump 2
then holds vbp under vctrl by its current times the bias generator's output resistance
(icp*R). The ring must keep oscillating there with a swing that the divider path's
converter turns into a clock.
"""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bunsync import measure, ngspice
from bunsync.blocks import loaded_ring, preset_level
from bunsync.margin import op_voltages
from bunsync.waveform import SimulationError, read_wrdata

BANDS = range(8)

# The ring starts out of balance and settles within about 1.5 ns in every band, so the swing
# is read over the last of three 1 ns windows and compared with the one before. A run whose
# swing still moves by more than SETTLED is run again LONGER times as long.
WINDOW = 1e-9
WINDOWS = 3
LONGER = 4
SETTLED = 0.03
MAX_STEP = 2e-12

# a ring whose swing has fallen under this has stopped, whether or not it still falls
STOPPED = 0.01


PUMP = f"""* pump 2 into vbp, its sink held on as the detector's up pulse turns it on and its source off;
* c2 is left out, since it only slows vbp on its way to the same level
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 {{vdd}}
vdnb dnb 0 0
xcp2 up upb dn dnb vbp vbn vbp vddb 0 cp
"""


def control(analysis, saves, data=None):
    write = f"wrdata {data} {' '.join(saves)}" if data else "print all"
    return f""".options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{f"save {' '.join(saves)}" if data else ""}
{analysis}
{write}
{ngspice.DONE}
.endc
.end
"""


def head(inputs, title):
    return f"""{title}
.include {inputs['header']}
.include {inputs['netlist']}
.include {Path.cwd() / 'spice' / 'vco.sp'}
"""


def bias_deck(inputs, preset):
    vdd = inputs["vdd"]
    return head(inputs, "bias generator with pump 2's sink held on") + f"""vbiassup vddb 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 {preset:.5f}
xbias vctrl vbp vbn pd vddb 0 bias
{PUMP}""" + control("op", [])


def deck(inputs, band, preset, bias, stop, name):
    """The ring from rest, with the bias generator and the pump started at their own operating point.

    At ff the transient from an operating point of the whole ring stops at its first time point
    on the bias generator's power-down node, so the run starts from these levels instead.
    """
    vdd = inputs["vdd"]
    start = " ".join(f"v({node})={value:.5f}" for node, value in sorted(bias.items()))
    saves = ["v(outp)", "v(outn)", "v(vbp)", "v(clkdiv)"]
    return head(inputs, f"ring under the proportional path's excursion, band {band}") + f"""{loaded_ring(vdd, band, f'{preset:.5f}')}
{PUMP}
.ic v(outp)={vdd} v(outn)={preset:.5f} {start}
""" + control(f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e} uic", saves, f"{name}.dat")


def swings(time, diff, stop):
    """Peak-to-peak differential swing in the last two windows, earlier one first."""
    result = []
    for start in (stop - 2 * WINDOW, stop - WINDOW):
        inside = (time >= start) & (time <= start + WINDOW)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"no time points between {start * 1e9:.2f} and {(start + WINDOW) * 1e9:.2f} ns")
        result.append(float(diff[inside].max() - diff[inside].min()))
    return result


def settled(earlier, last):
    return last < STOPPED or abs(last / earlier - 1) <= SETTLED


def converter_misses(time, diff, clock, vdd, start):
    """Ring cycles after start with no rising edge of the divider path's converter, and the
    cycles counted."""
    ring = measure.crossings(time, diff, 0.0, "rise")
    ring = ring[ring >= start]
    if ring.size < 2:
        return None, 0
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    counts = np.histogram(edges, bins=ring)[0]
    return int(np.count_nonzero(counts == 0)), int(counts.size)


def band_point(inputs, band, preset, bias):
    folder, vdd = inputs["folder"], inputs["vdd"]
    name = f"band{band}"
    stop = WINDOWS * WINDOW
    for attempt in range(2):
        ngspice.run(deck(inputs, band, preset, bias, stop, name), name, folder)
        data = read_wrdata(folder / f"{name}.dat", stop=stop)
        time = data["time"]
        diff = data["v(outp)"] - data["v(outn)"]
        earlier, last = swings(time, diff, stop)
        if settled(earlier, last):
            break
        if attempt == 1:
            trend = "falls" if last < earlier else "rises"
            raise SimulationError(f"band {band}: the swing still {trend} from {earlier:.4f} to {last:.4f} V "
                                  f"at {stop * 1e9:.0f} ns, so it is not read")
        stop *= LONGER
    window = time >= stop - WINDOW
    misses, cycles = converter_misses(time, diff, data["v(clkdiv)"], vdd, stop - WINDOW)
    return {"swing": last, "vbp": float(np.mean(data["v(vbp)"][window])), "misses": misses, "cycles": cycles,
            "stop": stop}


def main():
    inputs = ngspice.signoff_inputs()
    preset = preset_level(inputs)
    log = ngspice.run(bias_deck(inputs, preset), "bias", inputs["folder"])
    bias = op_voltages(log.read_text(errors="replace"), "xbias.", ("vbp", "vbn"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(lambda band: band_point(inputs, band, preset, bias), BANDS))

    print(f"preset_v = {preset:.4f}")
    print(f"excursion_mv = {(preset - np.mean([point['vbp'] for point in points])) * 1e3:.1f}")
    for band, point in zip(BANDS, points):
        print(f"swing_v = {point['swing']:.4f}")
        print(f"swing_b{band}_v = {point['swing']:.4f}")
        if point["misses"] is None:
            print(f"band {band}: fewer than two ring cycles in the last {WINDOW * 1e9:.0f} ns")
        else:
            print(f"converter_misses_b{band} = {point['misses']}")
            print(f"ring_cycles_b{band} = {point['cycles']}")
        print(f"run_ns_b{band} = {point['stop'] * 1e9:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"excursion bench failed: {error}", file=sys.stderr)
        sys.exit(1)
