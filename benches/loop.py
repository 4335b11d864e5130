#!/usr/bin/env python3
"""Closed loop at 5.0 GHz in the two-run form, and the loop model against the transistors.

The whole transistor loop would need about 41 CPU minutes a corner to settle, so the
settling run uses a behavioural ring and dividers fitted at this corner, and a short run
with every block on transistors starts in lock after a phase step. Both runs are
simulated side by side. The model takes its parameters from the block simulations of
parameters.py made here, and is compared with both runs from each one's state at release.
"""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bunsync import kit, measure, parameters
from bunsync.flow import parse_committed_power
from bunsync.blocks import BENCH_DRIVER, core_netlist
from bunsync.measure import NotLocked, bands_to_run, nearest_band
from bunsync.model import BandTable, LargeSignalLoop, LinearLoop, UnstableLoop
from bunsync.parameters import lockwin_input_stage, with_lockwin_input
from bunsync.plant import LoopPlant
from bunsync.ngspice import CONTROL, DONE, operating_point_failed, signoff_inputs
from bunsync.waveform import SimulationError, check_log, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "bunsync.sp"
CONTROLLER_POWER = ROOT / "flow" / "controller_power.txt"

REF_PERIOD = 4e-9
N_DIV = 20
SEL = (1, 1)
TARGET = N_DIV / REF_PERIOD
SETTLE_TIME = 6e-9
RELEASE_LEAD = 0.3e-9

# settling run; a step bound of 5 ps or more stops with "Timestep too small" at the first
# edges into the detector, and 4 ps moves the static phase error by 0.7 ps
SETTLING_STEP = 0.4e-9
SETTLING_MAX_STEP = 3e-12
LOCK_HOLD = 16
SETTLING_MARGIN = 0.25
SETTLING_MIN_MARGIN = 10
SETTLING_MIN_CYCLES = 80
SETTLING_MAX_CYCLES = 140
SETTLED_ERROR = 8e-12

# The sequencer raises cp_en and later drops preset just after rising reference edges, so the
# detector misses the edge at which the acquisition starts and reads the fb_clk edge that
# follows as a lead of nearly a whole period.
SEQUENCER_DELAY = 50e-12
SEQUENCER = ROOT / "rtl" / "bunsync_seq.sv"
LOCK_WINDOW = 400e-12

# transistor run; ring runs use the same step bound, since the model reads vctrl through
# their table, and at ff the ring runs stop with "Timestep too small" at 3 ps
TRANSISTOR_STEP = 0.3e-9
TRANSISTOR_MAX_STEP = 2e-12
TRANSISTOR_CYCLES = 10
POWER_CYCLES = 8
ARM_TIME = SETTLE_TIME - 0.1e-9
RAMP = 20e-12
TRANSISTOR_SAVES = ["v(ref_src)", "v(release_src)", "v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xdut.vctrl)",
                    "i(vsupply)"]
PAUSE = "doAnalyses: pause requested"

# ring runs
FIRST_BAND = 5
FIT_OFFSETS = (-0.03, -0.015, 0.0, 0.015, 0.03)
FIT_EXTENSIONS = 3
KP_OFFSET = 0.01
# the bands' and the fit's runs at tt read within 0.001 % from 1.0 to 2.2 ns as from 1.5 to 3 ns
RING_SETTLE = 1.0e-9
RING_STOP = 2.2e-9
RING_MAX_STEP = 2e-12


# ngspice runs

def simulate(deck, name, folder, pauses=0):
    """One ngspice run, checked, returning its own CPU time in seconds.

    A run that pauses on purpose must print ngspice's pause line exactly that many times.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited {process.returncode} on {path}, see {log}")
        check_log(without_pauses(log, pauses, folder / f"{name}_unpaused.log") if pauses else log)
    except SimulationError as error:
        error.cpu = cpu
        raise
    return cpu


def without_pauses(log, pauses, checked):
    """A copy of the log without its pause lines, for the failure search, which would take
    ngspice's name for the pause as an abort."""
    lines = Path(log).read_text(errors="replace").splitlines()
    count = sum(line.strip() == PAUSE for line in lines)
    if count != pauses:
        raise SimulationError(f"{log}: {count} pauses, {pauses} expected")
    Path(checked).write_text("\n".join(line for line in lines if line.strip() != PAUSE) + "\n")
    return checked


