"""Pulse plan and readings of the lock-window bench."""

from dataclasses import dataclass

import numpy as np

from .measure import _scalar, _trace, _vector, crossings

# inwin counts as a logic level within this share of the supply from a rail
RAIL_SHARE = 0.1


@dataclass
class Cycle:
    kind: str  # "overlap", "up" or "dn"
    width: float  # the leading output's width at the source, or the overlap alone
    edge: float  # rising reference edge at the source


def plan(first_edge, period, overlap_before, widths, overlap, overlap_after, settle=1, steady=4):
    """Reference cycles: overlap alone, up and dn pulses of each width in turn, overlap alone.

    `settle` cycles carry no pulse, so that the block sees a falling reference edge before the
    first cycle that is judged.
    """
    widths = _vector("widths", widths, minimum=2)
    if (np.diff(widths) <= 0).any():
        raise ValueError("widths must grow")
    if widths[0] <= overlap:
        raise ValueError("every width must exceed the overlap that ends it")
    cycles = []
    for _ in range(steady):
        cycles.append(("overlap", overlap_before))
    for width in widths:
        cycles.append(("up", float(width)))
        cycles.append(("dn", float(width)))
    for _ in range(steady):
        cycles.append(("overlap", overlap_after))
    return [Cycle(kind, width, first_edge + (settle + index) * period)
            for index, (kind, width) in enumerate(cycles)]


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
