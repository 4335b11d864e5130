#!/usr/bin/env python3
import argparse
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))

import relock  # noqa: E402
from bunsync.logic import search_bands  # noqa: E402
from bunsync.measure import NotLocked  # noqa: E402
from bunsync.model import LinearLoop, LoopParameters  # noqa: E402
from bunsync.relock import in_band_relock, load_corner  # noqa: E402

MODES = (10, 12, 16, 20)


def sequencer_sources(folder, counts, rtl=ROOT / "rtl"):
    """The RTL copied into `folder` with the sequencer's parameters in `counts` (name to value)
    set as their defaults."""
    copy = folder / "rtl"
    copy.mkdir(parents=True, exist_ok=True)
    sources = []
    for source in sorted(Path(rtl).glob("*.sv")):
        text = source.read_text()
        if source.name == "bunsync_seq.sv":
            for name, value in counts.items():
                text, count = re.subn(rf"(parameter int {name}\s*=\s*)\d+", rf"\g<1>{int(value)}", text)
                if count != 1:
                    raise ValueError(f"no {name} default in bunsync_seq.sv")
        (copy / source.name).write_text(text)
        sources.append(copy / source.name)
    if "bunsync_seq.sv" not in [source.name for source in sources]:
        raise ValueError(f"no bunsync_seq.sv under {rtl}")
    return sources


