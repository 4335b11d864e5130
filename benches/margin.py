#!/usr/bin/env python3
"""Count margin of every N's target against the bands' preset frequencies, over temperature.

The bench sweeps the temperature itself rather than through a row's `at` key: the worst
over the four temperatures is then one figure of one run, and the run prints the whole table.

Inside the preset reach means, at every temperature: band 7's preset frequency at least
f_target*(1 + 2/W) and band 0's at most f_target*(1 - 2/W), and the two bands whose preset
frequencies bracket the target reaching past it by the same margin over the usable control
range (the slower one's frequency at the low end above f_target*(1 + 2/W), the faster one's
at the high end below f_target*(1 - 2/W)). The margin of an N is the smallest of these in
counts of W = 32, and its figure is the worst over temperature. The usable control range is
the pumps' (the vco bench's range before its gain floor).
"""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bunsync import margin, ngspice
from bunsync.blocks import bench_module, top_capacitors
from bunsync.waveform import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

TEMPS = (-40, 25, 70, 125)
BANDS = range(8)

# held rings start from the operating point with one node kicked, with 50 steps a cycle at the
# run's first guess and no more than 4 ps; ngspice can stop on its time step at ff with 4 ps,
# so such a run is repeated with a bound of 2 ps, then 1 ps
STEPS_PER_CYCLE = 50
STEP_MAX = 4e-12
STEPS_REFINED = (2e-12, 1e-12)
SKIP = 2
PERIODS = 3

# the ends of the range are loose by tens of counts, so fewer periods do there
REACH_SKIP = 1
REACH_PERIODS = 2
REACH_SPREAD = 0.02
RETRIES = 2

# first guesses of the run lengths; a run too short for its ring is run again, longer
GUESS_B0 = 2.0e9
GUESS_B7 = 6.0e9
FAST_END = 1.5
SLOW_END = 0.33


def ring_cell():
    return """.subckt margin_ring vctrl b0 b1 b2 outp outn vdd
xbias vctrl vbp vbn 0 vdd 0 bias
xvco b0 b1 b2 vctrl vbp vbn outp outn vdd 0 vco
vtrim trim 0 {vdd/2}
xd2sout outp outn trim clkout vdd 0 d2s
xd2sdiv outp outn trim clkdiv vdd 0 d2s
cw_outp outp 0 {1.0f*cap_scale}
cw_outn outn 0 {1.0f*cap_scale}
.ends margin_ring
"""


def held_deck(inputs, header, title, drive, band, stop, step, data):
    """drive is the vctrl source and its start, and whether the run starts from rest (uic)."""
    drive, from_rest = drive
    vdd = inputs["vdd"]
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))
    return f"""{title}
.include {header}
.include {inputs['netlist']}
.include {ROOT / 'spice' / 'vco.sp'}
{ring_cell()}
vsup vdd 0 {{vdd}}
{drive}
xring vctrl {bits} outp outn vdd margin_ring
.ic v(xring.xvco.n1p)={vdd} v(xring.xvco.n1n)={vdd / 2}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step * 1e12:.1f}p {stop * 1e9:.3f}n 0 {step * 1e12:.1f}p{" uic" if from_rest else ""}
wrdata {data} v(vctrl) v(outp,outn)
{ngspice.DONE}
.endc
.end
"""


def preset_drive():
    c1 = top_capacitors()[0]
    return f"""vpreset preset 0 {{vdd}}
xpreset vctrl preset vdd 0 preset
c1 vctrl 0 {{{c1:.6e}*cap_scale}}"""


def op_deck(inputs, header, title, body):
    return f"""{title}
.include {header}
.include {inputs['netlist']}
vsup vdd 0 {{vdd}}
{body}
.control
set num_threads=1
op
print all
{ngspice.DONE}
.endc
.end
"""


def preset_op_deck(inputs, header, temp):
    """The preset alone on C1, whose level then holds the rings at this temperature.

    The rings are held by a source at that level rather than by the preset itself, since with the
    ring's many nodes around it ngspice finds no operating point for the preset at slow and cold.
    The preset holds C1 through some 20 ohm, and the ring's only load on vctrl is the bias
    generator's input, so the source changes nothing that the bench reads.
    """
    return op_deck(inputs, header, f"margin bench, preset operating point at {temp} C", preset_drive())


