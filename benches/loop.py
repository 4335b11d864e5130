#!/usr/bin/env python3
"""Closed loop at 5.0 GHz from preset codes with a phase step, in the two-run form.

80 reference cycles of the whole transistor loop would take about 41 minutes at ss, so the
settling run uses a behavioural oscillator and dividers fitted to the ring at this corner,
with the detector, both pumps, the bias generator, the preset switch, C1 and C2 on
transistors. A second run has every block on transistors, starts in lock and lasts 18
reference cycles. It must show 20 clk_out edges between fb_clk edges and a phase step that
shrinks. lock_cycles and phase_error_ps come from the settling run, power_mw from the
transistor run.
"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from bunsync import kit, measure, ngspice
from bunsync.blocks import preset_level
from bunsync.measure import NotLocked
from bunsync.waveform import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 4e-9
N_DIV = 20
SEL = (1, 1)
TARGET = N_DIV / REF_PERIOD
SETTLE_TIME = 10e-9
RELEASE_LEAD = 0.3e-9
SETTLE_CYCLES = 120
LOCKED_CYCLES = 18
STEP = 0.4e-9
LOCKED_STEP = 30e-12
FIT_OFFSETS = (-0.03, -0.015, 0.0, 0.015, 0.03)
RING_SETTLE = 3e-9
RING_STOP = 6e-9

# instances that the settling run replaces with the behavioural oscillator and dividers
RING_AND_DIVIDERS = ("xvco", "xd2s_out", "xbuf", "xdcc", "xd2s_div", "rmid_top", "rmid_bot",
                     "xdiv2", "xdivn")

# bench-only drivers, on their own supply so that the IP's power is its own; two inverters
# give real edges and a real source impedance
BENCH_CELLS = """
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


def deck_head(inputs, title, levels=(), extra=""):
    lines = [title, f".include {inputs['header']}", f".include {inputs['netlist']}"]
    lines += [f".include {ROOT / 'spice' / level}.sp" for level in levels]
    return "\n".join(lines) + "\n" + extra + BENCH_CELLS


def control(tran, saves, data):
    return f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{tran}
wrdata {data} {' '.join(saves)}
{ngspice.DONE}
.endc
.end
"""


def bias_levels(inputs):
    """vbp and vbn against vctrl, from a DC sweep of the bias generator with one stage as load."""
    body = """
vsupply vdd 0 {vdd}
vctl vctrl 0 0.3
vpd pd 0 0
xbias vctrl vbp vbn pd vdd 0 bias
xstage vdd 0 loadp loadn vbp vbn vdd 0 delay_cell
"""
    saves = ["v(vbp)", "v(vbn)"]
    deck = deck_head(inputs, "bias levels") + body + control("dc vctl 0.15 0.55 0.005", saves, "bias.dat")
    ngspice.run(deck, "bias", inputs["folder"])
    data = read_wrdata(inputs["folder"] / "bias.dat")
    return {"vctrl": data["v-sweep"], "vbp": data["v(vbp)"], "vbn": data["v(vbn)"]}


def ring_deck(inputs, levels, band, vctrl, name):
    """Bias, ring and both converters at a held control voltage.

    The operating point of the whole ring does not converge at every corner, so the run
    starts from rest with the bias outputs at their DC levels and the ring out of balance.
    """
    vdd = inputs["vdd"]
    vbp = np.interp(vctrl, levels["vctrl"], levels["vbp"])
    vbn = np.interp(vctrl, levels["vctrl"], levels["vbn"])
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))
    body = f"""
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vctl vctrl 0 {vctrl:.5f}
vpd pd 0 0
{bits}
vmid trim 0 {{vdd/2}}
xbias vctrl vbp vbn pd vdd 0 bias
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd 0 vco
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
xbuf clk_d2s clk_out vdd 0 outbuf
xload 0 vdd clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 {{20f*cap_scale}}
xd2s_div ringp ringn trim clk_div vdd 0 d2s
cw_ringp ringp 0 {{0.5f*cap_scale}}
cw_ringn ringn 0 {{0.5f*cap_scale}}
.ic v(vbp)={vbp:.5f} v(vbn)={vbn:.5f} v(ringp)={vdd} v(ringn)={vctrl:.5f}
"""
    saves = ["v(ringp)", "v(ringn)", "v(vbp)", "v(vbn)"]
    tran = f"tran 1p {RING_STOP:.3e} 0 2p uic"
    head = deck_head(inputs, "ring frequency", ["vco"], kit.cell_netlist("INVx8_ASAP7_75t_R"))
    return head + body + control(tran, saves, f"{name}.dat")


def ring_point(folder, name):
    data = read_wrdata(folder / f"{name}.dat", stop=RING_STOP)
    time = data["time"]
    frequency = measure.mean_frequency(time, data["v(ringp)"] - data["v(ringn)"], 0.0, start=RING_SETTLE)
    settled = time >= RING_SETTLE
    return frequency, float(np.mean(data["v(vbp)"][settled])), float(np.mean(data["v(vbn)"][settled]))


def ring_points(inputs, levels, points, prefix):
    jobs = [(f"{prefix}_{index}", ring_deck(inputs, levels, band, vctrl, f"{prefix}_{index}"))
            for index, (band, vctrl) in enumerate(points)]
    ngspice.run_all(jobs, inputs["folder"])
    return [ring_point(inputs["folder"], name) for name, _ in jobs]


def fit_oscillator(inputs, levels, band, preset):
    """Frequency against vbp in the chosen band, as a quadratic about the preset point."""
    points = [(band, preset + offset) for offset in FIT_OFFSETS]
    results = ring_points(inputs, levels, points, "fit")
    frequency, vbp, vbn = (np.array(column) for column in zip(*results))
    centre = vbp[FIT_OFFSETS.index(0.0)]
    coefficients = np.polyfit(vbp - centre, frequency, 2)
    kvco = np.polyval(np.polyder(coefficients), 0.0)
    if not frequency.min() <= TARGET <= frequency.max():
        raise SimulationError(f"band {band} spans {frequency.min() / 1e9:.3f} to {frequency.max() / 1e9:.3f} GHz "
                              f"about its preset point, short of the target")
    order = np.argsort(frequency)
    target_vctrl = float(np.interp(TARGET, frequency[order], np.array([v for _, v in points])[order]))
    return {"centre": centre, "coefficients": coefficients, "kvco": kvco,
            "f_preset": frequency[FIT_OFFSETS.index(0.0)], "target_vctrl": target_vctrl,
            "vctrl": np.array([vctrl for _, vctrl in points]), "vbp": vbp, "vbn": vbn}


def drivers(ref_start, release, preset=True):
    """Supplies, the reference from ref_start, and the release.

    The detector is held reset until release. Without preset, vctrl holds on C1 until then.
    """
    hold = "{vdd}" if preset else "0"
    supply = "{vdd}" if preset else "pwl(0 0 100p {vdd})"
    return f"""
