#!/usr/bin/env python3
"""The ring's reach in band 7, and how far above it the chain to fb_clk still counts."""

import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bunsync import chain, measure, ngspice
from bunsync.blocks import BENCH_DRIVER, bench_module, preset_level
from bunsync.waveform import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

VCTRL_FLOOR = 0.05
N_DIV = 10
REF_PERIOD = 4e-9

REACH_POINTS = 3

# ring runs start from rest with the bias outputs at their dc levels; the 2 ps bound is the vco
# bench's, and a 1 ps bound read the ring 0.13 % (tt) to 0.31 % (ff) faster
RING_SETTLE = 0.8e-9
RING_STOP = 1.8e-9
RING_STEP = 2e-12

# fb_clk periods on the real ring: one skipped while the dividers start, then counted
SKIP_PERIODS = 1
COUNT_PERIODS = 4

# bench source: input cycles at the reach, then a linear chirp to twice the reach, then the top
LEAD_CYCLES = 15
CHIRP_TOP = 2.0
CHIRP_CYCLES = 130
EDGE_SLACK = 1e-12
TOP_CYCLES = 25
POINTS_PER_CYCLE = 32
SOURCE_RESISTANCE = "1k"


@dataclass
class Chirp:
    f0: float
    t0: float
    t1: float
    rate: float
    stop: float


def reference_window(reach, stop):
    """The first and last times at which a reference edge may fall on a chirp from the reach that ends at stop."""
    return (SKIP_PERIODS + 2) * N_DIV / reach, stop - 2.2 * N_DIV / (CHIRP_TOP * reach)


def reference_edges(reach, stop):
    """Reference edges on the chirp, every reference period back from the last time, once the dividers run."""
    first, last = reference_window(reach, stop)
    return int(np.floor((last - first) / REF_PERIOD)) + 1 if last >= first else 0


def chirp_from(reach):
    """The chirp, cut to the shortest one that still holds as many reference edges as CHIRP_CYCLES gives.

    The edges are what the detector is judged at, and they fall a reference period apart, so cycles
    beyond the last whole reference period add no check.
    """
    top = CHIRP_TOP * reach
    t0 = LEAD_CYCLES / reach
    mean = (reach + top) / 2
    edges = reference_edges(reach, t0 + CHIRP_CYCLES / mean + TOP_CYCLES / top)
    first, _ = reference_window(reach, 0.0)
    needed = first + (edges - 1) * REF_PERIOD + 2.2 * N_DIV / top + EDGE_SLACK
    cycles = min(CHIRP_CYCLES, int(np.ceil((needed - t0 - TOP_CYCLES / top) * mean)))
    t1 = t0 + cycles / mean
    return Chirp(reach, t0, t1, (top - reach) / (t1 - t0), t1 + TOP_CYCLES / top)




def deck(inputs, title, body, tran, saves, data):
    return f"""{title}
.include {inputs['header']}
.include {inputs['netlist']}
.include {ROOT / 'spice' / 'vco.sp'}
{BENCH_DRIVER}
{body}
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


def usable_low(inputs, vco, preset):
    folder = inputs["folder"]
    ngspice.run(vco.dc_deck(inputs, False), "dc_bias", folder)
    dc = vco.read_dc(folder / "dc_bias.txt")
    low, _, _ = vco.usable_span(dc, preset)
    return low


def bias_levels(inputs):
    """vbp and vbn against vctrl down to the floor, with one stage as load."""
    body = """
vsupply vdd 0 {vdd}
vctl vctrl 0 0.3
vpd pd 0 0
xbias vctrl vbp vbn pd vdd 0 bias
xstage vdd 0 loadp loadn vbp vbn vdd 0 delay_cell
"""
    sweep = f"dc vctl {VCTRL_FLOOR - 0.01:.3f} 0.55 0.005"
    ngspice.run(deck(inputs, "chain bench, bias levels", body, sweep, ["v(vbp)", "v(vbn)"], "levels.dat"),
                "levels", inputs["folder"])
    data = read_wrdata(inputs["folder"] / "levels.dat")
    return {"vctrl": data["v-sweep"], "vbp": data["v(vbp)"], "vbn": data["v(vbn)"]}


def ring(levels, vctrl):
    """Bias generator and ring in band 7 at a held vctrl, driving ringp and ringn."""
    vbp = np.interp(vctrl, levels["vctrl"], levels["vbp"])
    vbn = np.interp(vctrl, levels["vctrl"], levels["vbn"])
    return f"""
