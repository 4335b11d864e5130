"""Pulse plan and readings of the lock-window bench."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .measure import _scalar, _trace, _vector, crossings
from .waveform import SimulationError

# inwin counts as a logic level within this share of the supply from a rail
RAIL_SHARE = 0.1


def latch_hold(instance):
    """The .ic term that holds the window's latch node qbs at 0 V for the operating point.

    With the reference low the clear holds q low and qb high, so qbs lies between two nmos
    that are both off. At ss_cold their leakage is too small for ngspice to find an operating
    point with the node free. The transient lets it go from its first step.
    """
    if not isinstance(instance, str) or not re.fullmatch(r"[a-z][a-z0-9_]*(\.[a-z][a-z0-9_]*)*", instance):
        raise ValueError(f"not an instance path: {instance!r}")
    return f"v({instance}.qbs)=0"


# Decks of the whole core find their operating point at ss_cold with some of these means and
# at ff with others, and no one of them served every level tried at both corners (18 sets of
# vctrl and vbn each), so they are tried in turn. The stack's inner nodes float too, on the
# subthreshold current of the stack itself.
STACK = ("rs1", "rs2", "rs3", "rsw")
STACK_LEVEL = 0.5
CORE_MEANS = ((), ("stack", "noopiter"), ("stack",), ("noopiter",))

def core_holds(instance, means):
    """.ic terms and option lines for a deck that holds the window as `instance`."""
    unknown = set(means) - {"stack", "noopiter"}
    if unknown:
        raise ValueError(f"unknown means {sorted(unknown)}")
    terms = [latch_hold(instance)]
    if "stack" in means:
        terms += [f"v({instance}.{node})={STACK_LEVEL:g}" for node in STACK]
    options = ".options noopiter\n" if "noopiter" in means else ""
    return " ".join(terms), options


def describe(means):
    words = ["latch node held"] + [{"stack": "stack held", "noopiter": "straight to gmin stepping"}[name]
                                   for name in means]
    return ", ".join(words)


def run_core(deck_at, name, folder, steps=None, first=0):
    """Runs deck_at(means), or deck_at(means, step) through the step bounds, with each of
    CORE_MEANS in turn from index `first` while the operating point is what fails, and
    returns the index of the means that served."""
    if first not in range(len(CORE_MEANS)):
        raise ValueError(f"no means {first!r}")
    order = [first] + [index for index in range(len(CORE_MEANS)) if index != first]
    for position, index in enumerate(order):
        means = CORE_MEANS[index]
        try:
            if steps:
                ngspice.run_refined(lambda step: deck_at(means, step), name, folder, steps)
            else:
                ngspice.run(deck_at(means), name, folder)
            return index
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if position + 1 == len(order) or not log.is_file() or \
                    not ngspice.operating_point_failed(log.read_text(errors="replace")):
                raise
        print(f"{name}: no operating point with {describe(means)}, run again with "
              f"{describe(CORE_MEANS[order[position + 1]])}")


@dataclass
class Cycle:
    kind: str  # "overlap", "up" or "dn"
    width: float  # the leading output's width at the source, or the overlap alone
    edge: float  # rising reference edge at the source


def schedule(first_edge, period, pulses):
    """One reference cycle for each (kind, width) in turn, the first at first_edge."""
    cycles = []
    for index, (kind, width) in enumerate(pulses):
        if kind not in ("overlap", "up", "dn"):
            raise ValueError(f"unknown cycle kind {kind!r}")
        if not width > 0:
            raise ValueError(f"cycle {index} has no width")
        cycles.append(Cycle(kind, float(width), first_edge + index * period))
    if not cycles:
        raise ValueError("no cycles")
    return cycles


def pulse_times(cycle, delay, overlap):
    """Rise and fall of up and of dn at the source, shaped as the detector gives them.

    An up pulse starts `delay` after the reference edge and dn rises `overlap` before both
    reset. A dn pulse ends `overlap` after up rises on the reference edge.
    """
    start = cycle.edge + delay
    if cycle.kind == "overlap":
        return (start, start + cycle.width), (start, start + cycle.width)
    if cycle.kind == "up":
        stop = start + cycle.width
        return (start, stop), (stop - overlap, stop)
    if cycle.kind == "dn":
        stop = start + overlap
        return (start, stop), (stop - cycle.width, stop)
    raise ValueError(f"unknown cycle kind {cycle.kind!r}")


def pwl(intervals, vdd, edge, stop):
    """PWL points of a source high over each (rise, fall) interval, edges centred on the times."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        if rise - edge / 2 <= points[-1][0] or fall - rise <= edge:
            raise ValueError("pulses overlap or are shorter than an edge")
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    if stop <= points[-1][0]:
        raise ValueError("the run stops before the last pulse ends")
    points.append((stop, 0.0))
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def widths_at_pins(t, up, dn, centres, span, vdd):
    """Width of the wider of up and dn within span either side of each centre, at vdd/2."""
    t, up = _trace(t, up, "up")
    _, dn = _trace(t, dn, "dn")
    level = _scalar("vdd", vdd, positive=True) / 2
    widths = []
    for centre in centres:
        if centre - span < t[0] or centre + span > t[-1]:
            raise ValueError("a cycle's span lies outside the data")
        wider = 0.0
        for trace in (up, dn):
            rise = crossings(t, trace, level, "rise")
            fall = crossings(t, trace, level, "fall")
            rise = rise[(rise > centre - span) & (rise < centre + span)]
            fall = fall[(fall > centre - span) & (fall < centre + span)]
            if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
                raise ValueError(f"no single pulse near {centre:.4e} s")
            wider = max(wider, fall[0] - rise[0])
        widths.append(wider)
    return np.array(widths)


