"""Measurements of a lost reference: the reference monitor's trip edge, holdover drift and the
relock when the reference returns."""

import re
from pathlib import Path

import numpy as np

from . import measure, rtl
from .relock import cycles_to_lock, edge_index

_TRIP = re.compile(r"^lost_at_ps = ([-+0-9.eE]+)\s*$", re.MULTILINE)


# edges around the stop

def last_reference(ref_rises, fb_rises, period):
    """Time of the last rising reference edge and the index of its fb_clk edge, the one
    nearest it within half a period."""
    ref_rises = measure._vector("ref_rises", ref_rises, minimum=1)
    fb_rises = measure._vector("fb_rises", fb_rises, minimum=1)
    measure._increasing("ref_rises", ref_rises)
    measure._increasing("fb_rises", fb_rises)
    period = measure._scalar("period", period, positive=True)
    last = float(ref_rises[-1])
    distance = np.abs(fb_rises - last)
    paired = int(np.argmin(distance))
    if distance[paired] > period / 2:
        raise ValueError(f"no fb_clk edge within half a period of the last reference edge at {last:.6g} s")
    return last, paired


def trip_edge(ref_rises, fb_rises, trip, period, tolerance=1e-12):
    """fb_clk edges from the one paired with the last reference edge to the one at `trip`,
    both counted."""
    last, paired = last_reference(ref_rises, fb_rises, period)
    fb_rises = np.asarray(fb_rises, dtype=float)
    trip = measure._scalar("trip", trip)
    if trip < last:
        raise ValueError(f"the trip at {trip:.6g} s comes before the last reference edge at {last:.6g} s")
    at = np.flatnonzero(np.abs(fb_rises - trip) <= tolerance)
    if at.size != 1:
        raise ValueError(f"{at.size} fb_clk edges within {tolerance:.1g} s of the trip at {trip:.6g} s")
    return int(at[0]) - paired + 1


# reference monitor in Icarus

def replay_testbench(ref_rises, ref_falls, fb_rises, arm, fb_high=200e-12):
    """SystemVerilog that drives bunsync_refmon with the given edges (seconds) and prints the
    time at which lost rises. armed rises at `arm`, and the reset is released 1 ns earlier."""
    events = []
    for name, times, value in (("ref_clk", ref_rises, 1), ("ref_clk", ref_falls, 0), ("fb_clk", fb_rises, 1),
                               ("fb_clk", np.asarray(fb_rises, dtype=float) + fb_high, 0)):
        times = measure._vector(name, times, minimum=1)
        measure._increasing(name, times)
        events += [(float(time), 1, name, value) for time in times]
    arm = measure._scalar("arm", arm)
    if arm - 1e-9 <= 0:
        raise ValueError("armed must rise after the first nanosecond")
    events += [(arm - 1e-9, 0, "rst_n", 1), (arm, 0, "armed", 1)]
    events.sort()

    lines, now = [], 0.0
    for time, _, name, value in events:
        if time < 0:
            raise ValueError(f"{name} edge at negative time {time:.6g} s")
        delay = (time - now) * 1e12
        now = time
        lines.append(f"    #({delay:.4f}) {name} = 1'b{value};")
    body = "\n".join(lines)
    return f"""`timescale 1ps/1fs
module lostref_tb;
  logic ref_clk = 1'b0;
  logic fb_clk  = 1'b0;
  logic rst_n   = 1'b0;
  logic armed   = 1'b0;
  logic lost;

  bunsync_refmon dut (
    .ref_clk, .ref_rst_n(rst_n), .armed, .fb_clk, .fb_rst_n(rst_n), .lost
  );

  always @(posedge lost)
    $display("lost_at_ps = %0.4f", $realtime);

  initial begin
{body}
    #1000 $finish;
  end
endmodule
"""


def trip_time(text):
    """The one time that the replay testbench printed for lost, in seconds."""
    found = _TRIP.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one lost_at_ps line, found {len(found)}")
    return float(found[0]) * 1e-12