vctl vctrl 0 {vctrl:.5f}
vpd pd 0 0
vband band 0 {{vdd}}
xbias vctrl vbp vbn pd vdd 0 bias
xvco band band band vctrl vbp vbn ringp ringn vdd 0 vco
.ic v(vbp)={vbp:.5f} v(vbn)={vbn:.5f} v(ringp)={{vdd}} v(ringn)={vctrl:.5f}
"""


def source(chirp, common, amplitude):
    """Bench stand-in for the ring: a differential chirped sine through a real source impedance."""
    phase = f"2*pi*({chirp.f0:.6e}*time+{chirp.rate / 2:.6e}*(min(max(time-{chirp.t0:.6e},0),{chirp.t1 - chirp.t0:.6e})^2" \
            f"+2*{chirp.t1 - chirp.t0:.6e}*max(time-{chirp.t1:.6e},0)))"
    return f"""
bsrcp srcp 0 v={common:.5f}+{amplitude:.5f}*sin({phase})
bsrcn srcn 0 v={common:.5f}-{amplitude:.5f}*sin({phase})
rsrcp srcp ringp {{{SOURCE_RESISTANCE}*res_scale}}
rsrcn srcn ringn {{{SOURCE_RESISTANCE}*res_scale}}
"""


def loads():
    """Both d2s on the ring nodes, the divider path's trimmed to mid supply as in the top level."""
    return """
vtrim trim 0 {vdd/2}
xd2s_out ringp ringn trim clk_d2s vdd 0 d2s
xd2s_div ringp ringn trim_mid clk_div vdd 0 d2s
rmid_top vdd trim_mid {200k*res_scale}
rmid_bot trim_mid 0 {200k*res_scale}
cw_ringp ringp 0 {1.0f*cap_scale}
cw_ringn ringn 0 {1.0f*cap_scale}
cw_clk_d2s clk_d2s 0 {0.5f*cap_scale}
cw_trim_mid trim_mid 0 {0.5f*cap_scale}
cw_clk_div clk_div 0 {0.5f*cap_scale}

* the converters' trim references settle over nanoseconds from zero, so they start at mid supply
.ic v(xd2s_out.ref)={vdd/2} v(xd2s_div.ref)={vdd/2} v(trim_mid)={vdd/2}
"""


def divider_path(levels, preset, ref_start):
    """div2 and divn at N = 10 on the divider-path d2s, and the detector with both pumps as its load."""
    vbp = np.interp(preset, levels["vctrl"], levels["vbp"])
    vbn = np.interp(preset, levels["vctrl"], levels["vbn"])
    return f"""
xdiv2 clk_div div_half div_halfb vdd 0 div2
rsel sel 0 1k
xdivn div_half sel sel fb_clk vdd 0 divn

vbench vbench 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6e} 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD:.6e})
xref_drv ref_src ref_clk vbench 0 bench_driver
ren en vbench 1k
xpfd ref_clk fb_clk en up upb dn dnb vdd 0 pfd

* pumps biased at the preset point; their outputs are held
vpump_ctl pump_ctl 0 {preset:.5f}
vpump_vbp pump_vbp 0 {vbp:.5f}
vpump_vbn pump_vbn 0 {vbn:.5f}
xcp1 dn dnb up upb pump_ctl pump_vbn pump_vbp vdd 0 cp
xcp2 dn dnb up upb pump_vbp pump_vbn pump_vbp vdd 0 cp

cw_div_half div_half 0 {{0.5f*cap_scale}}
cw_div_halfb div_halfb 0 {{0.5f*cap_scale}}
cw_sel sel 0 {{0.5f*cap_scale}}
cw_fb_clk fb_clk 0 {{0.5f*cap_scale}}
cw_ref_clk ref_clk 0 {{0.5f*cap_scale}}
cw_en en 0 {{0.5f*cap_scale}}
cw_up up 0 {{0.5f*cap_scale}}
cw_upb upb 0 {{0.5f*cap_scale}}
cw_dn dn 0 {{0.5f*cap_scale}}
cw_dnb dnb 0 {{0.5f*cap_scale}}
"""


