"""Ripple at the reference frequency and the spur it gives on the oscillator."""

import numpy as np

from .measure import _scalar, _trace


def tone(t, v, frequency, periods):
    """Peak phasor of v at `frequency` over the last `periods` whole periods of the record.

    v = A·cos(2π·f·t + φ) gives A·exp(jφ), with t as recorded, so phasors of two nodes from
    one run can be compared. The samples are joined by straight lines and integrated exactly.
    The straight line through the window's two end values is taken out first, so that a slow
    drift (a loop not quite at its locked phase) does not leak into the result.
    """
    t, v = _trace(t, v)
    frequency = _scalar("frequency", frequency, positive=True)
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")
    stop = t[-1]
    start = stop - int(periods) / frequency
    if start < t[0]:
        raise ValueError(f"{periods} periods of {frequency:.6g} Hz need {stop - start:.6g} s, "
                         f"the record holds {t[-1] - t[0]:.6g} s")

    # window on the record's own samples, with its start added
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside]))
    values = values - values[0] - (values[-1] - values[0]) * (times - start) / (stop - start)

    # each segment a + b·(t - t0) times exp(-jωt), integrated in closed form
    omega = 2 * np.pi * frequency
    t0, t1 = times[:-1], times[1:]
    a = values[:-1]
    b = np.diff(values) / np.diff(times)
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)
    constant = 1j * (e1 - e0) / omega
    linear = 1j * (t1 - t0) * e1 / omega + (e1 - e0) / omega ** 2
    integral = np.sum(a * constant + b * linear)
    return 2 * integral / (stop - start)


def deviation_bound(gains, phasors):
    """Peak frequency deviation with every path's share added in phase, an upper bound."""
    gains = np.asarray(gains, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if gains.ndim != 1 or gains.shape != phasors.shape or gains.size == 0:
        raise ValueError(f"gains {gains.shape} and phasors {phasors.shape} must be equal, non-empty lists")
    if not (np.isfinite(gains).all() and np.isfinite(phasors).all()):
        raise ValueError("gains and phasors must be finite")
    return float(np.sum(np.abs(gains) * np.abs(phasors)))


def fm_spur_dbc(deviation, modulation):
    """Level of each first sideband against the carrier, narrow-band FM: 20·log10(Δf / (2·fm))."""
    deviation = _scalar("deviation", deviation, positive=True)
    modulation = _scalar("modulation", modulation, positive=True)
    index = deviation / modulation
    if index > 0.5:
        raise ValueError(f"modulation index {index:.3g} is too large for the narrow-band form")
    return 20 * np.log10(index / 2)