def readings(t, inwin, spans, vdd):
    """inwin over each (start, stop) span: True high, False low, None when not at a rail."""
    t, inwin = _trace(t, inwin, "inwin")
    vdd = _scalar("vdd", vdd, positive=True)
    found = []
    for start, stop in spans:
        inside = (t >= start) & (t <= stop)
        if start < t[0] or stop > t[-1] or inside.sum() < 2:
            raise ValueError(f"span {start:.4e} to {stop:.4e} s lies outside the data")
        low, high = inwin[inside].min(), inwin[inside].max()
        if low > (1 - RAIL_SHARE) * vdd:
            found.append(True)
        elif high < RAIL_SHARE * vdd:
            found.append(False)
        else:
            found.append(None)
    return found


def disagreements(widths, inside, edge):
    """Indices of readings that disagree with a window at `edge`, or sit off the rails."""
    return [index for index, (width, reading) in enumerate(zip(widths, inside))
            if reading is None or reading != bool(width < edge)]


def window(widths, inside):
    """The window from pulses of growing width and whether each left inwin high.

    The window lies midway between the first width read low and the width before it. Returns
    the window and the indices of the readings that disagree with it (a width below it read
    low, one above it read high, or a level off the rails).
    """
    widths = _vector("widths", widths, minimum=2)
    if len(inside) != widths.size:
        raise ValueError(f"{len(inside)} readings for {widths.size} widths")
    if (np.diff(widths) <= 0).any():
        raise ValueError("widths must grow")
    low = [index for index, reading in enumerate(inside) if reading is False]
    if not low:
        raise ValueError(f"inwin never went low up to {widths[-1] * 1e12:.0f} ps")
    if low[0] == 0:
        raise ValueError(f"inwin was already low at {widths[0] * 1e12:.0f} ps")
    edge = float((widths[low[0] - 1] + widths[low[0]]) / 2)
    return edge, disagreements(widths, inside, edge)


def delay(t, start, stop, centre, span, vdd):
    """Time from the rise of `start` to the next fall of `stop`, both at vdd/2, in one cycle's span."""
    t, start = _trace(t, start, "start")
    _, stop = _trace(t, stop, "stop")
    level = _scalar("vdd", vdd, positive=True) / 2
    if centre - span < t[0] or centre + span > t[-1]:
        raise ValueError("the cycle's span lies outside the data")
    rise = crossings(t, start, level, "rise")
    rise = rise[(rise > centre - span) & (rise < centre + span)]
    if rise.size != 1:
        raise ValueError(f"no single rise near {centre:.4e} s")
    fall = crossings(t, stop, level, "fall")
    fall = fall[(fall > rise[0]) & (fall < centre + span)]
    if fall.size == 0:
        raise ValueError(f"no fall after the rise near {centre:.4e} s")
    return float(fall[0] - rise[0])


def next_width(widths, inside, spacing, lowest, highest):
    """The next width to try for one kind, or None once the window is bracketed.

    The window is bracketed when the first width read low has a width read high no more than
    `spacing` below it. A reading off the rails ends the search, and the window's own checks
    then count it.
    """
    widths = _vector("widths", widths, minimum=1)
    if len(inside) != widths.size:
        raise ValueError(f"{len(inside)} readings for {widths.size} widths")
    if any(reading is None for reading in inside):
        return None
    order = np.argsort(widths)
    widths = widths[order]
    inside = [inside[index] for index in order]
    low = [index for index, reading in enumerate(inside) if reading is False]
    if not low:
        width = widths[-1] + spacing
    elif low[0] == 0:
        width = widths[0] - spacing
    elif widths[low[0]] - widths[low[0] - 1] > spacing * (1 + 1e-6):
        width = widths[low[0] - 1] + spacing
    else:
        return None
    if width < lowest * (1 - 1e-6) or width > highest * (1 + 1e-6):
        raise ValueError(f"the window lies outside {lowest * 1e12:.0f} to {highest * 1e12:.0f} ps")
    return float(width)
