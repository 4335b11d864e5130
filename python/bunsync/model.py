"""The sampled loop model of bunsync: a linear z-domain face and a large-signal face.

Signs follow the circuit. The detector's up output is asserted while fb_clk lags the
reference (t_fb - t_ref > 0), icp1 and icp2 are the currents that the pumps then drive
into vctrl and vbp, kv is df/dvctrl through the bias generator, and kp is df/dvbp as the
proportional path sees it: vctrl held and the bias amplifier acting, so that vbn's answer
to a change on vbp is included. The loop corrects when kv·icp1 > 0 and kp·icp2 > 0, so a
slip that flips one of them shows up as a loop that does not.
"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

from . import measure


class UnstableLoop(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


@dataclass(frozen=True)
class LoopParameters:
    f_ref: float
    n: int
    icp1: float
    icp2: float
    c1: float
    c2: float
    r: float
    kv: float
    kp: float
    reset_overlap: float = 0.0
    mismatch: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            _number(field.name, getattr(self, field.name))
        if self.n != int(self.n) or self.n < 1:
            raise ValueError(f"n must be a positive whole number, got {self.n!r}")
        for name in ("f_ref", "c1", "c2", "r"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("icp1", "icp2", "kv", "kp"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} must not be zero")
        if self.reset_overlap < 0 or self.reset_overlap >= 0.5 / self.f_ref:
            raise ValueError(f"reset_overlap {self.reset_overlap!r} s lies outside half a reference period")
        if abs(self.mismatch) >= 1:
            raise ValueError(f"mismatch {self.mismatch!r} is not a fraction below 1")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        required = names[:9]
        missing = [name for name in required if name not in values]
        if missing:
            raise ValueError(f"loop parameters missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ValueError(f"unknown loop parameters: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names if name in values})

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def f_out(self):
        return self.n * self.f_ref

    @property
    def tau(self):
        return self.r * self.c2


class LinearLoop:
    """The loop sampled at each reference edge.

    Each comparison puts a charge icp·e into C1 and into C2, e being the edge error; C2's
    charge leaks away through R over the cycle. The ring integrates kv·v1 + kp·vp, and the
    fb edge moves by the excess output cycles over f_out. The state is (v1, vp, y): the
    deviation of vctrl, the excess of vbp over its level at that vctrl just before a
    comparison, and the fb edge's time deviation. The input is the reference edge's time.
    """

    def __init__(self, params):
        if not isinstance(params, LoopParameters):
            raise TypeError("LinearLoop takes LoopParameters")
        self.params = params
        p = params
        period = p.period
        decay = math.exp(-period / p.tau)
        g1 = p.icp1 / p.c1
        g2 = p.icp2 / p.c2
        spread = p.tau * (1 - decay)
        feedback = (p.kv * period * g1 + p.kp * spread * g2) / p.f_out

        self.a = np.array([
            [1.0, 0.0, g1],
            [0.0, decay, decay * g2],
            [-p.kv * period / p.f_out, -p.kp * spread / p.f_out, 1.0 - feedback],
        ])
        self.b = np.array([-g1, -decay * g2, feedback])
        self.c = np.array([0.0, 0.0, 1.0])

    @property
    def poles(self):
        return np.linalg.eigvals(self.a)

    @property
    def stable(self):
        return bool(np.max(np.abs(self.poles)) < 1)

    def closed_loop(self, freqs):
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        z = np.exp(2j * np.pi * freqs / self.params.f_ref)
        identity = np.eye(3)
        response = np.empty(freqs.shape, dtype=complex)
        for index, value in enumerate(z):
            response[index] = self.c @ np.linalg.solve(value * identity - self.a, self.b)
        return response

    def step_response(self, cycles):
        """The fb edge's time deviation at each of `cycles` reference edges after every reference
        edge from edge 0 on moves by one unit."""
        if int(cycles) != cycles or cycles < 1:
            raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
        state = np.zeros(3)
        response = np.empty(int(cycles))
        for index in range(int(cycles)):
            response[index] = self.c @ state
            state = self.a @ state + self.b
        return response

    def _magnitude(self, freq):
        return float(np.abs(self.closed_loop([freq])[0]))

    def _require_stable(self):
        if not self.stable:
            worst = float(np.max(np.abs(self.poles)))
            raise UnstableLoop(f"closed-loop pole at |z| = {worst:.4f}, outside the unit circle")

    def peaking_db(self):
        self._require_stable()
        nyquist = self.params.f_ref / 2
        grid = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist), 1200)
        magnitude = np.abs(self.closed_loop(grid))
        index = int(np.argmax(magnitude))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
        fine = np.linspace(low, high, 201)
        return float(20 * np.log10(max(magnitude.max(), np.abs(self.closed_loop(fine)).max())))

    def bandwidth(self):
        self._require_stable()
        nyquist = self.params.f_ref / 2
        grid = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist), 1200)
        excess = np.abs(self.closed_loop(grid)) - 1 / math.sqrt(2)
        peak = int(np.argmax(excess))
        below = np.flatnonzero(excess[peak:] < 0)
        if below.size == 0:
            raise ValueError("the closed loop does not fall 3 dB below Nyquist")
        index = peak + int(below[0])
        return brentq(lambda f: self._magnitude(f) - 1 / math.sqrt(2), grid[index - 1], grid[index],
                      xtol=1e-6 * grid[index])

    def omega_n(self):
        p = self.params
        product = p.kv * p.icp1 / (p.n * p.c1)
        if product <= 0:
            raise UnstableLoop("kv·icp1 is not positive, so the integral path does not correct")
        return math.sqrt(product)

    def zeta(self):
        p = self.params
        return p.kp * p.icp2 * p.r / (2 * p.n * self.omega_n())

    def output_noise(self, freqs, sources):
        """Output phase noise (rad²/Hz, single-sided, at f_out) of each source."""
        self._require_stable()
        freqs = measure._vector("freqs", freqs)
        if (freqs <= 0).any() or (np.diff(freqs) <= 0).any():
            raise ValueError("freqs must be positive and increasing")
        if freqs[-1] > self.params.f_ref / 2:
            raise ValueError("freqs reach past half the reference frequency, where the sampled loop folds")
        p = self.params
        omega = 2 * np.pi * freqs
        transfer = self.closed_loop(freqs)
        tracking = p.n**2 * np.abs(transfer) ** 2
        rejection = np.abs(1 - transfer) ** 2
        vctrl_gain = np.abs(2 * np.pi * p.kv / (1j * omega) / (1j * omega * p.c1)) ** 2
        vbp_gain = np.abs(2 * np.pi * p.kp / (1j * omega) * p.r / (1 + 1j * omega * p.tau)) ** 2
        shapes = {
            "reference": tracking,
            "divider": tracking,
            "vco": rejection,
            "frequency": rejection / freqs**2,
            "current_vctrl": rejection * vctrl_gain,
            "current_vbp": rejection * vbp_gain,
            "unshaped": np.ones_like(freqs),
        }

        output = {}
        for name, source in sources.items():
            try:
                kind, psd = source
            except (TypeError, ValueError):
                raise ValueError(f"noise source {name!r} must be a (kind, psd) pair") from None
            if kind not in shapes:
                raise ValueError(f"noise source {name!r} has unknown kind {kind!r}")
            psd = measure._vector(f"psd of {name!r}", psd)
            if psd.size != freqs.size:
                raise ValueError(f"psd of {name!r} holds {psd.size} points for {freqs.size} frequencies")
            if (psd < 0).any():
                raise ValueError(f"psd of {name!r} is negative somewhere")
            output[name] = shapes[kind] * psd
        return output


def integrate_psd(freqs, psd, low, high):
    """Integral of a single-sided density over [low, high], linear in log-log between points."""
    freqs = measure._vector("freqs", freqs)
    psd = measure._vector("psd", psd)
    measure._same_length(freqs=freqs, psd=psd)
    measure._increasing("freqs", freqs)
    low = measure._scalar("low", low, positive=True)
    high = measure._scalar("high", high, positive=True)
    if freqs[0] <= 0 or (psd < 0).any():
        raise ValueError("freqs must be positive and psd non-negative")
    if low >= high or low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:.4g} to {high:.4g} Hz is not inside the grid "
                         f"{freqs[0]:.4g} to {freqs[-1]:.4g} Hz")

    # each segment as a power law, integrated exactly
    floor = np.finfo(float).tiny
    log_f = np.log(freqs)
    log_s = np.log(np.maximum(psd, floor))
    edges = np.unique(np.clip(np.concatenate(([low, high], freqs)), low, high))
    values = np.exp(np.interp(np.log(edges), log_f, log_s))
    values[np.interp(np.log(edges), log_f, psd) == 0] = 0
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(freqs, s_phi, f_out, low=1e4, high=1e8):
    """Integrated jitter in seconds rms from a single-sided phase noise in rad²/Hz."""
    f_out = measure._scalar("f_out", f_out, positive=True)
    return math.sqrt(integrate_psd(freqs, s_phi, low, high)) / (2 * math.pi * f_out)


def dbc_per_hz(s_phi):
    """Single-sideband phase noise L(f) in dBc/Hz from a single-sided S_phi in rad²/Hz."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


