#!/usr/bin/env python3
"""div2 and divn on transistors with the divide select changed part way through a count."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from bunsync import flatten, kit, measure, ngspice
from bunsync.blocks import preset_level
from bunsync.modeswitch import Verdict, chain, edges, judge, landing_state, plan, schedule, steady_pulse
from bunsync.waveform import SimulationError, read_wrdata

SELECT = {10: 0, 12: 1, 16: 2, 20: 3}

# the ring at 5.0 GHz, the fastest that a mode change meets, so that each count is shortest
F_IN = 5e9
PERIOD = 1 / F_IN
EDGE = 0.3 * PERIOD
NODE_RESISTANCE = "1k"
NODE_CAPACITANCE = "5f"

# The run opens with one whole count at N = 20 after its first fb_clk edge, which comes about a
# nanosecond after the start from zero. The changes are placed from that edge, whose delay is
# that of the toggle modes, 20 to 30 ps longer than at N = 10.
START_RATIO = 20
FIRST_EDGE_STOP = 2.5e-9

# the sequencer's flop changes div_sel about a clock-to-output after the reference edge, which
# in lock sits on the fb_clk edge
LOCK_DELAY = 30e-12
LOCK_WINDOW = 150e-12
SELECT_EDGE = 20e-12

# A pulse shorter than this share of the shortest steady pulse of either ratio is a runt. Every
# edge of a clean count comes from a div2 edge, so even a count between two ratios has no
# pulse under one divn cycle (2 input cycles), while a glitch of the output select lasts a few
# gate delays. Half the shortest steady pulse is 2 input cycles with N = 10 in the pair and 3
# or more otherwise.
RUNT_SHARE = 0.5

# shorter phase of fb_clk at each ratio in input cycles: c is high 3 and low 2 of the 5 divn
# cycles at N = 10, and the toggle stage gives equal halves at the others
SHORTER_PHASE = {10: 4, 12: 6, 16: 8, 20: 10}

# at tt 6, 8 and 10 ps stopped on their time step with trouble at a ring node, whose RC is 5 ps
STEPS = (5e-12, 4e-12, 2e-12)
TAIL_CYCLES = 2
FB_LOAD = "INVx1_ASAP7_75t_R"


def pwl(cases, bit, vdd, stop):
    """Source of one select bit, inverted since a kit inverter drives the pin."""
    level = lambda ratio: vdd * (1 - (SELECT[ratio] >> bit & 1))
    points = [(0.0, level(cases[0].old))]
    for case in cases:
        before, after = level(case.old), level(case.new)
        if before != after:
            # the kit inverter takes about 12 ps, so that the pin crosses near the planned time
            middle = case.time - 12e-12
            points += [(middle - SELECT_EDGE / 2, before), (middle + SELECT_EDGE / 2, after)]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def input_stage(cells_text, cell, inputs):
    """A cell cut down to the devices whose gates are on the given inputs, with the wire loads
    of the nets that they drive; it loads those inputs as the whole cell does."""
    found = flatten.read_subcircuits(cells_text).get(cell)
    if found is None:
        raise ValueError(f"no complete .subckt {cell} in the cell netlist")
    inputs, supplies = set(inputs), {"vdd", "vss"}
    devices = [line for line in found.lines if line[0] in "nN" and line.split()[2].lower() in inputs]
    if {line.split()[2].lower() for line in devices} != inputs:
        raise ValueError(f"{cell}: no device gate on every one of {', '.join(sorted(inputs))}")
    driven = {node.lower() for line in devices for node in line.split()[1:5:2]} - inputs - supplies
    loads = [line for line in found.lines if line[0] in "cC" and line.split()[1].lower() in driven]
    if {line.split()[1].lower() for line in loads} != driven:
        raise ValueError(f"{cell}: no wire load on every net of its input stage")
    return "\n".join([f".subckt {cell}_input {' '.join(found.ports)}", *devices, *loads,
                      f".ends {cell}_input"]) + "\n"


def deck(inputs, title, swing_low, cases, stop, step, data):
    vdd = inputs["vdd"]
    cells = Path(inputs["netlist"]).read_text()
    high = PERIOD / 2 - EDGE
    sel0 = pwl(cases, 0, vdd, stop) if cases else f"0 {vdd * (1 - (SELECT[START_RATIO] & 1)):.4f}"
    sel1 = pwl(cases, 1, vdd, stop) if cases else f"0 {vdd * (1 - (SELECT[START_RATIO] >> 1 & 1)):.4f}"
    return f"""{title}
.include {inputs['header']}
.include {inputs['netlist']}
{kit.cell_netlist(FB_LOAD)}
{input_stage(cells, "pfd", {"fb"})}
vsupply vdd 0 {{vdd}}