def simulate_all(jobs, folder):
    """(name, deck) pairs, two at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(simulate, deck, name, folder) for name, deck in jobs]
        return sum(future.result() for future in futures)


def deck_head(inputs, title, levels=(), extra=""):
    lines = [title, f".include {inputs['header']}", f".include {inputs['netlist']}"]
    lines += [f".include {ROOT / 'spice' / level}.sp" for level in levels]
    return "\n".join(lines) + "\n" + extra + BENCH_DRIVER


def control(analysis, saves, data):
    # keeping only the written vectors took 12 % off the whole transistor deck
    return f"""
{CONTROL}
save {' '.join(saves)}
{analysis}
wrdata {data} {' '.join(saves)}
{DONE}
.endc
.end
"""


def rising(data, name, vdd, start):
    times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
    return times[times >= start]


# bias and ring

def ring_deck(inputs, levels, band, vctrl, name, held=None):
    """Ring and both converters at a held vctrl, biased by the bias generator or, with
    held = (vbp, vbn), by sources.

    The operating point of the whole ring does not converge at every corner, so the run
    starts from rest with the bias outputs at their DC levels and the ring out of balance.
    """
    vdd = inputs["vdd"]
    if held:
        vbp, vbn = held
        bias = f"vbp_held vbp 0 {vbp:.5f}\nvbn_held vbn 0 {vbn:.5f}"
    else:
        vbp = np.interp(vctrl, levels["vctrl"], levels["vbp"])
        vbn = np.interp(vctrl, levels["vctrl"], levels["vbn"])
        bias = "xbias vctrl vbp vbn pd vdd 0 bias"
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))
    body = f"""
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vctl vctrl 0 {vctrl:.5f}
vpd pd 0 0
{bits}
vmid trim 0 {{vdd/2}}
{bias}
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
xbuf clk_d2s clk_out vdd 0 outbuf
xload 0 vdd clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 {{20f*cap_scale}}
xd2s_div ringp ringn trim clk_div vdd 0 d2s
cw_ringp ringp 0 {{1.0f*cap_scale}}
cw_ringn ringn 0 {{1.0f*cap_scale}}
.ic v(vbp)={vbp:.5f} v(vbn)={vbn:.5f} v(ringp)={vdd} v(ringn)={vctrl:.5f}
"""
    saves = ["v(ringp)", "v(ringn)", "v(vbp)", "v(vbn)"]
    tran = f"tran 1p {RING_STOP:.3e} 0 {RING_MAX_STEP:.1e} uic"
    head = deck_head(inputs, "ring frequency", ["vco"], kit.cell_netlist("INVx8_ASAP7_75t_R"))
    return head + body + control(tran, saves, f"{name}.dat")


def ring_point(folder, name):
    data = read_wrdata(folder / f"{name}.dat", stop=RING_STOP)
    time = data["time"]
    frequency = measure.mean_frequency(time, data["v(ringp)"] - data["v(ringn)"], 0.0, start=RING_SETTLE)
    settled = time >= RING_SETTLE
    return frequency, float(np.mean(data["v(vbp)"][settled])), float(np.mean(data["v(vbn)"][settled]))


def ring_jobs(inputs, levels, points, prefix, indices=None):
    """(band, vctrl, held) points as (name, deck) pairs."""
    indices = range(len(points)) if indices is None else indices
    return [(f"{prefix}_{index}", ring_deck(inputs, levels, band, vctrl, f"{prefix}_{index}", held))
            for index, (band, vctrl, held) in zip(indices, points)]


def ring_points(inputs, levels, points, prefix, indices=None):
    """Frequency, vbp and vbn of each point, and the CPU time."""
    jobs = ring_jobs(inputs, levels, points, prefix, indices)
    cpu = simulate_all(jobs, inputs["folder"])
    return [ring_point(inputs["folder"], name) for name, _ in jobs], cpu


def preset_band(inputs, levels, preset):
    """The band whose preset frequency is nearest the target, and its ring point.

    The preset frequency rises with the band, so the bands are run one at a time from
    FIRST_BAND towards the target until two neighbours bracket it or an end band is reached.
    """
    points = {}
    bands = (FIRST_BAND,)
    while bands:
        results, _ = ring_points(inputs, levels, [(band, preset, None) for band in bands], "band", bands)
        points.update(zip(bands, results))
        bands = bands_to_run({band: point[0] for band, point in points.items()}, TARGET, 8, count=1)
    band = nearest_band({band: point[0] for band, point in points.items()}, TARGET)
    return band, points[band]


def fit_oscillator(inputs, levels, band, preset, centre_point):
    """Frequency, vbp and vbn against vctrl in the chosen band, about the preset point.

    Where the target lies outside the fitted span, the span grows by two points at a time
    towards it, since a redesigned ring can tune more slowly than the present one.
    """
    offsets = [offset for offset in FIT_OFFSETS if offset != 0.0]
    points = {preset + offset: result for offset, result in
              zip(offsets, ring_points(inputs, levels, [(band, preset + offset, None) for offset in offsets],
                                       "fit")[0])}
    points[preset] = centre_point
    spacing = FIT_OFFSETS[-1] - FIT_OFFSETS[-2]
    for extension in range(FIT_EXTENSIONS + 1):
        vctrl = np.array(sorted(points))
        frequency = np.array([points[value][0] for value in vctrl])
        if frequency.min() <= TARGET <= frequency.max():
            break
        if extension == FIT_EXTENSIONS:
            raise SimulationError(f"band {band} spans {frequency.min() / 1e9:.3f} to {frequency.max() / 1e9:.3f} GHz "
                                  f"from {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, short of the target")
        end, inner = (-1, -2) if abs(frequency[-1] - TARGET) < abs(frequency[0] - TARGET) else (0, 1)
        direction = np.sign(vctrl[end] - vctrl[inner])
        wider = [vctrl[end] + direction * spacing * step for step in (1, 2)]
        results, _ = ring_points(inputs, levels, [(band, value, None) for value in wider],
                                 f"fit_wider{extension}")
        points.update(zip(wider, results))

    vbp = np.array([points[value][1] for value in vctrl])
    vbn = np.array([points[value][2] for value in vctrl])
    table = BandTable(vctrl, [frequency])
    target_vctrl = table.vctrl_at(0, TARGET)
    along = np.polyfit(vctrl, frequency, 2)
    centre = float(np.interp(target_vctrl, vctrl, vbn))
    return {"centre": centre, "along_vbn": np.polyfit(vbn - centre, frequency, 2),
            "vbp_along_vbn": np.polyfit(vbn - centre, vbp, 2), "table": table,
            "kv": float(np.polyval(np.polyder(along), target_vctrl)),
            "f_preset": centre_point[0], "target_vctrl": target_vctrl,
            "vctrl": vctrl, "vbp": vbp, "vbn": vbn}


# the two runs

def drivers(ref_start, release, preset=True, enable=None, ramp=None):
    """Supplies, the reference from ref_start, cp_en rising at enable (by default at release),
    and preset falling at release.

    The detector is held reset until cp_en rises. Without preset, vctrl holds on C1 until then.
    The supplies ramp up from zero where ramp is set, by default only without preset.
    """
    enable = release if enable is None else enable
    ramp = not preset if ramp is None else ramp
    hold = "{vdd}" if preset else "0"
    supply = "pwl(0 0 100p {vdd})" if ramp else "{vdd}"
    return f"""
