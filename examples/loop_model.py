#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from bunsync import exported
from bunsync.measure import NotLocked
from bunsync.model import UnstableLoop, dbc_per_hz

STEP = 100e-12
STEP_CYCLES = 80
SETTLED = 0.02
OFFSET = 1e6
FLICKER_SCALES = (10, 100)

CAVEAT = ("Jitter and phase noise are estimates from .noise and the ring's impulse sensitivity function, "
          "because ngspice has no periodic noise analysis. The ASAP7 model cards set no noise parameters, so "
          "every flicker part rests on the BSIM-CMG defaults. The reference floor of -150 dBc/Hz at 250 MHz "
          "is the project's assumption.")


def relock_note(model):
    return (f"Relock counts reference cycles from the sequencer's change of div_sel in a remembered band: "
            f"{model.quiet_cycles} cycles with the pumps off, {model.align_cycles} of acquisition with preset "
            f"held, the release and the loop's settling to the first Locked cycle. It leaves out the crossing "
            f"of the register write from cfg_clk to ref_clk (6 to 7 cycles in the relock bench) and the lock "
            f"flag's latency, and starts from lock at the old N.")


def figures(corner="tt", n=20, step=STEP, cycles=STEP_CYCLES):
    """The example's figures for a corner's name or a parameter set that exported.read gave."""
    model = exported.load(corner) if isinstance(corner, str) else corner
    mode = model.mode(n)
    loop = model.linear(n)
    result = {"corner": model.corner, "n": n, "band": mode.band, "vctrl_v": mode.vctrl,
              "bandwidth_mhz": loop.bandwidth() / 1e6, "peaking_db": loop.peaking_db(), "zeta": loop.zeta()}

    # phase step: every reference edge from edge 0 on comes `step` earlier, so fb_clk lags.
    # The large-signal face releases the pumps at edge 0 and would miss a leading fb_clk edge
    # that the linear face still counts, so the step is taken as a lag.
    response = model.step_response(n, cycles)
    linear = step * (1 - response)
    start = float(model.table.vctrl_at(mode.band, n * model.f_ref))
    large = model.large_signal(n).run(cycles, start, step)["error"]
    outside = np.flatnonzero(np.abs(response - 1) > SETTLED)
    result.update(step_ps=step * 1e12, overshoot_pct=100 * max(float(response.max()) - 1, 0.0),
                  settle_cycles=int(outside[-1]) + 1 if outside.size else 0,
                  large_signal_difference_pct=100 * float(np.max(np.abs(large - linear))) / step,
                  step_linear=linear, step_large_signal=large)

    # phase noise, at the N where the sources were measured
    if n == model.noise_n:
        jitter = model.jitter()
        freqs, output = model.phase_noise()
        result.update(rj_ps=jitter.pop("total") * 1e12,
                      rj_by_source_ps={name: value * 1e12 for name, value in jitter.items()},
                      pn_1mhz_dbc_hz=model.phase_noise_dbc(OFFSET), noise_freqs=freqs, noise=output)
        for scale in FLICKER_SCALES:
            result[f"rj_flicker_x{scale}_ps"] = model.jitter(scale)["total"] * 1e12

    # in-band relock into n from every other mode
    relock = {old: model.relock_cycles(old, n) for old in model.modes if old != n}
    worst = max(relock, key=relock.get)
    result.update(relock_cycles=relock, relock_worst_cycles=relock[worst], relock_worst_from=worst)
    result["model"] = model
    return result


def table(result):
    model = result["model"]
    rows = [
        ("corner, N", f"{result['corner']}, {result['n']}"),
        ("band, vctrl", f"{result['band']}, {result['vctrl_v']:.4f} V"),
        ("bandwidth (-3 dB)", f"{result['bandwidth_mhz']:.3f} MHz"),
        ("jitter peaking", f"{result['peaking_db']:.3f} dB"),
        ("zeta", f"{result['zeta']:.3f}"),
        (f"phase step of {result['step_ps']:.0f} ps: overshoot", f"{result['overshoot_pct']:.1f} %"),
        (f"within {SETTLED * 100:g} % of the step after", f"{result['settle_cycles']} cycles"),
        ("large-signal against linear face", f"{result['large_signal_difference_pct']:.1f} % of the step"),
    ]
    if "rj_ps" in result:
        rows.append(("rj, 10 kHz to 100 MHz (estimate)", f"{result['rj_ps']:.3f} ps"))
        for scale in FLICKER_SCALES:
            rows.append((f"  with every flicker part times {scale}", f"{result[f'rj_flicker_x{scale}_ps']:.3f} ps"))
        for name, value in result["rj_by_source_ps"].items():
            rows.append((f"  {name}", f"{value:.3f} ps"))
        rows.append(("L(f) at 1 MHz (estimate)", f"{result['pn_1mhz_dbc_hz']:.1f} dBc/Hz"))
    else:
        rows.append(("phase noise", f"measured at N = {model.noise_n} only"))
    for old, cycles in result["relock_cycles"].items():
        rows.append((f"in-band relock from N = {old}", f"{cycles} cycles"))
    width = max(len(name) for name, _ in rows)
    lines = [f"{name:<{width}}  {value}" for name, value in rows]
    lines += ["", f"Model on schematic block simulations. Parameter set {model.generated}.", relock_note(model)]
    if "rj_ps" in result:
        lines.append(CAVEAT)
    return lines


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = 2 if "noise" in result else 1
    figure, axes = plt.subplots(1, panels, figsize=(6 * panels, 4.2), squeeze=False)
    axis = axes[0][0]
    cycles = np.arange(result["step_linear"].size)
    axis.plot(cycles, result["step_linear"] * 1e12, label="linear face")
    axis.plot(cycles, result["step_large_signal"] * 1e12, "--", label="large-signal face")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("fb_clk edge error (ps)")
    axis.set_title(f"phase step, {result['corner']}, N = {result['n']} (model)")
    axis.grid(True, alpha=0.3)
    axis.legend()

    if panels == 2:
        axis = axes[0][1]
        freqs = result["noise_freqs"]
        colours = plt.cm.tab20(np.linspace(0, 1, 20))
        for index, (name, s_phi) in enumerate(result["noise"].items()):
            axis.semilogx(freqs, dbc_per_hz(s_phi), color=colours[index % 20], linewidth=0.9, label=name)
        axis.semilogx(freqs, dbc_per_hz(sum(result["noise"].values())), "k", linewidth=1.8, label="total")
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("L(f) (dBc/Hz)")
        axis.set_title(f"phase noise by source, estimate, rj {result['rj_ps']:.2f} ps")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bunsync loop model at one corner and N")
    parser.add_argument("--corner", choices=exported.CORNERS, default="tt")
    parser.add_argument("--n", type=int, default=20, help="feedback division (10, 12, 16 or 20)")
    parser.add_argument("--png", help="write the step response and phase noise to this file")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.corner, arguments.n)
    except (OSError, ValueError, NotLocked, UnstableLoop) as error:
        print(f"loop model: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(result)))
    if arguments.png:
        plot(result, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