class BandTable:
    """Ring frequency against vctrl in each band, from ring runs at one corner."""

    def __init__(self, vctrl, freq):
        self.vctrl = measure._vector("vctrl", vctrl)
        measure._increasing("vctrl", self.vctrl)
        freq = np.asarray(freq, dtype=float)
        if freq.ndim != 2 or freq.shape[1] != self.vctrl.size:
            raise ValueError(f"freq must be bands × {self.vctrl.size} points, got shape {freq.shape}")
        if not np.isfinite(freq).all() or (freq <= 0).any():
            raise ValueError("freq must be finite and positive")
        self.freq = freq

    @property
    def bands(self):
        return self.freq.shape[0]

    def _band(self, band):
        if int(band) != band or not 0 <= band < self.bands:
            raise ValueError(f"band {band!r} is not one of 0 to {self.bands - 1}")
        return int(band)

    def frequency(self, band, vctrl):
        """Frequency at vctrl; beyond the table's ends it holds the end value."""
        return np.interp(vctrl, self.vctrl, self.freq[self._band(band)])

    def slope(self, band, vctrl, step=2e-3):
        return (self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step)

    def vctrl_at(self, band, freq):
        """vctrl at which the band runs at freq, inside the table."""
        curve = self.freq[self._band(band)]
        order = np.argsort(curve)
        if not curve.min() <= freq <= curve.max():
            raise ValueError(f"band {band} spans {curve.min():.6g} to {curve.max():.6g} Hz, not {freq:.6g}")
        return float(np.interp(freq, curve[order], self.vctrl[order]))