vsupply vdd 0 {supply}
vbench vbench 0 {supply}
vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6e} 20p 20p {REF_PERIOD / 2:.6e} {REF_PERIOD:.6e})
xref_drv ref_src ref_clk vbench 0 bench_driver
vrelease release_src 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {{vdd}})
xcp_en_drv release_src cp_en vbench 0 bench_driver
vhold hold_src 0 pwl(0 {hold} {release:.6e} {hold} {release + 20e-12:.6e} 0)
xpreset_drv hold_src preset vbench 0 bench_driver
rpd pd 0 1k
"""


def codes(band):
    lines = [f"rband{bit} band{bit} {'vbench' if band >> bit & 1 else 0} 1k" for bit in range(3)]
    lines += [f"rsel{bit} sel{bit} {'vbench' if SEL[bit] else 0} 1k" for bit in range(2)]
    return "\n".join(lines)


def polynomial(coefficients, variable):
    a2, a1, a0 = coefficients
    return f"({a0:.6e}+{a1:.6e}*{variable}+{a2:.6e}*{variable}*{variable})"


def settling_netlist(oscillator, cells_text):
    """bunsync with its ring, converters and dividers replaced by the fitted behaviour, and
    the lock window by its input stage.

    The ring's frequency follows vbn along the fitted curve, and vbp's departure from its
    level on that curve through kp_held, so that the bias amplifier's own response of vbn
    to a kick on vbp acts as it does in the transistor loop. The oscillator's phase is held
    until cp_en rises, so that fb_clk's edges before release fall on whole reference
    periods and the reference can be placed without a probe run.
    """
    text = with_lockwin_input(core_netlist(TOP, "bunsync_settling"))
    dn = f"(v(vbn)-{oscillator['centre']:.6f})"
    frequency = (f"{polynomial(oscillator['along_vbn'], dn)}+{oscillator['kp_held']:.6e}"
                 f"*(v(vbp)-{polynomial(oscillator['vbp_along_vbn'], dn)})")
    behaviour = f"""