def ring_job(inputs, levels, vctrl, name):
    body = "vsupply vdd 0 {vdd}\n" + ring(levels, vctrl) + loads()
    tran = f"tran {RING_STEP:.3e} {RING_STOP:.3e} 0 {RING_STEP:.3e} uic"
    saves = ["v(ringp)", "v(ringn)"]
    return name, deck(inputs, f"chain bench, ring at {vctrl:.3f} V", body, tran, saves, f"{name}.dat")


def ring_frequency(folder, name):
    data = read_wrdata(folder / f"{name}.dat", stop=RING_STOP)
    return measure.mean_frequency(data["time"], data["v(ringp)"] - data["v(ringn)"], 0.0, start=RING_SETTLE)


def chain_run(inputs, levels, preset, drive, ref_start, step, stop, name, title):
    body = "vsupply vdd 0 {vdd}\n" + drive + loads() + divider_path(levels, preset, ref_start)
    tran = f"tran {step:.3e} {stop:.6e} 0 {step:.3e} uic"
    saves = ["v(ringp)", "v(ringn)", "v(fb_clk)", "v(ref_clk)", "v(up)", "v(dn)"]
    ngspice.run(deck(inputs, title, body, tran, saves, f"{name}.dat"), name, inputs["folder"])
    data = read_wrdata(inputs["folder"] / f"{name}.dat", stop=stop)
    vdd = inputs["vdd"]
    t = data["time"]
    return {
        "data": data,
        "input": measure.crossings(t, data["v(ringp)"] - data["v(ringn)"], 0.0, "rise"),
        "fb": measure.crossings(t, data["v(fb_clk)"], vdd / 2, "rise"),
        "ref": measure.crossings(t, data["v(ref_clk)"], vdd / 2, "rise"),
    }


def detector(run, edges, vdd):
    """Verdicts and input frequencies at reference edges, each judged over two fb_clk periods."""
    frequency = chain.frequency_at(run["input"], edges)
    spans = 2 * N_DIV / frequency
    data = run["data"]
    verdicts, up, dn = chain.detector_checks(data["time"], data["v(up)"], data["v(dn)"], edges, spans, vdd)
    return frequency, verdicts, up, dn


def ring_check(inputs, levels, preset, vctrl, reach):
    """The real ring at its reach: counted fb_clk periods and one reference edge among them."""
    period = N_DIV / reach
    stop = RING_SETTLE + (SKIP_PERIODS + COUNT_PERIODS + 1.5) * period
    ref_start = RING_SETTLE + (SKIP_PERIODS + 0.4 * COUNT_PERIODS) * period
    step = 1 / (reach * 50)
    run = chain_run(inputs, levels, preset, ring(levels, vctrl), ref_start, step, stop, "count_ring",
                    "chain bench, real ring at its reach")
    data = run["data"]
    nodes = [chain.levels(data["time"], data[node], RING_SETTLE, stop) for node in ("v(ringp)", "v(ringn)")]
    highs, lows = zip(*nodes)
    result = {"counts_ok": False, "counts": [], "sign_ok": False,
              "common": float(np.mean(highs) + np.mean(lows)) / 2,
              "amplitude": float(np.mean(highs) - np.mean(lows)) / 2}

    counted = run["fb"][run["fb"] > RING_SETTLE][SKIP_PERIODS:]
    result["counts_ok"], result["counts"] = chain.counts_exactly(run["input"], counted, N_DIV, COUNT_PERIODS)
    if not result["counts_ok"]:
        return result
    edges = run["ref"][(run["ref"] > counted[0]) & (run["ref"] < stop - 2 * period)]
    if edges.size == 0:
        raise SimulationError("no reference edge inside the counted fb_clk periods on the real ring")
    _, verdicts, _, _ = detector(run, edges, inputs["vdd"])
    result["sign_ok"] = bool(verdicts.all())
    return result