def bias_op_deck(inputs, header, level):
    return op_deck(inputs, header, f"margin bench, bias generator at {level:.4f} V",
                   f"vctrl vctrl 0 {level:.5f}\nxbias vctrl vbp vbn 0 vdd 0 bias")


def held(inputs, header, name, title, drives, band, guess, skip, periods, spread=0.01):
    """Frequency of one band held by the first of drives whose operating point ngspice finds.

    A run too short for its ring is run again, longer. A run with no edges at all first tries the
    next start at the same length, since at ff and 70 C one start left a ring node stuck at 50 mV
    from its first picoseconds to the end of a 29 ns run, while the ring ran from rest.
    """
    folder = inputs["folder"]
    drives = list(drives)
    attempt = 0
    while True:
        # whole picoseconds, so that the deck and the reader agree on the end of the run
        stop = round((skip + periods + 1.5) / guess * 1e12) * 1e-12
        data_path = folder / f"{name}.txt"
        first = round(min(STEP_MAX, 1 / (STEPS_PER_CYCLE * guess)) * 1e13) * 1e-13
        steps = [first] + [step for step in STEPS_REFINED if step < first]
        while True:
            try:
                ngspice.run_refined(lambda step: held_deck(inputs, header, title, drives[0], band, stop, step,
                                                           data_path), name, folder, steps)
                break
            except SimulationError:
                if len(drives) == 1 or not ngspice.operating_point_failed(
                        (folder / f"{name}.log").read_text(errors="replace")):
                    raise
                print(f"{name}: no operating point, run again with the next start")
                drives.pop(0)
        data = read_wrdata(data_path, stop=stop)
        try:
            return margin.held_frequency(data["time"], data["v(outp,outn)"], skip, periods, spread)
        except margin.TooFewEdges as error:
            if error.estimate is None and len(drives) > 1:
                print(f"{name}: {error}, run again with the next start")
                drives.pop(0)
                continue
            if attempt == RETRIES:
                raise SimulationError(f"{name}: {error} after {RETRIES} longer runs") from None
            attempt += 1
            guess = 0.8 * error.estimate if error.estimate else guess / 3
        except SimulationError as error:
            raise SimulationError(f"{name}: {error}") from None


def guess(band):
    return GUESS_B0 * (GUESS_B7 / GUESS_B0) ** (band / 7)