* behavioural oscillator and dividers: output phase against the target ramp, in cycles
bphase vss phase i=({frequency}-{TARGET:.6e})*v(cp_en,vss)/v(vdd,vss)
cphase phase vss 1
bfb fb_clk vss v=v(vdd,vss)*0.5*(1+tanh(60*sin(2*3.141592653589793*(v(phase)+{TARGET:.6e}*time)/{N_DIV})))
.ends bunsync_settling"""
    return lockwin_input_stage(cells_text) + re.sub(r"\.ends bunsync_settling\s*$", behaviour, text.rstrip())


def acquisition_cycles(path=SEQUENCER):
    """ALIGN_CYCLES of the sequencer: the cycles with cp_en high while preset still holds vctrl."""
    found = re.findall(r"parameter\s+int\s+ALIGN_CYCLES\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} ALIGN_CYCLES parameters, one expected")
    return int(found[0])


def settling_times(cycles, acquisition):
    """Reference start, cp_en rise, release and stop of the settling run.

    The first reference edge after the settling time, the step and the sequencer's delay
    starts the acquisition. fb_clk edges fall on whole reference periods until cp_en rises,
    SETTLING_STEP after the reference edges.
    """
    fb_edge = math.ceil((SETTLE_TIME + SETTLING_STEP + SEQUENCER_DELAY) / REF_PERIOD) * REF_PERIOD
    edge = fb_edge - SETTLING_STEP
    enable = edge + SEQUENCER_DELAY
    release = enable + acquisition * REF_PERIOD
    stop = release + cycles * REF_PERIOD + REF_PERIOD / 2
    return edge % REF_PERIOD, enable, release, stop


def settling_deck(inputs, oscillator, band, preset, cycles, acquisition, name, step=SETTLING_MAX_STEP,
                  ramp=False):
    """The settling run from its operating point, or with ramp powered up from zero with vctrl,
    vbp and vbn on their capacitors at the preset point."""
    ref_start, enable, release, stop = settling_times(cycles, acquisition)
    start = f".ic v(xdut.vctrl)={preset:.5f} v(xdut.phase)=0"
    if ramp:
        vbp = np.interp(preset, oscillator["vctrl"], oscillator["vbp"])
        vbn = np.interp(preset, oscillator["vctrl"], oscillator["vbn"])
        start += f" v(xdut.vbp)={vbp:.5f} v(xdut.vbn)={vbn:.5f}"
    body = drivers(ref_start, release, enable=enable, ramp=ramp) + codes(band) + f"""
xdut ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync_settling
rclk_out clk_out 0 1meg
{start}
"""
    saves = ["v(ref_clk)", "v(fb_clk)", "v(xdut.phase)", "v(xdut.vctrl)"]
    head = deck_head(inputs, "bunsync settling run", extra=settling_netlist(oscillator, Path(inputs["netlist"]).read_text()))
    tran = f"tran 1p {stop:.6e} 0 {step:.1e}" + (" uic" if ramp else "")
    return head + body + control(tran, saves, f"{name}.dat"), enable, release, stop


def release_state(data, release, ref_times, errors):
    """vctrl and the ring's frequency at the reference edge with which preset falls.

    The frequency is the slope of the oscillator's phase over a few time steps about the
    edge, so that it carries vbp's proportional kick as it stands there.
    """
    time = data["time"]
    edge = float(ref_times[0])
    if abs(release - edge) > REF_PERIOD / 4:
        raise SimulationError(f"settling run: the first reference edge at {edge * 1e9:.3f} ns is not the "
                              f"release edge ({release * 1e9:.3f} ns)")
    span = 20e-12
    phase = data["v(xdut.phase)"] + TARGET * time
    frequency = (np.interp(edge + span, time, phase) - np.interp(edge - span, time, phase)) / (2 * span)
    return {"error": float(errors[0]), "vctrl": float(np.interp(edge, time, data["v(xdut.vctrl)"])),
            "frequency": float(frequency)}


def settling_simulation(inputs, oscillator, band, preset, cycles, acquisition, name):
    """The settling deck run, again powered up from zero if its operating point fails, and again
    at 2 ps if it stops on its time step. Returns the CPU time of every run and the deck's times."""
    step, ramp, cpu = SETTLING_MAX_STEP, False, 0.0
    while True:
        deck, enable, release, stop = settling_deck(inputs, oscillator, band, preset, cycles, acquisition, name,
                                                    step, ramp)
        try:
            cpu += simulate(deck, name, inputs["folder"])
            return cpu, enable, release, stop
        except SimulationError as error:
            cpu += getattr(error, "cpu", 0.0)
            log = (Path(inputs["folder"]) / f"{name}.log").read_text(errors="replace")
            # at slow and cold the operating point went NaN from zero in every stepping method
            if not ramp and operating_point_failed(log):
                print(f"{name}: no operating point, run again powered up from zero")
                ramp = True
                continue
            # at ff on the doubled wire loads the 3 ps bound stopped at 157 ns with too small a time step
            if step > 2e-12 and "Timestep too small" in log:
                print(f"{name}: time step too small at {step * 1e12:g} ps, run again at 2 ps")
                step = 2e-12
                continue
            raise