def chirp_check(inputs, levels, preset, reach, common, amplitude):
    """The bench source chirped from the reach to twice it; the highest counted and detected frequencies."""
    sweep = chirp_from(reach)
    top = CHIRP_TOP * reach
    step = 1 / (top * POINTS_PER_CYCLE)

    # reference edges every reference period back from the top, once the dividers run
    first_allowed, last = reference_window(reach, sweep.stop)
    ref_start = last - np.floor((last - first_allowed) / REF_PERIOD) * REF_PERIOD
    run = chain_run(inputs, levels, preset, source(sweep, common, amplitude), ref_start, step, sweep.stop,
                    "count_chirp", "chain bench, chirped source")

    # an fb_clk edge that lands after the run's last input edge has an unfinished count, since the
    # chirp is cut at the reference edges it needs, so it is left out
    fb = run["fb"][SKIP_PERIODS:]
    fb = fb[fb <= run["input"][-1]]
    if fb.size < 2:
        raise SimulationError(f"{run['fb'].size} fb_clk edges from the chirped source")
    failed = chain.first_miscount(run["input"], fb, N_DIV, run["input"][-1])
    if failed is None:
        count_max = float(chain.frequency_at(run["input"], fb[-1])[0])
    else:
        count_max = float(chain.frequency_at(run["input"], fb[failed])[0])

    # past the first miscount fb_clk is no longer a tenth of the input, so the detector is
    # judged only before it
    edges = run["ref"][run["ref"] >= ref_start]
    if failed is not None:
        edges = edges[edges < fb[failed]]
    if edges.size:
        frequency, verdicts, up, dn = detector(run, edges, inputs["vdd"])
    else:
        frequency, verdicts, up, dn = (np.array([]),) * 4
    return {"count_max": count_max, "counted_to_top": failed is None, "edges": frequency,
            "verdicts": verdicts, "up": up, "dn": dn, "top": top}


def main():
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]

    # usable range and bias levels at this corner
    preset = preset_level(inputs)
    low = usable_low(inputs, bench_module("vco"), preset)
    levels = bias_levels(inputs)

    # reach: band 7 from the low end of the usable range down to the floor
    points = np.linspace(low, VCTRL_FLOOR, REACH_POINTS)
    jobs = [ring_job(inputs, levels, vctrl, f"ring_{index}") for index, vctrl in enumerate(points)]
    ngspice.run_all(jobs, folder)
    frequencies = np.array([ring_frequency(folder, name) for name, _ in jobs])
    best = int(np.argmax(frequencies))
    reach, reach_vctrl = float(frequencies[best]), float(points[best])

    # the real ring at its reach, which also gives the swing for the bench source
    real = ring_check(inputs, levels, preset, reach_vctrl, reach)
    counted = chirp_check(inputs, levels, preset, reach, real["common"], real["amplitude"])

    # both limits; the real ring's verdict at the reach comes first
    count_max = max(reach, counted["count_max"])
    detected = np.concatenate(([reach], counted["edges"]))
    verdicts = np.concatenate(([real["sign_ok"]], counted["verdicts"]))
    pfd_max = chain.highest_passing(detected, verdicts)
    failures = []
    if not real["counts_ok"]:
        failures.append(f"the chain miscounts the real ring at its reach (counts {list(real['counts'])})")
    elif pfd_max is None:
        failures.append("the detector gives the wrong sign on the real ring at its reach")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    for vctrl, frequency in zip(points, frequencies):
        print(f"ring_ghz_{vctrl * 1e3:.0f}mv = {frequency / 1e9:.4f}")
    print(f"usable_low_v = {low:.4f}")
    print(f"reach_vctrl_v = {reach_vctrl:.4f}")
    print(f"reach_ghz = {reach / 1e9:.4f}")
    print(f"ring_counts = {int(real['counts_ok'])}")
    print(f"ring_sign = {int(real['sign_ok'])}")
    print(f"ring_common_v = {real['common']:.4f}")
    print(f"ring_amplitude_v = {real['amplitude']:.4f}")
    print(f"chirp_top_ghz = {counted['top'] / 1e9:.4f}")
    print(f"counted_to_top = {int(counted['counted_to_top'])}")
    for frequency, verdict, up, dn in zip(counted["edges"], counted["verdicts"], counted["up"], counted["dn"]):
        print(f"# detector at {frequency / 1e9:.3f} GHz: up {up:.3f}, dn {dn:.3f}, "
              f"{'right sign' if verdict else 'wrong sign'}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if failures:
        raise SimulationError("; ".join(failures))
    print(f"count_max_ghz = {count_max / 1e9:.4f}")
    print(f"pfd_max_ghz = {pfd_max / 1e9:.4f}")
    print(f"runaway_margin = {min(count_max, pfd_max) / reach:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