class LargeSignalLoop:
    """The loop stepped one reference cycle at a time, with the detector's state.

    Within a cycle the state moves between events: reference edges, fb edges (where the
    ring's phase passes a multiple of N), the end of the detector's reset overlap and a
    fixed sub-step. The pumps' currents follow pump_up and pump_down (magnitudes against
    vctrl, default |icp1| split by the mismatch) and stop at the vctrl limits, which stand
    for the pumps' compliance. The ring's frequency is the band table's at vctrl plus kp
    times the excess on vbp, so the table carries the ring's reach.
    """

    SUBSTEPS = 64

    def __init__(self, params, table, band, pump_up=None, pump_down=None, vctrl_limits=None):
        if not isinstance(params, LoopParameters):
            raise TypeError("LargeSignalLoop takes LoopParameters")
        if not isinstance(table, BandTable):
            raise TypeError("LargeSignalLoop takes a BandTable")
        self.params = params
        self.table = table
        self.band = table._band(band)
        nominal = abs(params.icp1)
        self.pump_up = pump_up or (lambda v: nominal * (1 + params.mismatch / 2))
        self.pump_down = pump_down or (lambda v: nominal * (1 - params.mismatch / 2))
        if vctrl_limits is None:
            vctrl_limits = (table.vctrl[0], table.vctrl[-1])
        low, high = (_number("vctrl limit", value) for value in vctrl_limits)
        if low >= high:
            raise ValueError(f"vctrl limits {low} and {high} are not in order")
        self.limits = (low, high)

    def _currents(self, up, down, vctrl):
        p = self.params
        drive = (self.pump_up(vctrl) if up else 0.0) - (self.pump_down(vctrl) if down else 0.0)
        i1 = math.copysign(1.0, p.icp1) * drive
        i2 = abs(p.icp2 / p.icp1) * math.copysign(1.0, p.icp2) * drive
        low, high = self.limits
        if (vctrl <= low and i1 < 0) or (vctrl >= high and i1 > 0):
            i1 = 0.0
        return i1, i2

    def _advance(self, state, dt, i1, i2):
        p = self.params
        vctrl, vp = state["vctrl"], state["vp"]
        decay = math.exp(-dt / p.tau)
        settled = i2 * p.r
        vp_area = (vp - settled) * p.tau * (1 - decay) + settled * dt
        new_vctrl = min(max(vctrl + i1 * dt / p.c1, self.limits[0]), self.limits[1])
        middle = (vctrl + new_vctrl) / 2
        freq = max(float(self.table.frequency(self.band, middle)), 0.0)
        cycles = freq * dt + p.kp * vp_area
        return {"vctrl": new_vctrl, "vp": settled + (vp - settled) * decay, "phase": state["phase"] + cycles}

    def run(self, cycles, vctrl0, error0, vp0=0.0):
        """Release at a reference edge (t = 0) with fb_clk error0 behind it (negative: ahead)."""
        if int(cycles) != cycles or cycles < 1:
            raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
        p = self.params
        period = p.period
        vctrl0 = _number("vctrl0", vctrl0)
        error0 = _number("error0", error0)
        vp0 = _number("vp0", vp0)
        if abs(error0) >= period:
            raise ValueError(f"error0 {error0:.4g} s is a whole reference period or more")
        f_start = float(self.table.frequency(self.band, vctrl0)) + p.kp * vp0

        # ring phase in output cycles; fb edges where it passes a multiple of N
        state = {"vctrl": vctrl0, "vp": vp0, "phase": -f_start * error0}
        up = False
        down = error0 < 0
        next_fb = p.n if down else 0.0
        overlap_end = None
        step = period / self.SUBSTEPS
        time = 0.0
        ref_edges, vctrl_at_ref, phase_at_ref = [], [], []
        fb_edges = [error0] if down else []

        for index in range(int(cycles) + 1):
            # reference edge
            ref_edges.append(time)
            vctrl_at_ref.append(state["vctrl"])
            phase_at_ref.append(state["phase"])
            up = True
            if down and overlap_end is None:
                overlap_end = time + p.reset_overlap
            if index == cycles:
                break

            end = (index + 1) * period
            while time < end - 1e-18:
                if up and down and overlap_end is not None and overlap_end <= time + 1e-18:
                    up = down = False
                    overlap_end = None
                limit = min(end - time, step)
                if overlap_end is not None:
                    limit = min(limit, max(overlap_end - time, 1e-18))
                i1, i2 = self._currents(up, down, state["vctrl"])
                trial = self._advance(state, limit, i1, i2)
                if trial["phase"] < next_fb:
                    state, time = trial, time + limit
                    continue

                # fb edge inside the step: find it on the nearly straight phase
                gain = trial["phase"] - state["phase"]
                guess = limit * (next_fb - state["phase"]) / gain if gain > 0 else limit
                guess = min(max(guess, 0.0), limit)
                for _ in range(3):
                    partial = self._advance(state, guess, i1, i2)
                    rate = (partial["phase"] - state["phase"]) / guess if guess > 0 else gain / limit
                    if rate <= 0:
                        break
                    guess = min(max(guess + (next_fb - partial["phase"]) / rate, 0.0), limit)
                state = self._advance(state, guess, i1, i2)
                time += guess
                fb_edges.append(time)
                next_fb += p.n
                if not down:
                    down = True
                    if up:
                        overlap_end = time + p.reset_overlap

        ref_edges = np.array(ref_edges)
        fb = np.array(fb_edges) if fb_edges else np.array([])
        _, errors = measure.edge_errors(ref_edges[:-1], fb, period)
        phase = np.array(phase_at_ref)
        return {
            "time": ref_edges[:-1],
            "error": errors,
            "vctrl": np.array(vctrl_at_ref[:-1]),
            "frequency": np.diff(phase) / period,
            "fb_edges": fb,
        }
