#!/usr/bin/env python3
"""Lock window at the detector: where inwin turns low for up and for dn pulses."""

import resource
import sys

import numpy as np

from bunsync import kit, lockwin, measure, ngspice
from bunsync.blocks import BENCH_DRIVER
from bunsync.waveform import SimulationError, read_wrdata

PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 20e-12

# detector shape: outputs rise this long after the reference edge, and both stay high for the
# overlap once the later one is set
DELAY = 20e-12
OVERLAP = 45e-12
OVERLAP_BEFORE = 60e-12
OVERLAP_AFTER = 30e-12

# cycles of overlap alone before and after the widest pulse
STEADY = 2

# The first run's widest dn pulse gives the ramp's fall and setn's fall after anyp rises. The
# window lies between the two, so the first bracket is centred on their mean and its widths are
# SPACING apart. A bracket that inwin does not split moves by SPACING, from NARROWEST to WIDEST.
# The estimate only picks the widths to run, and inwin alone places the window.
NARROWEST = 250e-12
WIDEST = 650e-12
SPACING = 25e-12
RUNS = 6

# each cycle's pulse is read within this span of its reference edge, and inwin from a little
# after the falling edge that samples it to the next falling edge
PULSE_SPAN = 0.9e-9
READ_AFTER = 0.3e-9
TAIL = 10e-12

STEP = 1e-12


def deck(inputs, cycles, stop, name):
    vdd = inputs["vdd"]
    up, dn = zip(*(lockwin.pulse_times(cycle, DELAY, OVERLAP) for cycle in cycles))
    return f"""lockwin bench, {name}, up and dn pulses of set widths
.include {inputs['header']}
.include {inputs['netlist']}
{BENCH_DRIVER}
{kit.cell_netlist("INVx1_ASAP7_75t_R")}
vsupply vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* reference and detector outputs through the bench drivers
vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
xref_drv ref_src ref vbench 0 bench_driver
vup up_src 0 pwl({lockwin.pwl(up, vdd, EDGE, stop)})
xup_drv up_src up vbench 0 bench_driver
vdn dn_src 0 pwl({lockwin.pwl(dn, vdd, EDGE, stop)})
xdn_drv dn_src dn vbench 0 bench_driver

xdut ref up dn inwin vdd 0 lockwin
.ic {lockwin.latch_hold("xdut")}

* load: the controller's synchroniser input
* The kit's flop has no operating point in ngspice, so an INVx1 input stands in for its D pin.
xsync 0 vbench inwin sync_y INVx1_ASAP7_75t_R
cw_ref ref 0 {{0.5f*cap_scale}}
cw_up up 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_inwin inwin 0 {{0.5f*cap_scale}}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {STEP * 1e12:g}p
wrdata {name}.dat v(ref) v(up) v(dn) v(inwin) v(xdut.anyp) v(xdut.ramp) v(xdut.setn) i(vsupply)
{ngspice.DONE}
.endc
.end
"""


def simulate(inputs, pulses, name):
    vdd = inputs["vdd"]
    cycles = lockwin.schedule(FIRST_EDGE, PERIOD, pulses)
    stop = cycles[-1].edge + 1.5 * PERIOD + TAIL
    ngspice.run(deck(inputs, cycles, stop, name), name, inputs["folder"])
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)

    # each cycle's pulse at the pins, and inwin until the next sample
    edges = np.array([cycle.edge for cycle in cycles])
    widths = lockwin.widths_at_pins(data["time"], data["v(up)"], data["v(dn)"], edges, PULSE_SPAN, vdd)
    spans = [(edge + PERIOD / 2 + READ_AFTER, edge + 1.5 * PERIOD) for edge in edges]
    inside = lockwin.readings(data["time"], data["v(inwin)"], spans, vdd)
    return cycles, widths, inside, data