def settling_once(inputs, oscillator, band, preset, cycles, acquisition, name):
    cpu, enable, release, stop = settling_simulation(inputs, oscillator, band, preset, cycles, acquisition, name)
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)

    # lock counts from the reference edge with which the sequencer drops preset
    vdd = inputs["vdd"]
    ref = rising(data, "v(ref_clk)", vdd, enable - REF_PERIOD / 2)
    fb = rising(data, "v(fb_clk)", vdd, enable - REF_PERIOD / 2)
    all_times, all_errors = measure.edge_errors(ref, fb, REF_PERIOD)
    first = int(np.searchsorted(all_times, release - REF_PERIOD / 2))
    if first != acquisition:
        raise SimulationError(f"settling run: {first} reference edges in the acquisition, {acquisition} expected")
    ref_times, errors = all_times[first:], all_errors[first:]

    # output edges where the oscillator's phase passes a whole cycle
    phase = data["v(xdut.phase)"] + TARGET * data["time"]
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    out = np.interp(whole, phase, data["time"])
    periods = measure.cycle_periods(out, ref[first:])
    result = {"cycles": cycles, "cpu": cpu, "acquisition": all_errors[:first],
              "state": release_state(data, release, ref_times, errors), "errors": errors,
              "trajectory": np.column_stack([ref_times - ref_times[0], errors])}
    try:
        result["lock"] = measure.lock_cycle(errors[:-1], periods, REF_PERIOD, N_DIV, hold=LOCK_HOLD)
    except NotLocked as error:
        result["failure"] = str(error)
        return result
    result["phase_error"] = measure.static_phase_error(errors[:-1], last=LOCK_HOLD)
    return result


def settling_run(inputs, oscillator, band, preset, cycles, acquisition):
    """The settling run, once more at the longest length if it does not hold lock to its end."""
    first = settling_once(inputs, oscillator, band, preset, cycles, acquisition, "settling")
    if "lock" in first or cycles >= SETTLING_MAX_CYCLES:
        return first, first["cpu"]
    second = settling_once(inputs, oscillator, band, preset, SETTLING_MAX_CYCLES, acquisition, "settling_long")
    second["first_failure"] = first["failure"]
    return second, first["cpu"] + second["cpu"]


def transistor_deck(inputs, oscillator, band, vctrl):
    # powered up from zero with vctrl on C1 at its locked value and the bias outputs near
    # theirs, so that the bias generator settles within a few nanoseconds before release
    vbp = np.interp(vctrl, oscillator["vctrl"], oscillator["vbp"])
    vbn = np.interp(vctrl, oscillator["vctrl"], oscillator["vbn"])
    end = SETTLE_TIME + (TRANSISTOR_CYCLES + 2.5) * REF_PERIOD
    body = drivers(ARM_TIME - 0.75 * REF_PERIOD, end, preset=False) + codes(band) + f"""
xdut ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync
xload 0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 {{20f*cap_scale}}
.ic v(xdut.vctrl)={vctrl:.5f} v(xdut.vbp)={vbp:.5f} v(xdut.vbn)={vbn:.5f}
"""
    head = deck_head(inputs, "bunsync transistor run", ["vco", "bunsync"],
                     kit.cell_netlist("INVx8_ASAP7_75t_R"))
    return head + body + transistor_control(inputs["vdd"], end)


def transistor_control(vdd, end):
    """The run, paused before release to place the reference and the release on its own fb_clk.

    The next fb_clk edge past SETTLE_TIME + TRANSISTOR_STEP + RELEASE_LEAD is taken whole
    reference periods on from the last one, and the reference edge is placed TRANSISTOR_STEP
    ahead of it at the detector's pins, less the reference driver's delay on its one edge so
    far. The reference is low at the pause before and after the change.
    """
    half = f"{vdd / 2:.6g}"
    period = f"{REF_PERIOD:.6e}"
    saves = " ".join(TRANSISTOR_SAVES)
    return f"""
{CONTROL}
save {saves}
stop when time > {ARM_TIME:.6e}
tran 1p {end:.6e} 0 {TRANSISTOR_MAX_STEP:.1e} uic
meas tran fb_last when v(fb_clk)={half} rise=last
meas tran source_last when v(ref_src)={half} rise=last
meas tran pin_last when v(ref_clk)={half} rise=last
let edge = fb_last + {period}
while edge < {SETTLE_TIME + TRANSISTOR_STEP + RELEASE_LEAD:.6e}
let edge = edge + {period}
end
let ref_start = edge - {TRANSISTOR_STEP:.6e} - (pin_last - source_last)
let release = edge - {TRANSISTOR_STEP + RELEASE_LEAD:.6e}
let release_end = release + {RAMP:.6e}
let final = release + {(TRANSISTOR_CYCLES + 0.5) * REF_PERIOD:.6e}
alter @vref[pulse] = [ 0 {vdd} $&ref_start {RAMP:.6e} {RAMP:.6e} {REF_PERIOD / 2:.6e} {period} ]
alter @vrelease[pwl] = [ 0 0 $&release 0 $&release_end {vdd} ]
delete all
stop when time > $&final
resume
wrdata transistor.dat {saves}
{DONE}
.endc
.end
"""


def release_time(data, vdd):
    """Release, from its source's one ramp, and a check that the first fb_clk edge after it
    follows the first reference edge."""
    rises = measure.crossings(data["time"], data["v(release_src)"], vdd / 2, "rise")
    if len(rises) != 1:
        raise SimulationError(f"transistor run: {len(rises)} release edges, one expected")
    release = float(rises[0]) - RAMP / 2
    ref = rising(data, "v(ref_clk)", vdd, release)
    fb = rising(data, "v(fb_clk)", vdd, release)
    if len(ref) == 0 or len(fb) == 0:
        raise SimulationError("transistor run: no reference or fb_clk edge after release")
    if fb[0] <= ref[0]:
        raise SimulationError(f"transistor run: fb_clk at {fb[0] * 1e9:.3f} ns comes before the first reference "
                              f"edge at {ref[0] * 1e9:.3f} ns after release")
    return release