def model_figures(text):
    """name = value lines of a model bench's output."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name.strip():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return figures


def model_loops(text):
    """LinearLoop of each mode from a model bench's output, checked against its own figures.

    The bench scales both pump currents to each mode's vctrl and prints only the 5.0 GHz
    currents, so the scale is taken from its zeta, which goes as the square root of it, and
    the bench's bandwidth and peaking must then come out again.
    """
    figures = model_figures(text)
    missing = [name for name in ("icp1_ua", "icp2_ua", "c1_pf") if name not in figures]
    loops = {}
    for n in MODES:
        names = [f"kv_n{n}_ghz_per_v", f"kp_loop_n{n}_ghz_per_v", f"r_n{n}_kohm", f"c2_n{n}_pf", f"zeta_n{n}"]
        missing += [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"model output without {', '.join(missing)}")
        block = text[text.find(f"zeta_n{n} ="):]
        printed = model_figures("\n".join(block.splitlines()[:3]))
        if "bandwidth_mhz" not in printed or "peaking_db" not in printed:
            raise ValueError(f"model output without the bandwidth and peaking of N = {n}")
        kv, kp, r, c2, zeta = (figures[name] for name in names)
        params = LoopParameters(f_ref=relock.F_REF, n=n, icp1=figures["icp1_ua"] * 1e-6,
                                icp2=figures["icp2_ua"] * 1e-6, c1=figures["c1_pf"] * 1e-12, c2=c2 * 1e-12,
                                r=r * 1e3, kv=kv * 1e9, kp=kp * 1e9)
        ratio = (zeta / LinearLoop(params).zeta()) ** 2
        loop = LinearLoop(replace(params, icp1=params.icp1 * ratio, icp2=params.icp2 * ratio))
        for got, want, name in ((loop.bandwidth() / 1e6, printed["bandwidth_mhz"], "bandwidth"),
                                (loop.peaking_db(), printed["peaking_db"], "peaking")):
            if abs(got - want) > 0.01 * abs(want) + 0.002:
                raise ValueError(f"N = {n}: {name} {got:.3f} against the model bench's {want:.3f}")
        loops[n] = loop
    return loops


def linear(arguments):
    loops = model_loops(arguments.log.read_text())
    for scale in arguments.scales:
        rows = []
        for n, loop in loops.items():
            scaled = LinearLoop(replace(loop.params, r=loop.params.r * scale))
            rows.append((n, scaled.zeta(), scaled.bandwidth() / 1e6, scaled.peaking_db()))
        print(f"loop resistor x {scale:g}: " + ", ".join(
            f"N = {n} zeta {zeta:.3f} bandwidth {bandwidth:.2f} MHz peaking {peaking:.2f} dB"
            for n, zeta, bandwidth, peaking in rows))
        print(f"  zeta {min(row[1] for row in rows):.3f} to {max(row[1] for row in rows):.3f}, "
              f"worst peaking {max(row[3] for row in rows):.2f} dB")


def counts_of(arguments):
    counts = {name: value for name, value in (("PRESET_CYCLES", arguments.preset_cycles),
                                              ("QUIET_CYCLES", arguments.quiet_cycles),
                                              ("ALIGN_CYCLES", arguments.align_cycles)) if value is not None}
    if any(value < 0 for value in counts.values()) or counts.get("PRESET_CYCLES", 1) < 1:
        raise ValueError("cycle counts must not be negative and the preset count must be positive")
    return counts


def in_band(arguments):
    counts = counts_of(arguments)
    if arguments.resistor_scale <= 0:
        raise ValueError("the resistor scale must be positive")
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    document = json.loads(arguments.corner.read_text())
    document["params"]["r"] *= arguments.resistor_scale
    (folder / "corner.json").write_text(json.dumps(document, indent=1))

    outcome = relock.run_cocotb(folder, ["mode_changes"], sequencer_sources(folder, counts))
    broken = [f"{name}: {message}" for name, message in outcome.items() if message is not None]
    record = json.loads((folder / "mode_changes.json").read_text())
    counts = []
    for run in relock.run_figures(record):
        if run["kind"] != "in_band":
            continue
        if "failure" in run:
            broken.append(f"{run['from']} to {run['to']}: {run['failure']}")
            continue
        if run["searches"]:
            broken.append(f"{run['from']} to {run['to']}: {run['searches']} searches in band")
        counts.append(run["cycles"])
        print(f"in band {run['from']} to {run['to']}: {run['cycles']} cycles")
    if counts:
        print(f"worst relock_in_band: {max(counts)} cycles over {len(counts)} runs")
    if broken or len(counts) != 12:
        print("trial failed: " + "; ".join(broken or [f"{len(counts)} in-band runs"]), file=sys.stderr)
        sys.exit(1)


def sequence(arguments):
    """Every in-band pair of the plant alone, for each (quiet, align) pair of counts."""
    table, params, values = load_corner(arguments.corner)
    params = replace(params, r=params.r * arguments.resistor_scale)
    presets = [table.frequency(band, values["preset_level"]) for band in range(table.bands)]
    bands = {n: search_bands(presets, n * params.f_ref, slack=0)[0] for n in MODES}
    print("bands: " + ", ".join(f"N = {n} band {band} ({100 * (presets[band] / (n * params.f_ref) - 1):+.2f} %)"
                                for n, band in bands.items()))
    for pair in arguments.counts:
        quiet, align = (int(value) for value in pair.split(","))
        rows = []
        for old in MODES:
            for new in MODES:
                if old != new:
                    lock, pull = in_band_relock(table, params, values, old, new, bands, quiet, align,
                                                inwin_after=arguments.inwin_after)
                    rows.append((old, new, lock, pull))
        wait = "" if arguments.inwin_after is None else f" (release on inwin after {arguments.inwin_after})"
        print(f"quiet {quiet}, align {align}{wait}: worst {max(row[2] for row in rows)} cycles; "
              + ", ".join(f"{old} to {new} {lock} (pull-in {pull})" for old, new, lock, pull in rows))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    band = commands.add_parser("in-band", help="in-band relock of the relock bench's RTL and plant from a corner "
                               "file that the bench wrote, with the preset count and the loop resistor changed")
    band.add_argument("corner", type=Path, help="corner.json of a relock bench run")
    band.add_argument("out", type=Path)
    band.add_argument("--preset-cycles", type=int)
    band.add_argument("--quiet-cycles", type=int)
    band.add_argument("--align-cycles", type=int)
    band.add_argument("--resistor-scale", type=float, default=1.0)
    plant = commands.add_parser("sequence", help="in-band relock of the plant alone from a corner file, for quiet "
                                "and acquisition counts given as QUIET,ALIGN")
    plant.add_argument("corner", type=Path, help="corner.json of a relock bench run")
    plant.add_argument("counts", nargs="+")
    plant.add_argument("--resistor-scale", type=float, default=1.0)
    plant.add_argument("--inwin-after", type=int, help="release at the first inwin high after this many cycles "
                       "of acquisition, the acquisition count being the longest wait")
    model = commands.add_parser("linear", help="zeta, bandwidth and peaking of the model bench's loops with the "
                                "loop resistor scaled")
    model.add_argument("log", type=Path, help="output of a model bench run")
    model.add_argument("scales", type=float, nargs="+")
    arguments = parser.parse_args()
    try:
        {"in-band": in_band, "linear": linear, "sequence": sequence}[arguments.command](arguments)
    except (ValueError, OSError, NotLocked) as error:
        print(f"trial failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