* ring nodes from vdd down to vctrl, through the node's own impedance
vsrcp srcp 0 pulse({swing_low:.4f} {{vdd}} 0 {EDGE:.3e} {EDGE:.3e} {high:.3e} {PERIOD:.3e})
vsrcn srcn 0 pulse({{vdd}} {swing_low:.4f} 0 {EDGE:.3e} {EDGE:.3e} {high:.3e} {PERIOD:.3e})
rsrcp srcp ringp {{{NODE_RESISTANCE}*res_scale}}
rsrcn srcn ringn {{{NODE_RESISTANCE}*res_scale}}
cnodep ringp 0 {{{NODE_CAPACITANCE}*cap_scale}}
cnoden ringn 0 {{{NODE_CAPACITANCE}*cap_scale}}

* divider path as in the top level
xd2s_div ringp ringn trim_mid clk_div vdd 0 d2s
rmid_top vdd trim_mid {{200k*res_scale}}
rmid_bot trim_mid 0 {{200k*res_scale}}
xdiv2 clk_div div_half div_halfb vdd 0 div2
xdivn div_half sel0 sel1 fb_clk vdd 0 divn

* selects from the controller's output stage
vsel0 sel0_src 0 pwl({sel0})
vsel1 sel1_src 0 pwl({sel1})
xsel0 0 vdd sel0_src sel0 {FB_LOAD}
xsel1 0 vdd sel1_src sel1 {FB_LOAD}

* fb_clk into the detector and the controller
xpfd 0 fb_clk vdd 0 0 0 0 vdd 0 pfd_input
xctrl 0 vdd fb_clk ctrl_y {FB_LOAD}
cw_ctrl_y ctrl_y 0 {{0.15f*cap_scale}}

* wire loads between blocks
cw_ringp ringp 0 {{1.0f*cap_scale}}
cw_ringn ringn 0 {{1.0f*cap_scale}}
cw_trim_mid trim_mid 0 {{0.5f*cap_scale}}
cw_clk_div clk_div 0 {{0.5f*cap_scale}}
cw_div_half div_half 0 {{0.5f*cap_scale}}
cw_div_halfb div_halfb 0 {{0.5f*cap_scale}}
cw_sel0 sel0 0 {{0.5f*cap_scale}}
cw_sel1 sel1 0 {{0.5f*cap_scale}}
cw_fb_clk fb_clk 0 {{0.5f*cap_scale}}