def transistor_run(inputs, oscillator, band, vctrl):
    deck = transistor_deck(inputs, oscillator, band, vctrl)
    cpu = simulate(deck, "transistor", inputs["folder"], pauses=2)
    vdd = inputs["vdd"]
    release = release_time(read_wrdata(inputs["folder"] / "transistor.dat"), vdd)
    stop = release + TRANSISTOR_CYCLES * REF_PERIOD + REF_PERIOD / 2
    data = read_wrdata(inputs["folder"] / "transistor.dat", stop=stop)

    ref = rising(data, "v(ref_clk)", vdd, release)
    fb = rising(data, "v(fb_clk)", vdd, release)
    out = rising(data, "v(clk_out)", vdd, release)
    _, errors = measure.edge_errors(ref, fb, REF_PERIOD)
    if np.isnan(errors).any():
        raise SimulationError("transistor run: a reference edge has no fb_clk edge near it")
    counts = np.array([np.count_nonzero((out >= first) & (out < last)) for first, last in zip(fb[:-1], fb[1:])])
    if counts.size < TRANSISTOR_CYCLES - 1 or counts.min() != N_DIV or counts.max() != N_DIV:
        raise SimulationError(f"transistor run: {counts.min()} to {counts.max()} output edges "
                              f"between fb_clk edges, not {N_DIV}")

    # fb_clk starts behind, so the ring must speed up and the lag must shrink
    if not (errors[0] > 0 and errors[1] < errors[0] and abs(errors[-1]) < abs(errors[0])):
        raise SimulationError("transistor run: no correction of the right sign (error "
                              + ", ".join(f"{error * 1e12:.1f}" for error in errors) + " ps)")

    power = measure.mean_power(data["time"], data["i(vsupply)"], vdd, ref[-POWER_CYCLES - 1], ref[-1])
    return {"power": power, "errors": errors, "edges": counts.size, "cpu": cpu, "release": release,
            "vctrl_release": float(np.interp(release, data["time"], data["v(xdut.vctrl)"]))}


# model

def predicted_lock(params, table, preset, preset_resistance, release_step, acquisition):
    """Lock cycle of the model's settling run from the release, with the acquisition before it,
    the cycle from which its error stays within SETTLED_ERROR, or None for either that it does
    not reach, and its errors at the reference edges of the acquisition after the first.

    The plant carries the acquisition as the transistors have it: the detector misses the
    reference edge at which cp_en rises, and pump 1 drives the preset switch's source.
    """
    period = REF_PERIOD
    edges = np.arange(1, acquisition + SETTLING_MAX_CYCLES + 2) * period - SEQUENCER_DELAY
    plant = LoopPlant(params, table, edges, preset_level=preset, preset_resistance=preset_resistance,
                      window=LOCK_WINDOW, vctrl=preset, band=0, release_step=release_step)
    plant.apply(pd=False, preset=True, cp_en=True)
    plant.state.phase = N_DIV - float(table.frequency(0, preset)) * (SETTLING_STEP - SEQUENCER_DELAY)
    plant.advance(acquisition * period)
    plant.apply(preset=False)
    plant.advance(edges[-1])
    every = plant.edge_errors()
    acquired, errors = every[:acquisition - 1], every[acquisition - 1:-1]
    periods = 1 / plant.cycle_frequency()[acquisition - 1:]
    cycles = []
    for tolerance in (0.01, SETTLED_ERROR / REF_PERIOD):
        try:
            cycles.append(measure.lock_cycle(errors, periods[:errors.size], REF_PERIOD, N_DIV,
                                             hold=LOCK_HOLD, phase_tol=tolerance))
        except NotLocked:
            cycles.append(None)
    return cycles[0], cycles[1], acquired


def settling_length(predicted, settled):
    """16 cycles past the predicted lock and a margin, and past the predicted settling.

    The static phase error is the mean over the run's last 16 cycles, so at a corner whose
    loop is damped well above 1 (ss) a run that ends soon after lock measures the tail of the
    step instead. With the doubled wire loads at ss the model put lock at cycle 14 from a
    preset within 0.5 % of the target, the transistor detector's run of 40 cycles did not hold
    lock to its end and ran again for 140, so no run is shorter than 80 cycles.
    """
    if predicted is None:
        return SETTLING_MAX_CYCLES
    margin = max(SETTLING_MIN_MARGIN, math.ceil(SETTLING_MARGIN * predicted))
    length = predicted + LOCK_HOLD + margin
    if settled is not None:
        length = max(length, settled + LOCK_HOLD)
    return min(SETTLING_MAX_CYCLES, max(SETTLING_MIN_CYCLES, length))


