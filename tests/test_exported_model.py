import copy
import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bunsync import exported

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "examples" / "loop_model.py"
GENERATOR = ROOT / "python" / "bunsync" / "corners" / "generate.py"

# the bench prints these to three decimals
TOLERANCE = 1.5e-3


def load_example():
    spec = importlib.util.spec_from_file_location("loop_model", EXAMPLE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


example = load_example()


def bench_figures(corner):
    """Bandwidth and peaking for each N, and the jitter figures, that the model bench printed in
    the run which wrote the corner's parameter set."""
    path = exported.FOLDER / f"model_{corner}_figures.txt"
    figures, n = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if not match:
            continue
        name, value = match.groups()
        band = re.match(r"^band_n(\d+)$", name)
        if band:
            n = int(band.group(1))
        elif name in ("bandwidth_mhz", "peaking_db"):
            figures[(name, n)] = float(value)
        elif name.startswith("rj_"):
            figures[name] = float(value)
    return figures


def disagreements(result, figures):
    n = result["n"]
    pairs = {"bandwidth_mhz": (result["bandwidth_mhz"], figures[("bandwidth_mhz", n)]),
             "peaking_db": (result["peaking_db"], figures[("peaking_db", n)]),
             "rj_ps": (result["rj_ps"], figures["rj_ps"])}
    return sorted(name for name, (ours, bench) in pairs.items() if abs(ours - bench) > TOLERANCE)


@pytest.fixture(scope="module", params=exported.CORNERS)
def corner_result(request):
    return request.param, example.figures(request.param, 20)


# the example against the bench runs that wrote the sets

def test_example_agrees_with_the_model_bench(corner_result):
    corner, result = corner_result
    figures = bench_figures(corner)
    assert disagreements(result, figures) == []
    for scale in example.FLICKER_SCALES:
        assert result[f"rj_flicker_x{scale}_ps"] == pytest.approx(figures[f"rj_flicker_x{scale}_ps"], abs=TOLERANCE)
    for name, value in result["rj_by_source_ps"].items():
        assert value == pytest.approx(figures[f"rj_{name.replace(' ', '_')}_ps"], abs=TOLERANCE)


def test_every_mode_agrees_with_the_model_bench():
    for corner in exported.CORNERS:
        model = exported.load(corner)
        figures = bench_figures(corner)
        assert sorted(model.modes) == [10, 12, 16, 20]
        for n in model.modes:
            loop = model.linear(n)
            assert loop.bandwidth() / 1e6 == pytest.approx(figures[("bandwidth_mhz", n)], abs=TOLERANCE)
            assert loop.peaking_db() == pytest.approx(figures[("peaking_db", n)], abs=TOLERANCE)


def test_relock_is_a_whole_number_of_cycles_under_100(corner_result):
    _, result = corner_result
    assert sorted(result["relock_cycles"]) == [10, 12, 16]
    for cycles in result["relock_cycles"].values():
        assert isinstance(cycles, int)
        model = result["model"]
        # the sequencer's own cycles come before any lock
        assert model.quiet_cycles + model.align_cycles < cycles < 100


def test_step_response_settles_on_the_step(corner_result):
    _, result = corner_result
    linear = result["step_linear"]
    assert linear[0] == pytest.approx(example.STEP)
    assert np.all(np.abs(linear[result["settle_cycles"]:]) <= example.SETTLED * example.STEP)
    assert result["model"].step_response(20, 400)[-1] == pytest.approx(1, abs=1e-4)
    # a damped loop overshoots by a few to some tens of percent
    assert 0 < result["overshoot_pct"] < 40
    assert result["large_signal_difference_pct"] < 5


def test_plant_from_a_set_pulls_in_to_its_target():
    model = exported.load("tt")
    mode = model.mode(16)
    references = mode.loop.period * np.arange(1, 301)
    plant = model.plant(16, references, vctrl=model.preset_level)
    plant.apply(pd=False, cp_en=True)
    plant.advance(references[-1] + 1e-12)
    assert plant.cycle_frequency()[-20:] == pytest.approx(16 * 250e6, rel=1e-3)
    assert plant.band == mode.band and plant.release_step == model.release_step


# a factor of 2 in a parameter must show

@pytest.mark.parametrize("changes", [{"icp1": 2, "icp2": 2}, {"c1": 2}, {"r": 2}, {"kv": 2, "kp": 2}])
def test_a_factor_of_two_is_caught(changes, tmp_path):
    document = json.loads(exported.path("tt").read_text())
    mode = next(entry for entry in document["modes"] if entry["n"] == 20)
    for name, factor in changes.items():
        mode["loop"][name]["value"] *= factor
    doctored = tmp_path / "tt.json"
    doctored.write_text(json.dumps(document))
    result = example.figures(exported.read(doctored), 20)
    assert "bandwidth_mhz" in disagreements(result, bench_figures("tt"))


def test_bandwidth_follows_the_pump_current():
    model = exported.load("tt")
    params = model.loop_parameters(20)
    base = model.linear(20).bandwidth()
    doubled = exported.with_parameters(model, 20, icp1=2 * params.icp1, icp2=2 * params.icp2).linear(20).bandwidth()
    # a second-order loop at constant R·C: between sqrt(2) and 2 times
    assert 1.3 < doubled / base < 2.1


def test_a_doubled_noise_source_moves_the_jitter(tmp_path):
    document = json.loads(exported.path("ss").read_text())
    source = document["noise"]["sources"]["ring thermal"]
    source["total"] = [2 * value for value in source["total"]]
    source["flicker"] = [2 * value for value in source["flicker"]]
    doctored = tmp_path / "ss.json"
    doctored.write_text(json.dumps(document))
    result = example.figures(exported.read(doctored), 20)
    assert disagreements(result, bench_figures("ss")) == ["rj_ps"]


# missing and garbled sets

def test_a_missing_set_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        exported.read(tmp_path / "tt.json")
    with pytest.raises(ValueError):
        exported.load("nocorner")


def garble(document, change):
    document = copy.deepcopy(document)
    change(document)
    return document


def twenty(document):
    return next(entry for entry in document["modes"] if entry["n"] == 20)


GARBLES = {
    "no stamp": lambda d: d.pop("generated"),
    "stamp without generator": lambda d: d.update(generated="hand-edited"),
    "unit": lambda d: twenty(d)["loop"]["icp1"].update(unit="uA"),
    "missing parameter": lambda d: twenty(d)["loop"].pop("c1"),
    "extra parameter": lambda d: twenty(d)["loop"].update(gain={"value": 1.0, "unit": "1"}),
    "not a number": lambda d: twenty(d)["loop"]["r"].update(value=float("nan")),
    "text for a number": lambda d: twenty(d)["loop"]["r"].update(value="447"),
    "bare number": lambda d: twenty(d)["loop"].update(r=447.0),
    "zero capacitor": lambda d: twenty(d)["loop"]["c2"].update(value=0.0),
    "band outside the table": lambda d: twenty(d).update(band=8),
    "mode twice": lambda d: d["modes"].append(copy.deepcopy(twenty(d))),
    "no modes": lambda d: d.update(modes=[]),
    "short band row": lambda d: d["band_table"]["frequency"]["values"][3].pop(),
    "table rising": lambda d: d["band_table"]["frequency"]["values"][0].reverse(),
    "reach inside the curve": lambda d: d["band_table"]["reach"]["vctrl"].update(value=0.3),
    "limits outside the curve": lambda d: d["band_table"]["limits"].update(values=[0.0, 0.45]),
    "short noise": lambda d: d["noise"]["sources"]["pump 1"]["total"].pop(),
    "negative noise": lambda d: d["noise"]["sources"]["reference"]["total"].__setitem__(0, -1e-15),
    "noise kind": lambda d: d["noise"]["sources"]["reference"].update(kind="jitter"),
    "noise unit": lambda d: d["noise"]["sources"]["pump 1"].update(unit="rad^2/Hz"),
    "noise at no mode": lambda d: d["noise"].update(n=14),
    "no sequencer": lambda d: d.pop("sequencer"),
    "format": lambda d: d.update(format=2),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_a_garbled_set_fails(name, tmp_path):
    document = json.loads(exported.path("tt").read_text())
    exported.parse(document)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(garble(document, GARBLES[name])))
    with pytest.raises(ValueError):
        exported.read(path)


def test_a_file_that_is_not_json_fails(tmp_path):
    text = exported.path("tt").read_text()
    for index, garbled in enumerate((text[: len(text) // 2].encode(), b"", b"\x00\xff", text.encode() + b"}")):
        path = tmp_path / f"garbled_{index}.json"
        path.write_bytes(garbled)
        with pytest.raises(ValueError):
            exported.read(path)


def test_the_shipped_sets_name_their_generator():
    for corner in exported.CORNERS:
        model = exported.load(corner)
        assert model.corner == corner
        assert model.generated.startswith("generated by python/bunsync/corners/generate.py")
        for bench in ("model", "vco"):
            first = (exported.FOLDER / f"{bench}_{corner}_figures.txt").read_text().splitlines()[0]
            assert first.startswith("# generated by python/bunsync/corners/generate.py")


# the example as a script

def test_example_runs_as_a_script(tmp_path):
    picture = tmp_path / "loop.png"
    run = subprocess.run([sys.executable, str(EXAMPLE), "--corner", "ss", "--n", "20", "--png", str(picture)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "rj, 10 kHz to 100 MHz (estimate)" in run.stdout
    assert "BSIM-CMG defaults" in run.stdout and "-150 dBc/Hz" in run.stdout
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_example_at_another_n_has_no_phase_noise():
    result = example.figures("ff", 12)
    assert "rj_ps" not in result
    assert any("measured at N = 20 only" in line for line in example.table(result))
    with pytest.raises(ValueError):
        example.figures("ff", 14)


# the generator's reading of the sequencer

def test_generator_reads_the_sequencer_counts(tmp_path):
    spec = importlib.util.spec_from_file_location("generate_export", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.sequencer_cycles() == {"quiet_cycles": 2, "align_cycles": 8}
    rtl = tmp_path / "seq.sv"
    rtl.write_text("parameter int QUIET_CYCLES = 2,\nparameter int QUIET_CYCLES = 3,\nparameter int ALIGN_CYCLES = 8\n")
    with pytest.raises(ValueError):
        generator.sequencer_cycles(rtl)
    rtl.write_text("parameter int ALIGN_CYCLES = 8\n")
    with pytest.raises(ValueError):
        generator.sequencer_cycles(rtl)
