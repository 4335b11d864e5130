#!/usr/bin/env python3
"""The whole loop on transistors at 5.0 GHz, released from the preset after the acquisition.

The loop bench shows lock in its two-run form at the locked corners. This bench runs the top
level with every analog block on transistors through the sequencer's own release: preset high
and cp_en low at the preset level, cp_en raised just after a reference edge, and preset dropped
ALIGN_CYCLES later, in the band whose preset frequency lies nearest the target. It is run where
the ring has the least margin, so that no behavioural block stands in for the ring there.
"""

import math
import resource
import sys

import numpy as np

from bunsync import kit, measure, parameters
from bunsync.blocks import bench_module
from bunsync.measure import NotLocked
from bunsync.ngspice import signoff_inputs
from bunsync.waveform import SimulationError, read_wrdata

SETTLE_TIME = 6e-9
HOLD = 16

# The first run lasts FIRST_CYCLES from release. A loop that has not locked by then runs again
# for the whole limit of 100 cycles and the hold, so that a slow lock is still found.
FIRST_CYCLES = 48
LIMIT_CYCLES = 100
MAX_STEP = 2e-12

SAVES = ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(cp_en)", "v(preset)", "v(xdut.vctrl)", "v(xdut.vbp)",
         "v(xdut.ringp)", "v(xdut.ringn)"]
LOADS = {"clk_out": "INVx8_ASAP7_75t_R", "fb_clk": "INVx1_ASAP7_75t_R", "inwin": "INVx1_ASAP7_75t_R"}


def times(acquisition, cycles, period):
    """Reference start, cp_en rise, release and stop.

    The reference's first edge falls after the settling time, and the sequencer's delay after a
    reference edge raises cp_en and, acquisition cycles later, drops preset.
    """
    loop = bench_module("loop")
    edge = math.ceil(SETTLE_TIME / period) * period
    enable = edge + loop.SEQUENCER_DELAY
    release = enable + acquisition * period
    stop = release + cycles * period + period / 2
    return edge, enable, release, stop


def deck(inputs, loop, band, levels, preset, acquisition, cycles):
    ref_start, enable, release, stop = times(acquisition, cycles, loop.REF_PERIOD)
    vbp = np.interp(preset, levels["vctrl"], levels["vbp"])
    vbn = np.interp(preset, levels["vctrl"], levels["vbn"])
    loads = "\n".join(f"xload_{net} 0 vbench {net} load_{net} {cell}" for net, cell in LOADS.items())
    cells = "".join(kit.cell_netlist(cell) for cell in sorted(set(LOADS.values())))
    body = loop.drivers(ref_start, release, preset=True, enable=enable, ramp=True) + loop.codes(band) + f"""
xdut ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync
{loads}
cload clk_out 0 {{20f*cap_scale}}
.ic v(xdut.vctrl)={preset:.5f} v(xdut.vbp)={vbp:.5f} v(xdut.vbn)={vbn:.5f}
"""
    head = loop.deck_head(inputs, "bunsync closed loop from the preset", ["vco", "bunsync"], cells)
    tran = f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e} uic"
    return head + body + loop.control(tran, SAVES, "hotlock.dat"), enable, release, stop


def run(inputs, loop, band, levels, preset, acquisition, cycles):
    """Lock cycle and static phase error from release, or NotLocked, and the run's CPU time."""
    text, enable, release, stop = deck(inputs, loop, band, levels, preset, acquisition, cycles)
    cpu = loop.simulate(text, "hotlock", inputs["folder"])
    data = read_wrdata(inputs["folder"] / "hotlock.dat", stop=stop)
    vdd, period = inputs["vdd"], loop.REF_PERIOD

    # cycles count from the reference edge with which preset falls
    ref = loop.rising(data, "v(ref_clk)", vdd, enable - period / 2)
    fb = loop.rising(data, "v(fb_clk)", vdd, enable - period / 2)
    out = loop.rising(data, "v(clk_out)", vdd, enable - period / 2)
    all_times, all_errors = measure.edge_errors(ref, fb, period)
    first = int(np.searchsorted(all_times, release - period / 2))
    if first != acquisition:
        raise SimulationError(f"{first} reference edges in the acquisition, {acquisition} expected")
    ref_times, errors = all_times[first:], all_errors[first:]
    periods = measure.cycle_periods(out, ref_times)
    result = {"cpu": cpu, "cycles": cycles, "acquisition": all_errors[:first], "errors": errors[:-1],
              "vctrl": float(np.interp(release, data["time"], data["v(xdut.vctrl)"]))}
    try:
        result["lock"] = measure.lock_cycle(errors[:-1], periods, period, loop.N_DIV, hold=HOLD)
    except NotLocked as error:
        result["failure"] = str(error)
        return result
    result["phase_error"] = measure.static_phase_error(errors[:-1], last=HOLD)
    return result


def picoseconds(errors):
    return ", ".join("none" if math.isnan(error) else f"{error * 1e12:.0f}" for error in errors)


def main():
    inputs = signoff_inputs()
    loop = bench_module("loop")

    # the band that the search picks at this point, from its preset frequency
    preset, _ = parameters.preset_switch(inputs)
    levels = parameters.bias_levels(inputs)
    band, (f_preset, _, _) = loop.preset_band(inputs, levels, preset)
    acquisition = loop.acquisition_cycles()
    print(f"preset_v = {preset:.4f}")
    print(f"band = {band}")
    print(f"f_preset_ghz = {f_preset / 1e9:.4f}")
    print(f"acquisition_cycles = {acquisition}")
    sys.stdout.flush()

    result = run(inputs, loop, band, levels, preset, acquisition, FIRST_CYCLES)
    cpu = result["cpu"]
    if "lock" not in result:
        print(f"run of {FIRST_CYCLES} cycles: {result['failure']}; run again for {LIMIT_CYCLES + HOLD} cycles")
        result = run(inputs, loop, band, levels, preset, acquisition, LIMIT_CYCLES + HOLD)
        cpu += result["cpu"]

    print("whole loop on transistors, schematic")
    print(f"run_cycles = {result['cycles']}")
    print(f"release_vctrl_v = {result['vctrl']:.4f}")
    print("acquisition phase error by cycle, ps (none: no fb_clk edge within half a period): "
          + picoseconds(result["acquisition"]))
    print("phase error by cycle from release, ps: " + picoseconds(result["errors"]))
    print(f"hotlock_cpu_s = {cpu:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if "lock" not in result:
        raise NotLocked(f"run of {result['cycles']} cycles from release: {result['failure']}")
    print(f"lock_cycles = {result['lock']}")
    print(f"phase_error_ps = {result['phase_error'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NotLocked, ValueError, KeyError, OSError) as error:
        print(f"hotlock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