def extraction(inputs, levels, band, preset):
    """The loop's parameters at the 5.0 GHz point, measured as the model and relock benches
    measure them (parameters.py)."""
    vbp, vbn = parameters.level(levels, "vbp", preset), parameters.level(levels, "vbn", preset)
    f_preset = np.full(parameters.BANDS, np.nan)
    f_preset[band] = parameters.ring_frequencies(inputs, [(band, vbp, vbn)], "held_preset")[0]
    gains = parameters.operating_points(inputs, levels, preset, f_preset, {N_DIV: (band, TARGET)}, "held")[N_DIV]
    pumps = parameters.pump_charges(inputs, levels, gains["vctrl"])
    impedance = parameters.vbp_impedance(inputs, gains["vctrl"])
    return parameters.loop_parameters(N_DIV, gains, pumps, impedance), gains, impedance


def model_from(model, state, table):
    """simulate(cycles, vctrl0, error0) of the model from a run's state at release: its first
    error, vctrl, and the ring's frequency, of which the part that the band table does not
    give at that vctrl is vbp's excess."""
    vp0 = (state["frequency"] - float(table.frequency(0, state["vctrl"]))) / model.params.kp
    return lambda cycles, vctrl0, error0: model.run(cycles, vctrl0, error0, vp0)["error"]


def slipped_cycles(errors):
    """Cycles whose reference edge has no fb_clk edge within half a period, where the loop slips."""
    return [int(index) for index in np.flatnonzero(np.isnan(np.asarray(errors, dtype=float)))]


def picoseconds(errors):
    """Edge errors in ps, with "slip" where a reference edge has no fb_clk edge within half a period."""
    return ", ".join("slip" if math.isnan(error) else f"{error * 1e12:.1f}" for error in errors)


def trajectories(label, run, modelled):
    print(f"{label} phase error by cycle, ps: " + picoseconds(run))
    if modelled is not None:
        print("model from the same state, ps: " + picoseconds(modelled))


