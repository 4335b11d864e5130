"""Counting and detector checks for the chain from the ring to fb_clk."""

import numpy as np

from .measure import _increasing, _scalar, _trace, _vector, crossings


def input_cycles(in_edges, times):
    """Input phase in cycles at each time, counted from the first input edge.

    The phase is interpolated between input edges, so the span between two output edges is
    the number of input cycles that the divider took, whatever its fixed delay.
    """
    in_edges = _vector("in_edges", in_edges)
    _increasing("in_edges", in_edges)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.isfinite(times).all():
        raise ValueError("times hold NaN or infinity")
    if ((times < in_edges[0]) | (times > in_edges[-1])).any():
        raise ValueError("a time lies outside the span of the input edges")
    return np.interp(times, in_edges, np.arange(in_edges.size, dtype=float))


def cycle_counts(in_edges, out_edges):
    """Input cycles in each output period, rounded to whole cycles."""
    out_edges = _vector("out_edges", out_edges)
    _increasing("out_edges", out_edges)
    return np.rint(np.diff(input_cycles(in_edges, out_edges))).astype(int)


def counts_exactly(in_edges, out_edges, ratio, periods):
    """True when each of the first `periods` output periods takes exactly `ratio` input cycles.

    The periods counted start at the first output edge; fewer output periods than asked for is
    a miscount, since a divider that stalls or runs slow gives fewer edges.
    """
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive whole number, got {ratio!r}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")
    out_edges = _vector("out_edges", out_edges, minimum=0)
    if out_edges.size < periods + 1:
        return False, np.array([], dtype=int)
    counts = cycle_counts(in_edges, out_edges[: int(periods) + 1])
    return bool((counts == ratio).all()), counts


def highest_passing(frequencies, passed):
    """The highest frequency of an upward sweep before its first failure, or None."""
    frequencies = _vector("frequencies", frequencies, minimum=1)
    passed = np.asarray(passed, dtype=bool)
    if passed.shape != frequencies.shape:
        raise ValueError(f"{passed.size} results for {frequencies.size} frequencies")
    _increasing("frequencies", frequencies)
    failed = np.flatnonzero(~passed)
    last = failed[0] if failed.size else frequencies.size
    return float(frequencies[last - 1]) if last else None


def first_miscount(in_edges, out_edges, ratio, stop):
    """Index of the first output period that does not take exactly `ratio` input cycles.

    An output edge that never comes also counts: the input cycles from the last output edge
    up to `stop` must not pass `ratio` by half a cycle. Returns None when every period counts
    right, and len(out_edges) - 1 when the output stalls after its last edge.
    """
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive whole number, got {ratio!r}")
    out_edges = _vector("out_edges", out_edges)
    stop = _scalar("stop", stop)
    if stop < out_edges[-1]:
        raise ValueError(f"stop {stop:.6g} lies before the last output edge {out_edges[-1]:.6g}")
    counts = cycle_counts(in_edges, out_edges)
    wrong = np.flatnonzero(counts != ratio)
    if wrong.size:
        return int(wrong[0])
    in_edges = _vector("in_edges", in_edges)
    if stop > in_edges[-1]:
        raise ValueError(f"stop {stop:.6g} lies after the last input edge {in_edges[-1]:.6g}")
    trailing = np.diff(input_cycles(in_edges, [out_edges[-1], stop]))[0]
    return out_edges.size - 1 if trailing > ratio + 0.5 else None


def frequency_at(in_edges, times):
    """Instantaneous input frequency at each time, from the input period that holds it."""
    in_edges = _vector("in_edges", in_edges)
    _increasing("in_edges", in_edges)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if ((times < in_edges[0]) | (times > in_edges[-1])).any():
        raise ValueError("a time lies outside the span of the input edges")
    index = np.clip(np.searchsorted(in_edges, times, side="right") - 1, 0, in_edges.size - 2)
    return 1 / (in_edges[index + 1] - in_edges[index])


def detector_checks(t, up, dn, ref_edges, spans, vdd):
    """Whether the detector reports a fast fb_clk around each reference edge.

    Each reference edge resets both outputs. Around edge k, over its span either side, dn must
    be high for longer than up, and dn must be set again within the span after the edge.
    Returns one verdict for each edge, with the shares of up and dn.
    """
    t, up = _trace(t, up, "up")
    _, dn = _trace(t, dn, "dn")
    vdd = _scalar("vdd", vdd, positive=True)
    ref_edges = _vector("ref_edges", ref_edges, minimum=1)
    spans = _vector("spans", spans, minimum=1)
    if ref_edges.shape != spans.shape:
        raise ValueError(f"{spans.size} spans for {ref_edges.size} reference edges")
    if (spans <= 0).any():
        raise ValueError("spans must be positive")
    if (ref_edges - spans < t[0]).any() or (ref_edges + spans > t[-1]).any():
        raise ValueError("a reference edge's window lies outside the data")

    level = vdd / 2
    dn_rise = crossings(t, dn, level, "rise")
    verdicts, up_shares, dn_shares = [], [], []
    for edge, span in zip(ref_edges, spans):
        grid = np.linspace(edge - span, edge + span, 801)
        up_share = float(np.mean(np.interp(grid, t, up) > level))
        dn_share = float(np.mean(np.interp(grid, t, dn) > level))
        rearmed = bool(((dn_rise > edge) & (dn_rise < edge + span)).any())
        verdicts.append(dn_share > up_share and rearmed)
        up_shares.append(up_share)
        dn_shares.append(dn_share)
    return np.array(verdicts), np.array(up_shares), np.array(dn_shares)


def levels(t, v, start, stop):
    """Mean of the upper and of the lower peaks of a periodic trace in [start, stop]."""
    t, v = _trace(t, v)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise ValueError("fewer than three samples in the window")
    t, v = t[inside], v[inside]
    middle = (v.max() + v.min()) / 2
    rise = crossings(t, v, middle, "rise")
    if rise.size < 3:
        raise ValueError(f"{rise.size} rising crossings in the window, at least 3 needed")
    highs, lows = [], []
    for first, last in zip(rise[:-1], rise[1:]):
        cycle = v[(t >= first) & (t < last)]
        if cycle.size:
            highs.append(cycle.max())
            lows.append(cycle.min())
    return float(np.mean(highs)), float(np.mean(lows))