def main():
    inputs = ngspice.signoff_inputs()
    vdd = inputs["vdd"]
    failures = []

    # overlap alone around the widest dn pulse
    pulses = [("overlap", OVERLAP_BEFORE)] * STEADY + [("dn", WIDEST)] + [("overlap", OVERLAP_AFTER)] * STEADY
    cycles, widths, inside, data = simulate(inputs, pulses, "lockwin_steady")
    for index, cycle in enumerate(cycles):
        if cycle.kind == "overlap" and inside[index] is not True:
            name = "overlap alone" if index < STEADY else "overlap alone after the widest pulse"
            failures.append(f"{name}, cycle {index}: inwin read {inside[index]}")
    wide = cycles[STEADY]
    t, anyp = data["time"], data["v(xdut.anyp)"]
    ramp = lockwin.delay(t, anyp, data["v(xdut.ramp)"], wide.edge, PULSE_SPAN, vdd)
    setn = lockwin.delay(t, anyp, data["v(xdut.setn)"], wide.edge, PULSE_SPAN, vdd)
    centre = (ramp + setn) / 2

    # power in lock (overlap alone) and with a pulse far out of the window
    # Each cycle is taken from half a period before its rising edge, where a dn pulse may start.
    supply = data["i(vsupply)"]
    lock = cycles[STEADY - 1]
    power_lock = measure.mean_power(t, supply, vdd, lock.edge - PERIOD / 2, lock.edge + PERIOD / 2)
    power_wide = measure.mean_power(t, supply, vdd, wide.edge - PERIOD / 2, wide.edge + PERIOD / 2)

    # bracket each kind's window
    source = {kind: [] for kind in ("up", "dn")}
    pins = {kind: [] for kind in ("up", "dn")}
    found_inside = {kind: [] for kind in ("up", "dn")}
    source["dn"].append(WIDEST)
    pins["dn"].append(widths[STEADY])
    found_inside["dn"].append(inside[STEADY])
    first = [centre - SPACING / 2, centre + SPACING / 2]
    if first[0] < NARROWEST or first[1] > WIDEST:
        raise ValueError(f"the window lies outside {NARROWEST * 1e12:.0f} to {WIDEST * 1e12:.0f} ps")
    pending = {kind: list(first) for kind in ("up", "dn")}
    runs = 1
    while any(pending.values()):
        if runs >= RUNS:
            raise ValueError(f"the window was not bracketed in {RUNS} runs")
        pulses = []
        for index in range(max(len(each) for each in pending.values())):
            for kind in ("up", "dn"):
                if index < len(pending[kind]):
                    pulses.append((kind, pending[kind][index]))
        cycles, widths, inside, _ = simulate(inputs, pulses, f"lockwin_bracket{runs}")
        runs += 1
        for cycle, width, reading in zip(cycles, widths, inside):
            source[cycle.kind].append(cycle.width)
            pins[cycle.kind].append(width)
            found_inside[cycle.kind].append(reading)
        for kind in pending:
            width = lockwin.next_width(source[kind], found_inside[kind], SPACING, NARROWEST, WIDEST)
            pending[kind] = [] if width is None else [width]

    found = {}
    for kind in ("up", "dn"):
        order = np.argsort(pins[kind])
        widths = np.array(pins[kind])[order]
        readings = [found_inside[kind][index] for index in order]
        found[kind], misses = lockwin.window(widths, readings)
        for index in misses:
            failures.append(f"{kind} pulse of {widths[index] * 1e12:.1f} ps: inwin read {readings[index]}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in failures:
        print(f"check failed: {line}")
    print(f"window_up_ps = {found['up'] * 1e12:.1f}")
    print(f"window_dn_ps = {found['dn'] * 1e12:.1f}")
    print(f"window_ps = {min(found.values()) * 1e12:.1f}")
    print(f"check_failures = {len(failures)}")
    print(f"power_lock_uw = {power_lock * 1e6:.2f}")
    print(f"power_wide_uw = {power_wide * 1e6:.2f}")
    print(f"ramp_ps = {ramp * 1e12:.1f}")
    print(f"setn_ps = {setn * 1e12:.1f}")
    print(f"bracket_runs = {runs - 1}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"lockwin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