def refmon_trip(ref_rises, ref_falls, fb_rises, arm, folder, sources=None):
    """Time at which bunsync_refmon trips on the given edges, from an Icarus run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "lostref_tb.sv"
    bench.write_text(replay_testbench(ref_rises, ref_falls, fb_rises, arm))
    sources = rtl.rtl_sources() if sources is None else sources
    return trip_time(rtl.run_testbench(bench, sources, folder))


def locked_edges(cycles, period, offset, start):
    """Reference rises and falls and fb_clk rises of a loop in lock, `cycles` reference edges
    from `start`, with fb_clk `offset` behind."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    period = measure._scalar("period", period, positive=True)
    times = start + period * np.arange(int(cycles))
    return times, times + period / 2, times + measure._scalar("offset", offset)


# holdover

def value_at(time, value, moment):
    time, value = measure._trace(time, value, "value")
    moment = measure._scalar("moment", moment)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.6g} s lies outside the record [{time[0]:.6g}, {time[-1]:.6g}]")
    return float(np.interp(moment, time, value))


def drift(time, value, start, stop, points=1001):
    """Slope of a straight line fitted to `value` from `start` to `stop`, resampled on an even
    grid so that the simulator's dense steps at clock edges carry no extra weight, and the
    rms of the residual."""
    time, value = measure._trace(time, value, "value")
    start, stop = measure._scalar("start", start), measure._scalar("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] lies outside the record [{time[0]:.6g}, {time[-1]:.6g}]")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 20:
        raise ValueError(f"{inside} samples in the window, at least 20 needed")
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, value)
    slope, intercept = np.polyfit(grid - start, sampled, 1)
    residual = sampled - (intercept + slope * (grid - start))
    return float(slope), float(np.sqrt(np.mean(residual ** 2)))


def frequency_change(dv, kvco, frequency):
    """Relative change of the output frequency for a change dv of vctrl."""
    frequency = measure._scalar("frequency", frequency, positive=True)
    return measure._scalar("kvco", kvco) * measure._scalar("dv", dv) / frequency


# relock when the reference returns

def return_relock(ref_times, errors, frequencies, n, returned, flag, period):
    """Reference cycles from the first reference edge at or after `returned` to the first of the
    Locked cycles that hold to the end of the record, and the lock flag's latency after that
    cycle (None without a flag)."""
    times = measure._vector("ref_times", ref_times, minimum=2)
    measure._increasing("ref_times", times)
    returned = measure._scalar("returned", returned)
    later = np.flatnonzero(times >= returned - 1e-15)
    if later.size == 0:
        raise ValueError(f"no reference edge at or after {returned:.6g} s")
    start = int(later[0])
    if start == 0:
        raise ValueError("the reference returns at the first edge of the record, so it never stopped")
    cycles = cycles_to_lock(errors, frequencies, n, start, period)
    if flag is None:
        return cycles, None
    flagged = edge_index(times, flag)
    if flagged < start:
        raise ValueError(f"the lock flag at {flag:.6g} s rose before the reference returned")
    return cycles, flagged - start - cycles


def zero_charge_offset(offsets, charges):
    """The fb_clk offset at which the net charge into C1 per cycle is zero, on the straight
    line through two comparisons, one behind and one ahead."""
    offsets = measure._vector("offsets", offsets)
    charges = measure._vector("charges", charges)
    measure._same_length(offsets=offsets, charges=charges)
    if offsets.size != 2 or not offsets[0] > 0 > offsets[1]:
        raise ValueError(f"one offset behind and one ahead are needed, in that order, got {offsets}")
    slope = (charges[0] - charges[1]) / (offsets[0] - offsets[1])
    if not slope < 0:
        raise ValueError(f"the charge into C1 does not fall as fb_clk moves later ({charges[0]:.3e} C behind, "
                         f"{charges[1]:.3e} C ahead)")
    return float(offsets[0] - charges[0] / slope)