* the converter's trim reference settles over nanoseconds from zero, so it starts at mid supply
.ic v(xd2s_div.ref)={{vdd/2}} v(trim_mid)={{vdd/2}}
{ngspice.CONTROL}
tran {step:.3e} {stop:.6e} 0 {step:.3e} uic
wrdata {data} v(ringp) v(ringn) v(fb_clk) v(sel0) v(sel1)
{ngspice.DONE}
.endc
.end
"""


def simulate(inputs, name, title, swing_low, cases, stop, steps=STEPS):
    ngspice.run_refined(lambda step: deck(inputs, title, swing_low, cases, stop, step, f"{name}.dat"),
                        name, inputs["folder"], steps)
    used = re.search(r"^tran (\S+)", (inputs["folder"] / f"{name}.sp").read_text(), re.M)
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)
    t = data["time"]
    vdd = inputs["vdd"]
    return {
        "step": float(used[1]),
        "t": t,
        "input": measure.crossings(t, data["v(ringp)"] - data["v(ringn)"], 0.0, "rise"),
        "fb": edges(t, data["v(fb_clk)"], vdd),
        "sel": [measure.crossings(t, data[f"v(sel{bit})"], vdd / 2, "rise").tolist()
                + measure.crossings(t, data[f"v(sel{bit})"], vdd / 2, "fall").tolist() for bit in (0, 1)],
    }


def first_edge(inputs, swing_low):
    """The first fb_clk edge after the start at N = 20, which the run with the changes shares."""
    run = simulate(inputs, "opening", f"modeswitch bench, start at N = {START_RATIO}", swing_low, [], FIRST_EDGE_STOP)
    if not run["fb"].rise.size:
        raise SimulationError(f"no fb_clk edge in the first {FIRST_EDGE_STOP * 1e9:g} ns at N = {START_RATIO}")
    return run["fb"].rise[0], run["step"]


def landing(run, case):
    """When the select reaches divn: the first select pin crossing near the planned time."""
    times = [time for pin in run["sel"] for time in pin if abs(time - case.time) < PERIOD]
    if not times:
        raise SimulationError(f"no select edge near {case.time * 1e9:.3f} ns ({case.old} to {case.new})")
    return min(times)


def main():
    inputs = ngspice.signoff_inputs()

    # ring swing at the preset point, where the controller leaves vctrl for a mode change
    swing_low = preset_level(inputs)
    first, step = first_edge(inputs, swing_low)

    # the run shares its start with the opening run, so it begins on the step that that one needed
    cases = chain(plan(), START_RATIO)
    stop = schedule(cases, first, PERIOD, START_RATIO, LOCK_DELAY, TAIL_CYCLES)
    run = simulate(inputs, "switch", "modeswitch bench, every select change in one run", swing_low, cases, stop,
                   [bound for bound in STEPS if bound <= step])
    rise = run["fb"].rise
    if rise.size < 2 or rise[1] > cases[0].time:
        raise SimulationError(f"no whole count at N = {START_RATIO} before the first change")
    if abs(rise[0] - first) > 0.1 * PERIOD:
        raise SimulationError(f"the first fb_clk edge moved {(rise[0] - first) * 1e12:.1f} ps from the opening run")

    # steady pulse and delay from the opening count
    opening_pulse = steady_pulse(run["fb"], [(rise[0], rise[1])], START_RATIO, run["input"])
    delay = rise[0] - run["input"][run["input"] < rise[0]][-1]
    steady = {ratio: SHORTER_PHASE[ratio] * PERIOD for ratio in SELECT}

    verdicts, lock_offsets, astray = [], [], []
    changes = [landing(run, case) for case in cases]
    for index, (case, change) in enumerate(zip(cases, changes)):
        minimum = RUNT_SHARE * min(steady[case.old], steady[case.new])

        # the span runs from the edge before the change over three periods, and its pulses
        # are judged up to the next change
        before = np.flatnonzero(rise < change)
        after = rise[before[-1] + 3] if before.size and before[-1] + 3 < rise.size else run["t"][-1]
        start = rise[before[-1]] - 0.5 * PERIOD if before.size else run["t"][0]
        end = min(after + 0.5 * PERIOD, run["t"][-1])
        pulse_stop = changes[index + 1] - SELECT_EDGE if index + 1 < len(changes) else end

        # a case that the waveform can't be judged on is a miss, not a pass
        try:
            verdict = judge(run["fb"], run["input"], change, case.old, case.new, minimum,
                            start, end, settled=1, pulse_stop=pulse_stop)
            state, offset = landing_state(run["input"], rise, change)
        except ValueError as error:
            verdicts.append((case, Verdict(case.old, case.new, change, [], 0, False, np.inf, [str(error)]), None))
            continue
        if case.lock:
            lock_offsets.append(offset)
            if not 0 < offset < LOCK_WINDOW:
                verdict.errors.append(f"lock instant landed {offset * 1e12:.0f} ps after fb_clk")
        planned = 0 if case.lock else case.cycle
        if state != planned or verdict.late != case.late:
            astray.append(f"{case.old} to {case.new} planned in input cycle {planned}"
                          f"{', taken a count later' if case.late else ''}, landed in {state}"
                          f"{', taken a count later' if verdict.late else ''}")
        verdicts.append((case, verdict, state))

    failed = [(case, verdict, state) for case, verdict, state in verdicts if not verdict.ok]
    for case, verdict, state in failed:
        print(f"# miss: {case.old} to {case.new} at input cycle {state}: {'; '.join(verdict.errors)}")
    for old in sorted(SELECT):
        met = sorted((case.new, state) for case, _, state in verdicts if case.old == old and state is not None)
        print(f"# from {old}: " + ", ".join(f"to {new} in input cycle {state}" for new, state in met))
    transitions = [verdict.transition for _, verdict, _ in verdicts]
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    print(f"steady_pulse_ps_{START_RATIO} = {opening_pulse * 1e12:.1f}")
    print(f"input_to_fb_ps = {delay * 1e12:.1f}")
    if lock_offsets:
        print(f"lock_offset_ps_min = {min(lock_offsets) * 1e12:.1f}")
        print(f"lock_offset_ps_max = {max(lock_offsets) * 1e12:.1f}")
    print(f"shortest_pulse_ps = {min(verdict.shortest for _, verdict, _ in verdicts) * 1e12:.1f}")
    print(f"longest_transition_cycles = {max(transitions)}")
    print(f"late_switches = {sum(verdict.late for _, verdict, _ in verdicts)}")
    print(f"cases = {len(verdicts)}")
    print(f"step_ps = {run['step'] * 1e12:g}")
    print(f"cpu_s = {cpu:.0f}")

    # a change that landed off its planned class leaves that class untested
    if astray and not failed:
        raise SimulationError("changes off their planned input cycles: " + "; ".join(astray))
    for line in astray:
        print(f"# off its class, since misses moved the later changes: {line}")
    print(f"edge_errors = {len(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"modeswitch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