def main():
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]
    vco = bench_module("vco")
    header_text = inputs["header"].read_text()
    pool = ThreadPoolExecutor(max_workers=2)

    # per temperature: the header, the preset's operating point and the pumps' dc sweep
    headers, levels, dc_jobs, dcs, bias_ops = {}, {}, {}, {}, {}
    for temp in TEMPS:
        headers[temp] = folder / f"header_t{temp}.sp"
        headers[temp].write_text(margin.header_at(header_text, temp))
        log = ngspice.run(preset_op_deck(inputs, headers[temp], temp), f"preset_op_t{temp}", folder)
        levels[temp] = margin.op_voltages(log.read_text(errors="replace"), "xpreset.", ("vctrl",))["vctrl"]
        name = f"dc_t{temp}"
        dc_jobs[temp] = pool.submit(ngspice.run, vco.dc_deck(dict(inputs, header=headers[temp]), False, name),
                                    name, folder)
    for temp in TEMPS:
        dc_jobs[temp].result()
        dcs[temp] = vco.read_dc(folder / f"dc_t{temp}.txt")

    def hold(temp, level):
        # ngspice's operating point at -40 C is fickle with the ring around the bias generator, so
        # each run tries in turn: every bias node started at its level from a run of the bias
        # generator alone, vbp and vbn alone started from the dc sweep, no start, and last the ring
        # from rest with every bias node at that level, since the transient's first point can fail
        # on the bias generator's pdb however the operating point was found
        name = f"bias_op_t{temp}_v{level * 1e3:.1f}"
        if name not in bias_ops:
            log = ngspice.run(bias_op_deck(inputs, headers[temp], level), name, folder)
            bias_ops[name] = margin.op_voltages(log.read_text(errors="replace"), "xbias.", ("vbp", "vbn"))
        source = f"vctrl vctrl 0 {level:.5f}"
        every = " ".join(f"v(xring.{node})={value:.5f}" for node, value in sorted(bias_ops[name].items()))
        vbp, vbn = (np.interp(level, dcs[temp]["vctrl"], dcs[temp][node]) for node in ("vbp", "vbn"))
        return [(f"{source}\n.nodeset {every}", False),
                (f"{source}\n.nodeset v(xring.vbp)={vbp:.5f} v(xring.vbn)={vbn:.5f}", False),
                (source, False), (f"{source}\n.ic {every}", True)]

    # every band at the preset level
    preset_jobs = {}
    for temp in TEMPS:
        for band in BANDS:
            preset_jobs[temp, band] = pool.submit(
                held, inputs, headers[temp], f"preset_b{band}_t{temp}", f"margin bench, band {band} preset at {temp} C",
                hold(temp, levels[temp]), band, guess(band), SKIP, PERIODS)

    fpre, ranges, outside = {}, {}, []
    for temp in TEMPS:
        fpre[temp] = np.array([preset_jobs[temp, band].result() for band in BANDS])
        try:
            ranges[temp] = vco.usable_span(dcs[temp], levels[temp])[:2]
        except SimulationError as error:
            # the table is still printed, and the bench fails at its end
            outside.append(f"{temp} C: {error}")
            ranges[temp] = None

    # each bracketing pair's reach at the ends of the range
    reach_jobs = {}
    for temp in TEMPS:
        if ranges[temp] is None:
            continue
        fast, slow = margin.needed_bands(fpre[temp], [n * margin.REFERENCE for n in margin.MODES])
        for end, level, bands, ratio in (("lo", ranges[temp][0], fast, FAST_END), ("hi", ranges[temp][1], slow, SLOW_END)):
            for band in bands:
                reach_jobs[temp, end, band] = pool.submit(
                    held, inputs, headers[temp], f"reach_{end}_b{band}_t{temp}",
                    f"margin bench, band {band} at the {end} end at {temp} C", hold(temp, level),
                    band, ratio * fpre[temp][band], REACH_SKIP, REACH_PERIODS, REACH_SPREAD)
    reach = {temp: {"lo": {}, "hi": {}} for temp in TEMPS}
    for (temp, end, band), job in reach_jobs.items():
        reach[temp][end][band] = job.result()
    pool.shutdown()

    # margins
    print(f"window_counts = {margin.WINDOW}")
    worst_all = None
    for n in margin.MODES:
        target = n * margin.REFERENCE
        per_temp = {}
        for temp in TEMPS:
            per_temp[temp], parts = margin.count_margin(fpre[temp], target, reach[temp]["lo"], reach[temp]["hi"])
            for part, value in parts.items():
                print(f"margin_n{n}_t{temp}_{part}_counts = {value:.3f}")
        value, temp = margin.worst(per_temp)
        print(f"margin_n{n}_counts = {value:.3f}")
        print(f"margin_n{n}_pct = {100 * value / margin.WINDOW:.2f}")
        print(f"margin_n{n}_worst_temp_c = {temp}")
        worst_all = value if worst_all is None else min(worst_all, value)
    print(f"margin_counts = {worst_all:.3f}")

    # information
    for temp in TEMPS:
        print(f"preset_t{temp}_v = {levels[temp]:.4f}")
        if ranges[temp] is not None:
            print(f"vctrl_lo_t{temp}_v = {ranges[temp][0]:.4f}")
            print(f"vctrl_hi_t{temp}_v = {ranges[temp][1]:.4f}")
        for band in BANDS:
            print(f"f_preset_b{band}_t{temp}_ghz = {fpre[temp][band] / 1e9:.4f}")
        for end, name in (("lo", "f_max"), ("hi", "f_min")):
            for band, value in sorted(reach[temp][end].items()):
                print(f"{name}_b{band}_t{temp}_ghz = {value / 1e9:.4f}")
    every = np.array([fpre[temp] for temp in TEMPS])
    print(f"preset_ratio_b7_b0 = {(every[:, 7] / every[:, 0]).min():.4f}")
    print(f"preset_spread_b7 = {every[:, 7].max() / every[:, 7].min():.4f}")
    print(f"preset_spread_b0 = {every[:, 0].max() / every[:, 0].min():.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if outside:
        raise SimulationError("the preset lies outside the usable range at " + "; ".join(outside))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"margin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
