#!/usr/bin/env python3
import resource
import sys

import numpy as np

from bunsync import exported, ngspice, noise, parameters, ring_noise
from bunsync.model import LinearLoop, UnstableLoop, dbc_per_hz, rms_jitter
from bunsync.waveform import SimulationError

MODES = (10, 12, 16, 20)
JITTER_N = 20
NOISE_FREQS = np.logspace(4, 8, 161)
FLICKER_SCALES = (10, 100)


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def operating_points(inputs, levels, preset, f_preset, modes):
    """For each N, the band whose preset frequency lies nearest the target, and the ring's gains there."""
    targets = {}
    for n in modes:
        target = n * parameters.F_REF
        targets[n] = (int(np.argmin(np.abs(f_preset - target))), target)
    return parameters.operating_points(inputs, levels, preset, f_preset, targets, "n" + "_".join(map(str, modes)))


def linear_loop(inputs, levels, point, pumps, reference, n):
    impedance = parameters.vbp_impedance(inputs, point["vctrl"], f"impedance_n{n}")
    ratio = parameters.pump_ratio(levels, point["vctrl"], reference["vctrl"])
    return LinearLoop(parameters.loop_parameters(n, point, pumps, impedance, ratio))


def noise_sources(inputs, loop, point, pumps):
    """Every device-noise estimate at the 5.0 GHz operating point, as (kind, Spectrum) by source."""
    freqs = NOISE_FREQS
    zero = np.zeros_like(freqs)
    duty = loop.params.reset_overlap * loop.params.f_ref
    ring = ring_noise.ring_phase_noise(inputs, point["band"], point["vctrl"], freqs)
    bias = noise.bias_generator(inputs, point["vctrl"], point["kn"], point["kp"], freqs)
    pump = noise.pump(inputs, point["vctrl"], freqs)
    paths = noise.paths(inputs, point["band"], point["vctrl"], freqs)
    second = duty * (pumps["icp2"] / pumps["icp1"]) ** 2
    sources = {
        "reference": ("reference", noise.Spectrum(noise.reference(freqs), zero)),
        "detector": ("divider", paths["detector"]),
        "divider path": ("divider", paths["divider path"]),
        "output path": ("unshaped", paths["output path"]),
        "ring thermal": ("vco", noise.Spectrum(ring["thermal"], zero)),
        "ring flicker": ("vco", noise.Spectrum(ring["flicker"], ring["flicker"])),
        "pump 1": ("current_vctrl", noise.Spectrum(pump.total * duty, pump.flicker * duty)),
        "pump 2": ("current_vbp", noise.Spectrum(pump.total * second, pump.flicker * second)),
    }
    for group, spectrum in bias.items():
        sources[group] = ("frequency", spectrum)
    return freqs, sources


def closed_loop_noise(loop, freqs, sources, flicker_scale=1):
    """Output phase noise of each source with every device's 1/f part times flicker_scale."""
    return loop.output_noise(freqs, {name: (kind, spectrum.scaled(flicker_scale))
                                     for name, (kind, spectrum) in sources.items()})