def main():
    inputs = signoff_inputs()

    # blocks at this corner
    preset, preset_tau = parameters.preset_switch(inputs)
    levels = parameters.bias_levels(inputs)
    band, centre_point = preset_band(inputs, levels, preset)
    oscillator = fit_oscillator(inputs, levels, band, preset, centre_point)
    target = oscillator["target_vctrl"]
    vbp0 = float(np.interp(target, oscillator["vctrl"], oscillator["vbp"]))
    vbn0 = float(np.interp(target, oscillator["vctrl"], oscillator["vbn"]))
    held = ring_jobs(inputs, levels, [(band, target, (vbp0 + sign * KP_OFFSET, vbn0)) for sign in (-1, 1)],
                     "kp_held")
    simulate_all(held, inputs["folder"])
    (f_low, _, _), (f_high, _, _) = (ring_point(inputs["folder"], name) for name, _ in held)
    oscillator["kp_held"] = (f_high - f_low) / (2 * KP_OFFSET)

    # the model: the one extraction, and this run's band table
    params, gains, impedance = extraction(inputs, levels, band, preset)
    preset_resistance = preset_tau / params.c1
    release_step = parameters.preset_release(inputs, preset)
    linear = LinearLoop(params)
    if not linear.stable:
        raise UnstableLoop("the model's loop is unstable with this corner's parameters")
    table = oscillator["table"]
    model = LargeSignalLoop(params, table, 0)
    acquisition = acquisition_cycles()
    predicted, settled, acquired = predicted_lock(params, table, preset, preset_resistance, release_step,
                                                  acquisition)
    cycles = settling_length(predicted, settled)
    fitting_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    fitting_cpu = fitting_cpu.ru_utime + fitting_cpu.ru_stime

    print("blocks at this corner and the model from them, schematic")
    print(f"band = {band}")
    print(f"preset_v = {preset:.4f}")
    print(f"preset_ohm = {preset_resistance:.2f}")
    print(f"preset_release_mv = {release_step * 1e3:.3f}")
    print(f"f_preset_ghz = {oscillator['f_preset'] / 1e9:.4f}")
    print(f"target_vctrl_v = {target:.4f}")
    print(f"held_vctrl_v = {gains['vctrl']:.4f}")
    print(f"kv_ghz_per_v = {params.kv / 1e9:.2f}")
    print(f"kv_table_ghz_per_v = {oscillator['kv'] / 1e9:.2f}")
    print(f"kp_ghz_per_v = {params.kp / 1e9:.2f}")
    print(f"vbn_share = {impedance['vbn_share']:.4f}")
    print(f"kp_vbn_held_ghz_per_v = {oscillator['kp_held'] / 1e9:.2f}")
    print(f"icp1_ua = {params.icp1 * 1e6:.2f}")
    print(f"icp2_ua = {params.icp2 * 1e6:.2f}")
    print(f"pump_mismatch_pct = {params.mismatch * 100:.2f}")
    print(f"reset_overlap_ps = {params.reset_overlap * 1e12:.1f}")
    print(f"r_ohm = {params.r:.0f}")
    print(f"c1_pf = {params.c1 * 1e12:.2f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"model_bandwidth_mhz = {linear.bandwidth() / 1e6:.2f}")
    print(f"model_zeta = {linear.zeta():.2f}")
    print(f"acquisition_cycles = {acquisition}")
    print(f"model_lock_cycles = {predicted if predicted is not None else -1}")
    print(f"model_settled_cycles = {settled if settled is not None else -1}")
    sys.stdout.flush()

    # the two runs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_future = pool.submit(settling_run, inputs, oscillator, band, preset, cycles, acquisition)
        transistor_future = pool.submit(transistor_run, inputs, oscillator, band, target)
        settling, settling_cpu = settling_future.result()
        locked = transistor_future.result()

    # the model from each run's own state at release
    errors = locked["errors"]
    transistor_state = {"error": float(errors[0]), "vctrl": locked["vctrl_release"],
                        "frequency": float(table.frequency(0, locked["vctrl_release"]))}
    simulate = model_from(model, transistor_state, table)
    transistor_model = simulate(errors.size, transistor_state["vctrl"], transistor_state["error"])
    transistor_error = measure.model_error_pct(errors, simulate, transistor_state["vctrl"])
    # the switch opens just after the release edge, so the model starts past its step
    state, run = settling["state"], settling["errors"][:-1]
    slips = slipped_cycles(run)
    settling_model, settling_error = None, None
    if not slips:
        simulate = model_from(model, state, table)
        settling_model = simulate(run.size, state["vctrl"] + release_step, state["error"])
        settling_error = measure.model_error_pct(run, simulate, state["vctrl"] + release_step)

    print("settling run: detector, pumps, bias, preset, C1 and C2 on transistors, lock window by its input "
          "stage, ring and dividers behavioural, schematic")
    print(f"settling_cycles = {settling['cycles']}")
    print("acquisition phase error by cycle, ps: "
          + picoseconds(settling["acquisition"]))
    print("model from the start of the acquisition, ps: "
          + ", ".join(["missed", picoseconds(acquired)]))
    print(f"settling_release_error_ps = {state['error'] * 1e12:.1f}")
    print(f"settling_release_vctrl_v = {state['vctrl']:.4f}")
    print(f"settling_release_ghz = {state['frequency'] / 1e9:.4f}")
    if "first_failure" in settling:
        print(f"settling run of {cycles} cycles did not hold lock to its end ({settling['first_failure']})")
    if "lock" in settling:
        print(f"lock_cycles = {settling['lock']}")
        print(f"phase_error_ps = {settling['phase_error'] * 1e12:.2f}")
    trajectories("settling run", run, settling_model)
    if slips:
        print(f"settling run: no fb_clk edge within half a reference period of cycles {', '.join(map(str, slips))} "
              "after release, so the loop slipped cycles there and the model is not compared over this run")
    else:
        print(f"model_error_settling_pct = {settling_error:.1f}")

    print("transistor run: every block on transistors, schematic")
    print(f"transistor_cycles = {errors.size - 1}")
    print(f"transistor_release_ns = {locked['release'] * 1e9:.3f}")
    print(f"transistor_vctrl_release_v = {locked['vctrl_release']:.4f}")
    print(f"transistor run: exactly {N_DIV} clk_out edges in each of {locked['edges']} fb_clk periods, "
          f"and the lag shrinks from {errors[0] * 1e12:.1f} ps")
    trajectories("transistor run", errors, transistor_model)
    # the controller's share is the routed design's at the typical corner, whatever this corner is
    controller_mw = parse_committed_power(CONTROLLER_POWER.read_text())
    print(f"analog_power_mw = {locked['power'] * 1e3:.3f}")
    print(f"controller_power_mw = {controller_mw:.4f}")
    print(f"power_mw = {locked['power'] * 1e3 + controller_mw:.3f}")
    print(f"model_error_transistor_pct = {transistor_error:.1f}")
    if settling_error is not None:
        print(f"model_error_pct = {max(transistor_error, settling_error):.1f}")

    print(f"fitting_cpu_s = {fitting_cpu:.0f}")
    print(f"settling_cpu_s = {settling_cpu:.0f}")
    print(f"transistor_cpu_s = {locked['cpu']:.0f}")
    np.savetxt(inputs["folder"] / "phase_error.csv", settling["trajectory"], delimiter=",",
               header="time_s,error_s", comments="")
    if "lock" not in settling:
        raise NotLocked(f"settling run of {settling['cycles']} cycles: {settling['failure']}")
    if slips:
        raise SimulationError(f"settling run: the loop slipped cycles after release ({len(slips)} reference edges "
                              "without an fb_clk edge within half a period), so model_error_pct is not given")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NotLocked, UnstableLoop, ValueError, KeyError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
