"""Edges, pulses and period counts of fb_clk around a change of the divide ratio."""

from dataclasses import dataclass, field

import numpy as np

from .chain import input_cycles
from .measure import _increasing, _scalar, _trace, _vector

# a period whose input cycles lie further than this from a whole number is no count at all
COUNT_TOLERANCE = 0.25

# thresholds of the edge detector, as fractions of vdd
LOW = 0.3
HIGH = 0.7


@dataclass
class Edges:
    rise: np.ndarray
    fall: np.ndarray
    partial: np.ndarray


@dataclass
class Verdict:
    old: int
    new: int
    change: float
    counts: list
    transition: int
    late: bool
    shortest: float
    errors: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.errors


def edges(t, v, vdd):
    """Rising and falling edges at vdd/2, and excursions that leave a rail and come back.

    A level is taken only once the trace passes the upper or lower threshold, so a glitch that
    leaves a rail without reaching the other one is listed in partial (at its deepest point)
    and is not an edge.
    """
    t, v = _trace(t, v)
    vdd = _scalar("vdd", vdd, positive=True)
    low, high, middle = LOW * vdd, HIGH * vdd, vdd / 2
    if v.max() < high or v.min() > low:
        raise ValueError("the trace never reaches both thresholds")

    rise, fall, partial = [], [], []
    state = None
    left = None
    for index in range(v.size):
        level = v[index]
        if level >= high:
            if state == "high" and left is not None:
                partial.append(t[left + int(np.argmin(v[left:index + 1]))])
            elif state == "low":
                rise.append(_crossing(t, v, middle, left, index))
            state, left = "high", None
        elif level <= low:
            if state == "low" and left is not None:
                partial.append(t[left + int(np.argmax(v[left:index + 1]))])
            elif state == "high":
                fall.append(_crossing(t, v, middle, left, index))
            state, left = "low", None
        elif left is None and state is not None:
            left = index - 1
    return Edges(np.array(rise), np.array(fall), np.array(partial))


