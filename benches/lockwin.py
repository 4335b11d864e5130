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

# cycles of overlap alone before and after the sweep
STEADY = 2

WIDTHS = np.arange(250e-12, 651e-12, 25e-12)

# each cycle's pulse is read within this span of its reference edge, and inwin from a little
# after the falling edge that samples it to the next falling edge
PULSE_SPAN = 1.5e-9
READ_AFTER = 0.3e-9

STEP = 1e-12


def deck(inputs, cycles, stop):
    vdd = inputs["vdd"]
    up, dn = zip(*(lockwin.pulse_times(cycle, DELAY, OVERLAP) for cycle in cycles))
    return f"""lockwin bench, up and dn pulses of growing width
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

* load: the controller's synchroniser input
* The kit's flop has no operating point in ngspice, so an INVx1 input stands in for its D pin.
xsync 0 vbench inwin sync_y INVx1_ASAP7_75t_R
cw_ref ref 0 {{0.5f*cap_scale}}
cw_up up 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_inwin inwin 0 {{0.5f*cap_scale}}

.options method=trap
* 1 gohm on every node, as in the decks of the top level, so that the operating point is found
.options rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {STEP * 1e12:g}p
wrdata lockwin.dat v(ref) v(up) v(dn) v(inwin) i(vsupply)
{ngspice.DONE}
.endc
.end
"""


def main():
    inputs = ngspice.signoff_inputs()
    vdd = inputs["vdd"]
    cycles = lockwin.plan(FIRST_EDGE, PERIOD, OVERLAP_BEFORE, WIDTHS, OVERLAP, OVERLAP_AFTER, steady=STEADY)
    stop = cycles[-1].edge + PERIOD + PERIOD / 2 + READ_AFTER
    ngspice.run(deck(inputs, cycles, stop), "lockwin", inputs["folder"])
    data = read_wrdata(inputs["folder"] / "lockwin.dat", stop=stop)
    t = data["time"]

    # each cycle's pulse at the pins, and inwin until the next sample
    edges = np.array([cycle.edge for cycle in cycles])
    widths = lockwin.widths_at_pins(t, data["v(up)"], data["v(dn)"], edges, PULSE_SPAN, vdd)
    spans = [(edge + PERIOD / 2 + READ_AFTER, edge + 1.5 * PERIOD) for edge in edges]
    inside = lockwin.readings(t, data["v(inwin)"], spans, vdd)

    failures = []
    kinds = [cycle.kind for cycle in cycles]
    first_pulse, last_pulse = kinds.index("up"), len(kinds) - 1 - kinds[::-1].index("dn")
    before, after = range(first_pulse), range(last_pulse + 1, len(cycles))
    for name, group in (("overlap alone", before), ("overlap alone after the widest pulse", after)):
        for index in group:
            if inside[index] is not True:
                failures.append(f"{name}, cycle {index}: inwin read {inside[index]}")

    found = {}
    for kind in ("up", "dn"):
        chosen = [index for index, each in enumerate(kinds) if each == kind]
        found[kind], misses = lockwin.window(widths[chosen], [inside[index] for index in chosen])
        for index in (chosen[miss] for miss in misses):
            failures.append(f"{kind} pulse of {widths[index] * 1e12:.1f} ps: inwin read {inside[index]}")

    # power in lock (overlap alone) and with every pulse out of the window
    lock_start, lock_stop = cycles[before[1]].edge, cycles[before[-1]].edge + PERIOD
    wide_start, wide_stop = cycles[last_pulse - 5].edge, cycles[last_pulse].edge + PERIOD
    power_lock = measure.mean_power(t, data["i(vsupply)"], vdd, lock_start, lock_stop)
    power_wide = measure.mean_power(t, data["i(vsupply)"], vdd, wide_start, wide_stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in failures:
        print(f"check failed: {line}")
    print(f"window_up_ps = {found['up'] * 1e12:.1f}")
    print(f"window_dn_ps = {found['dn'] * 1e12:.1f}")
    print(f"window_ps = {min(found.values()) * 1e12:.1f}")
    print(f"check_failures = {len(failures)}")
    print(f"power_lock_uw = {power_lock * 1e6:.2f}")
    print(f"power_wide_uw = {power_wide * 1e6:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"lockwin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