def main():
    inputs = ngspice.signoff_inputs()
    folder = inputs["folder"]

    # blocks at this corner
    preset, preset_tau = parameters.preset_switch(inputs)
    levels = parameters.bias_levels(inputs)
    f_preset = parameters.preset_frequencies(inputs, levels, preset)
    points = operating_points(inputs, levels, preset, f_preset, [JITTER_N])
    reference = points[JITTER_N]
    pumps = parameters.pump_charges(inputs, levels, reference["vctrl"])
    loops = {JITTER_N: linear_loop(inputs, levels, reference, pumps, reference, JITTER_N)}

    # the other modes only for a loop that is stable at 5.0 GHz
    if loops[JITTER_N].stable:
        others = [n for n in MODES if n != JITTER_N]
        points.update(operating_points(inputs, levels, preset, f_preset, others))
        for n in others:
            loops[n] = linear_loop(inputs, levels, points[n], pumps, reference, n)
    loops = dict(sorted(loops.items()))
    blocks_cpu = cpu()

    print("model: linear sampled loop on this corner's block simulations (schematic)")
    print(f"preset_v = {preset:.4f}")
    for band, value in enumerate(f_preset):
        print(f"f_preset_b{band}_ghz = {value / 1e9:.4f}")
    print(f"icp1_ua = {pumps['icp1'] * 1e6:.3f}")
    print(f"icp2_ua = {pumps['icp2'] * 1e6:.3f}")
    print(f"c1_pf = {pumps['c1'] * 1e12:.3f}")
    print(f"reset_overlap_ps = {pumps['overlap'] * 1e12:.1f}")
    print(f"pump_mismatch_pct = {loops[JITTER_N].params.mismatch * 100:.2f}")
    print(f"preset_ohm = {preset_tau / pumps['c1']:.2f}")
    unstable = []
    for n, loop in loops.items():
        p, point = loop.params, points[n]
        print(f"band_n{n} = {point['band']}")
        print(f"vctrl_n{n}_v = {point['vctrl']:.4f}")
        print(f"kv_n{n}_ghz_per_v = {p.kv / 1e9:.2f}")
        print(f"kn_n{n}_ghz_per_v = {point['kn'] / 1e9:.2f}")
        print(f"kp_n{n}_ghz_per_v = {point['kp'] / 1e9:.2f}")
        print(f"kp_loop_n{n}_ghz_per_v = {p.kp / 1e9:.2f}")
        print(f"r_n{n}_kohm = {p.r / 1e3:.4f}")
        print(f"c2_n{n}_pf = {p.c2 * 1e12:.3f}")
        print(f"stable_n{n} = {int(loop.stable)}")
        if not loop.stable:
            # an unstable loop tracks nothing, so it has no bandwidth
            print("bandwidth_mhz = 0")
            unstable.append(n)
            continue
        print(f"zeta_n{n} = {loop.zeta():.3f}")
        print(f"bandwidth_mhz = {loop.bandwidth() / 1e6:.3f}")
        print(f"peaking_db = {loop.peaking_db():.3f}")

    # phase noise at 5.0 GHz, an estimate from device noise
    skipped = [n for n in MODES if n not in loops]
    if skipped:
        print(f"N = {', '.join(map(str, skipped))} not modelled: the loop is unstable at N = {JITTER_N}")
    if unstable:
        print(f"no jitter estimate: the loop is unstable at N = {', '.join(map(str, unstable))}")
    else:
        loop = loops[JITTER_N]
        freqs, sources = noise_sources(inputs, loop, reference, pumps)
        output = closed_loop_noise(loop, freqs, sources)
        f_out = loop.params.f_out
        total = sum(output.values())
        print("rj_ps is an estimate from device noise; ASAP7 sets no noise parameters, so flicker "
              "rests on the BSIM-CMG defaults")
        print(f"rj_ps = {rms_jitter(freqs, total, f_out) * 1e12:.3f}")

        # sensitivity to the unknown flicker level, for information
        for scale in FLICKER_SCALES:
            scaled = sum(closed_loop_noise(loop, freqs, sources, scale).values())
            print(f"rj_flicker_x{scale}_ps = {rms_jitter(freqs, scaled, f_out) * 1e12:.3f}")
        for name, s_phi in output.items():
            print(f"rj_{name.replace(' ', '_')}_ps = {rms_jitter(freqs, s_phi, f_out) * 1e12:.3f}")
        for offset in (1e5, 1e6, 1e7):
            print(f"pn_{offset / 1e6:g}mhz_dbc_hz = {float(dbc_per_hz(np.interp(offset, freqs, total))):.1f}")
        table = np.column_stack([freqs, total] + list(output.values()))
        header = "offset_hz,total," + ",".join(output)
        np.savetxt(folder / "phase_noise.csv", table, delimiter=",", header=header, comments="")

        # the parameter set of this corner for the exported model
        release = parameters.preset_release(inputs, preset)
        print(f"preset_release_mv = {release * 1e3:.3f}")
        settings = {"level": preset, "resistance": preset_tau / pumps["c1"], "release_step": release}
        modes = {n: (points[n], loop.params) for n, loop in loops.items()}
        stamp = f"generated by benches/model.py at {inputs['corner']} (schematic block simulations)"
        document = exported.model_document(inputs["corner"], parameters.F_REF, settings, modes, JITTER_N,
                                           freqs, sources, stamp)
        exported.write(folder / "model_parameters.json", document)

    print(f"blocks_cpu_s = {blocks_cpu:.0f}")
    print(f"cpu_s = {cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, UnstableLoop, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