vsupply vdd 0 {supply}
vbench vbench 0 {supply}
vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6e} 20p 20p {REF_PERIOD / 2:.6e} {REF_PERIOD:.6e})
xref_drv ref_src ref_clk vbench 0 bench_driver
vrelease release_src 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})
xcp_en_drv release_src cp_en vbench 0 bench_driver
vhold hold_src 0 pwl(0 {hold} {release:.6e} {hold} {release + 20e-12:.6e} 0)
xpreset_drv hold_src preset vbench 0 bench_driver
rpd pd 0 1k
"""


def codes(band):
    lines = [f"rband{bit} band{bit} {'vbench' if band >> bit & 1 else 0} 1k" for bit in range(3)]
    lines += [f"rsel{bit} sel{bit} {'vbench' if SEL[bit] else 0} 1k" for bit in range(2)]
    return "\n".join(lines)


def settling_netlist(oscillator):
    """bunsync with its ring, converters and dividers replaced by the fitted behaviour."""
    text = (ROOT / "spice" / "bunsync.sp").read_text()
    lines = [line for line in text.splitlines()
             if not (line.split() and line.split()[0].lower() in RING_AND_DIVIDERS)]

    # wire loads of nets that only the removed instances used would float
    used = set()
    for line in lines:
        words = line.split()
        if words and not words[0].lower().startswith(("*", "cw_")):
            used.update(word.lower() for word in words[1:])
    text = "\n".join(line for line in lines
                     if not (line.lower().startswith("cw_") and line.split()[1].lower() not in used))
    text = re.sub(r"\.subckt bunsync\b", ".subckt bunsync_settling", text)
    text = re.sub(r"\.ends bunsync\b", ".ends bunsync_settling", text)

    a2, a1, a0 = oscillator["coefficients"]
    dv = f"(v(vbp)-{oscillator['centre']:.6f})"
    behaviour = f"""
* behavioural oscillator and dividers: output phase against the target ramp, in cycles
bphase vss phase i={a0 - TARGET:.6e}+{a1:.6e}*{dv}+{a2:.6e}*{dv}*{dv}
cphase phase vss 1
bfb fb_clk vss v=v(vdd,vss)*0.5*(1+tanh(60*sin(2*3.141592653589793*(v(phase)+{TARGET:.6e}*time)/{N_DIV})))
.ends bunsync_settling"""
    return text.replace(".ends bunsync_settling", behaviour)


def settling_deck(inputs, oscillator, band, preset, timing, tstop, saves, data):
    body = drivers(*timing) + codes(band) + f"""