def _crossing(t, v, level, start, stop):
    """Last crossing of level between samples start and stop."""
    segment = v[start:stop + 1]
    above = segment >= level
    change = np.flatnonzero(above[:-1] != above[1:])
    if not change.size:
        raise ValueError("no crossing of the middle level inside an edge")
    index = start + int(change[-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pulses(found, start, stop):
    """High and low pulses that lie wholly inside [start, stop], as (begin, width, level)."""
    marks = sorted([(time, 1) for time in found.rise] + [(time, 0) for time in found.fall])
    result = []
    for (begin, level), (end, next_level) in zip(marks, marks[1:]):
        if level == next_level:
            raise ValueError(f"two {'rising' if level else 'falling'} edges in a row at {begin:.6g} s")
        if begin >= start and end <= stop:
            result.append((begin, end - begin, level))
    return result


def counts(in_edges, rise):
    """Input cycles in each period between successive rising edges, unrounded."""
    rise = _vector("rise", rise)
    _increasing("rise", rise)
    return np.diff(input_cycles(in_edges, rise))


def steady_pulse(found, periods, ratio, in_edges):
    """Shortest high or low pulse over the given periods, each of which must count `ratio`."""
    shortest = np.inf
    for begin, end in periods:
        cycles = float(np.diff(input_cycles(in_edges, [begin, end]))[0])
        if abs(cycles - ratio) > COUNT_TOLERANCE:
            raise ValueError(f"a steady period at N = {ratio} counts {cycles:.2f}")
        widths = [width for _, width, _ in pulses(found, begin, end)]
        if not widths:
            raise ValueError(f"no pulse inside the steady period at {begin:.6g} s")
        shortest = min(shortest, min(widths))
    if not np.isfinite(shortest):
        raise ValueError(f"no steady period at N = {ratio}")
    return shortest


def judge(found, in_edges, change, old, new, minimum, start, stop, settled=2, pulse_stop=None):
    """Verdict on one change of the ratio from `old` to `new` that lands at `change`.

    Over [start, stop] every period must be a whole number of input cycles, and every pulse
    that ends by pulse_stop (stop if not given) at least `minimum` long, with no partial
    excursion. Periods before the one holding the change count `old`. The change takes effect
    at a count's end: the period holding it, and the next one if the change came too late in
    it to be taken, count `old`, or at most once a count between the two ratios; then at
    least `settled` periods count exactly `new`.
    """
    for name, value in (("old", old), ("new", new)):
        if int(value) != value or value < 2:
            raise ValueError(f"{name} must be a whole ratio above 1, got {value!r}")
    if old == new:
        raise ValueError("old and new ratios are the same")
    minimum = _scalar("minimum", minimum, positive=True)
    change = _scalar("change", change)
    if not start < change < stop:
        raise ValueError("the change lies outside the judged span")
    pulse_stop = stop if pulse_stop is None else _scalar("pulse_stop", pulse_stop)

    errors = []
    rise = found.rise[(found.rise >= start) & (found.rise <= stop)]
    if rise.size < 3:
        raise ValueError(f"{rise.size} rising edges of fb_clk in the judged span")
    before = int(np.searchsorted(rise, change))
    if before == 0:
        raise ValueError("no rising edge of fb_clk before the change")

    raw = counts(in_edges, rise)
    whole = np.rint(raw).astype(int)
    off = np.abs(raw - whole) > COUNT_TOLERANCE
    for index in np.flatnonzero(off):
        errors.append(f"period at {rise[index] * 1e9:.3f} ns counts {raw[index]:.2f} input cycles")

    # periods: index before - 1 holds the change
    landing = before - 1
    low, high = min(old, new), max(old, new)
    for index in range(landing):
        if whole[index] != old:
            errors.append(f"period before the change counts {whole[index]}, not {old}")

    after = list(whole[landing:])
    transition = after[0] if after else 0
    late = False
    if len(after) >= 2 and after[0] == old and after[1] != new:
        late = True
        after = after[1:]
        transition = after[0]
    if not after:
        errors.append("no period after the change")
    else:
        if not low <= after[0] <= high:
            errors.append(f"the period holding the change counts {after[0]}, outside {low} to {high}")
        rest = after[1:1 + settled]
        if len(rest) < settled:
            errors.append(f"{len(rest)} periods after the transition, {settled} needed")
        wrong = [count for count in rest if count != new]
        if wrong:
            errors.append(f"periods after the transition count {wrong}, not {new}")

    # pulses and excursions
    widths = pulses(found, start, pulse_stop)
    shortest = min(width for _, width, _ in widths) if widths else 0.0
    for begin, width, level in widths:
        if width < minimum:
            errors.append(f"{'high' if level else 'low'} pulse of {width * 1e12:.1f} ps at {begin * 1e9:.3f} ns")
    inside = found.partial[(found.partial >= start) & (found.partial <= pulse_stop)]
    for time in inside:
        errors.append(f"partial excursion at {time * 1e9:.3f} ns")

    return Verdict(old, new, change, [int(count) for count in whole], int(transition), late,
                   float(shortest), errors)


def landing_state(in_edges, rise, change, lead=0.0):
    """Input cycle of the count in which the change lands, and its time after fb_clk's edge.

    lead is the divider's delay from its input to fb_clk in input cycles, so that cycle 0 starts
    at the input edge that made the last rising edge of fb_clk.
    """
    rise = _vector("rise", rise, minimum=1)
    lead = _scalar("lead", lead)
    before = rise[rise < change]
    if not before.size:
        raise ValueError("no rising edge of fb_clk before the change")
    cycles = np.diff(input_cycles(in_edges, [before[-1], change]))[0] + lead
    return int(np.floor(cycles)), float(change - before[-1])


# planning of the select changes

RATIOS = (10, 12, 16, 20)

# a change in the last three divn clocks of a count misses the first select rank
LATE_CYCLES = 6


@dataclass
class Case:
    old: int
    new: int
    cycle: int = None
    time: float = 0.0

    @property
    def lock(self):
        return self.cycle is None

    @property
    def late(self):
        return not self.lock and self.cycle >= self.old - LATE_CYCLES


def classes(ratio):
    """Input cycles of a count, after its fb_clk edge, that stand for every distinct state of
    the select ranks at a change, the lock instant in cycle 0 aside.

    divn clocks every second input cycle, so an even cycle lands early in a divn clock and an
    odd one shortly before the next divn edge. The ranks' enables move only at the edges into
    the count's last three divn clocks: the first rank closes, the second opens for one clock,
    and the first opens again. The classes are a middle cycle, where no enable moves (at 12,
    16 and 20 the counter is at 100 with only the toggle stage high keeping the window shut),
    the cycle just before the first rank closes, and one cycle in each of the last three divn
    clocks: just after the first rank closed, inside the window, and just before the count's end.
    """
    if ratio not in RATIOS:
        raise ValueError(f"no divide ratio {ratio!r}, only {RATIOS}")
    middle = 2 if ratio == 10 else ratio // 2 - 4
    return (middle, ratio - 7, ratio - 6, ratio - 4, ratio - 1)


def plan(ratios=RATIOS):
    """Every ordered pair at the lock instant, and each ratio's classes shared out among the
    other ratios in turn, the k-th ratio after it taking every third class from the k-th, so
    that every ratio is reached as often as it is left."""
    cases = [Case(old, new) for old in ratios for new in ratios if new != old]
    for turn, old in enumerate(ratios):
        others = [ratios[(turn + step) % len(ratios)] for step in range(1, len(ratios))]
        for index, cycle in enumerate(classes(old)):
            cases.append(Case(old, others[index % len(others)], cycle))
    return cases


def chain(cases, start):
    """The cases in one run from `start`, each starting at the ratio that the one before left.

    Every ratio must be left as often as it is reached, so that the run is one closed trail.
    """
    leaving, reaching = {}, {}
    for case in cases:
        if case.old == case.new:
            raise ValueError(f"a case from {case.old} to itself")
        leaving.setdefault(case.old, []).append(case)
        reaching[case.new] = reaching.get(case.new, 0) + 1
    for ratio in set(leaving) | set(reaching):
        if len(leaving.get(ratio, [])) != reaching.get(ratio, 0):
            raise ValueError(f"N = {ratio} is left {len(leaving.get(ratio, []))} times and reached "
                             f"{reaching.get(ratio, 0)} times")
    if start not in leaving:
        raise ValueError(f"no case leaves N = {start}")

    # Hierholzer, taking each ratio's cases in the given order
    pending = {ratio: list(reversed(found)) for ratio, found in leaving.items()}
    stack, trail = [(start, None)], []
    while stack:
        ratio, case = stack[-1]
        if pending[ratio]:
            taken = pending[ratio].pop()
            stack.append((taken.new, taken))
        else:
            stack.pop()
            if case is not None:
                trail.append(case)
    trail.reverse()
    if len(trail) != len(cases):
        raise ValueError(f"the cases fall apart: one run holds {len(trail)} of {len(cases)}")
    return trail


def schedule(cases, first_edge, period, opening, lock_delay, tail):
    """Times of the changes in a run whose first fb_clk edge is at first_edge, as a divider
    that takes a change at its count's end would give them, and the run's stop time.

    The run opens with `opening` input cycles at the first case's old ratio. Each change lands
    in the first count at the new ratio of the one before, and a late change waits a count.
    """
    edge = first_edge + opening * period
    for case in cases:
        case.time = edge + (lock_delay if case.lock else (case.cycle + 0.5) * period)
        edge += case.old * period * (2 if case.late else 1)
    return edge + (cases[-1].new + tail) * period