xdut ref_clk clk_out fb_clk pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync_settling
rclk_out clk_out 0 1meg
.ic v(xdut.vctrl)={preset:.5f} v(xdut.phase)=0
"""
    head = deck_head(inputs, "bunsync settling run", extra=settling_netlist(oscillator))
    return head + body + control(f"tran 1p {tstop:.6e} 0 2p", saves, data)


def transistor_deck(inputs, oscillator, band, vctrl, timing, tstop, saves, data):
    # powered up from zero with vctrl on C1 at its locked value and the bias outputs near
    # theirs, so that the bias generator settles within a few nanoseconds before release
    vbp = np.interp(vctrl, oscillator["vctrl"], oscillator["vbp"])
    vbn = np.interp(vctrl, oscillator["vctrl"], oscillator["vbn"])
    body = drivers(*timing, preset=False) + codes(band) + f"""
xdut ref_clk clk_out fb_clk pd preset cp_en band0 band1 band2 sel0 sel1 vdd 0 bunsync
xload 0 vbench clk_out load_out INVx8_ASAP7_75t_R
cload clk_out 0 {{20f*cap_scale}}
.ic v(xdut.vctrl)={vctrl:.5f} v(xdut.vbp)={vbp:.5f} v(xdut.vbn)={vbn:.5f}
"""
    head = deck_head(inputs, "bunsync transistor run", ["vco", "bunsync"],
                     kit.cell_netlist("INVx8_ASAP7_75t_R"))
    return head + body + control(f"tran 1p {tstop:.6e} 0 2p uic", saves, data)


def rising(data, name, vdd, start):
    times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
    return times[times >= start]


def first_reference(inputs, make_deck, name, lead):
    """Reference start and release for a reference edge that leads fb_clk by a set step.

    The probe runs unreleased past the settling time, with the reference running, and gives
    fb_clk's edges and the reference driver's delay. The release comes just before the
    chosen reference edge at the detector, so that no fb_clk edge falls between them.
    """
    stop = SETTLE_TIME + lead + RELEASE_LEAD + 1.5 * REF_PERIOD
    deck = make_deck((REF_PERIOD / 4, stop + REF_PERIOD), stop, ["v(ref_src)", "v(ref_clk)", "v(fb_clk)"],
                     f"{name}.dat")
    ngspice.run(deck, name, inputs["folder"])
    probe = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)

    vdd = inputs["vdd"]
    source = rising(probe, "v(ref_src)", vdd, REF_PERIOD / 2)
    pin = rising(probe, "v(ref_clk)", vdd, REF_PERIOD / 2)
    count = min(len(source), len(pin))
    if count < 2:
        raise SimulationError(f"reference driver gave {len(pin)} edges in {name}")
    delay = float(np.mean(pin[:count] - source[:count]))
    edges = rising(probe, "v(fb_clk)", vdd, SETTLE_TIME + lead + RELEASE_LEAD)
    if len(edges) == 0:
        raise SimulationError(f"no fb_clk edge after {SETTLE_TIME * 1e9:.0f} ns in {name}")

    edge = edges[0] - lead
    ref_start = (edge - delay) % REF_PERIOD
    return ref_start, edge - RELEASE_LEAD


def released_run(inputs, make, name, lead, cycles, saves):
    """A probe to place the reference, then the run itself for a number of cycles from release."""
    timing = first_reference(inputs, make, f"{name}_probe", lead)
    release = timing[1]
    stop = release + cycles * REF_PERIOD + REF_PERIOD / 2
    ngspice.run(make(timing, stop, ["v(ref_clk)", "v(fb_clk)"] + saves, f"{name}.dat"), name, inputs["folder"])
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)

    vdd = inputs["vdd"]
    ref = rising(data, "v(ref_clk)", vdd, release)
    fb = rising(data, "v(fb_clk)", vdd, release)
    return data, release, ref, fb


def settling_run(inputs, oscillator, band, preset):
    def make(timing, stop, saves, data):
        return settling_deck(inputs, oscillator, band, preset, timing, stop, saves, data)

    saves = ["v(xdut.phase)", "v(xdut.vctrl)"]
    data, _, ref, fb = released_run(inputs, make, "settling", STEP, SETTLE_CYCLES, saves)
    ref_times, errors = measure.edge_errors(ref, fb, REF_PERIOD)

    # output edges where the oscillator's phase passes a whole cycle
    phase = data["v(xdut.phase)"] + TARGET * data["time"]
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    out = np.interp(whole, phase, data["time"])
    periods = measure.cycle_periods(out, ref)

    lock = measure.lock_cycle(errors[:-1], periods, REF_PERIOD, N_DIV)
    return {
        "lock": lock,
        "step": errors[0],
        "phase_error": measure.static_phase_error(errors[:-1]),
        "final_error": errors[-2],
        "vctrl": float(np.interp(ref[-1], data["time"], data["v(xdut.vctrl)"])),
        "trajectory": np.column_stack([ref_times - ref_times[0], errors]),
    }


def transistor_run(inputs, oscillator, band, vctrl, offset):
    def make(timing, stop, saves, data):
        return transistor_deck(inputs, oscillator, band, vctrl, timing, stop, saves, data)

    saves = ["v(clk_out)", "v(xdut.vctrl)", "i(vsupply)"]
    data, release, ref, fb = released_run(inputs, make, "transistor", offset, LOCKED_CYCLES, saves)
    vdd = inputs["vdd"]
    out = rising(data, "v(clk_out)", vdd, release)
    _, errors = measure.edge_errors(ref, fb, REF_PERIOD)
    if np.isnan(errors).any():
        raise SimulationError("transistor run: a reference edge has no fb_clk edge near it")
    counts = np.array([np.count_nonzero((out >= first) & (out < last)) for first, last in zip(fb[:-1], fb[1:])])
    if counts.size < LOCKED_CYCLES - 1 or counts.min() != N_DIV or counts.max() != N_DIV:
        raise SimulationError(f"transistor run: {counts.min()} to {counts.max()} output edges "
                              f"between fb_clk edges, not {N_DIV}")

    # the step on top of the settled error must shrink
    settled = offset - LOCKED_STEP
    vctrl_change = float(data["v(xdut.vctrl)"][-1] - np.interp(ref[0], data["time"], data["v(xdut.vctrl)"]))
    if abs(errors[-1] - settled) >= abs(errors[0] - settled):
        raise SimulationError(f"transistor run: no correction towards {settled * 1e12:.1f} ps (error "
                              f"{errors[0] * 1e12:.1f} ps at the start, {errors[-1] * 1e12:.1f} ps at the end)")

    power = measure.mean_power(data["time"], data["i(vsupply)"], vdd, ref[-17], ref[-1])
    return {"power": power, "start": errors[0], "end": errors[-1], "vctrl_change": vctrl_change,
            "vctrl_release": float(np.interp(release, data["time"], data["v(xdut.vctrl)"]))}


def main():
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]

    # blocks at this corner
    preset = preset_level(inputs)
    levels = bias_levels(inputs)
    table = ring_points(inputs, levels, [(band, preset) for band in range(8)], "band")
    band = int(np.argmin([abs(point[0] - TARGET) for point in table]))
    oscillator = fit_oscillator(inputs, levels, band, preset)
    fitting_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    settling = settling_run(inputs, oscillator, band, preset)
    settling_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - fitting_cpu

    # started in lock: vctrl where the ring runs at 5.0 GHz, and fb_clk lagging its settled
    # phase by a step inside the lock window
    locked = transistor_run(inputs, oscillator, band, oscillator["target_vctrl"],
                            settling["final_error"] + LOCKED_STEP)
    transistor_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - fitting_cpu - settling_cpu

    print("loop: lock_cycles and phase_error_ps from the settling run, power_mw from the transistor run")
    print(f"band = {band}")
    print(f"preset_v = {preset:.4f}")
    print(f"f_preset_ghz = {oscillator['f_preset'] / 1e9:.4f}")
    print(f"kvco_ghz_per_v = {oscillator['kvco'] / 1e9:.2f}")
    print(f"step_ps = {settling['step'] * 1e12:.1f}")
    print(f"lock_cycles = {settling['lock']}")
    print(f"phase_error_ps = {settling['phase_error'] * 1e12:.2f}")
    print(f"locked_vctrl_v = {settling['vctrl']:.4f}")
    print(f"target_vctrl_v = {oscillator['target_vctrl']:.4f}")
    print(f"transistor_start_ps = {locked['start'] * 1e12:.2f}")
    print(f"transistor_end_ps = {locked['end'] * 1e12:.2f}")
    print(f"transistor_vctrl_release_v = {locked['vctrl_release']:.4f}")
    print(f"transistor_vctrl_change_mv = {locked['vctrl_change'] * 1e3:.3f}")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"fitting_cpu_s = {fitting_cpu:.0f}")
    print(f"settling_cpu_s = {settling_cpu:.0f}")
    print(f"transistor_cpu_s = {transistor_cpu:.0f}")
    np.savetxt(folder / "phase_error.csv", settling["trajectory"], delimiter=",",
               header="time_s,error_s", comments="")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NotLocked, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
