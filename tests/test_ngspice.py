import pytest

from bunsync import ngspice
from bunsync.waveform import SimulationError

STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 1.899e-08, timestep = 2.5e-24: trouble with node "x1.n"\n'
NO_OPERATING_POINT = ('Error: Transient op failed, timestep too small\n'
                      'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "x1.n"\n')


def fake_runs(tmp_path, monkeypatch, logs):
    """ngspice.run stand-in: each call fails with the next log text, or passes on None."""
    calls = []

    def run(deck, name, folder):
        calls.append(deck)
        text = logs[len(calls) - 1]
        if text is not None:
            (folder / f"{name}.log").write_text(text)
            raise SimulationError(f"{name} stopped")
        (folder / f"{name}.log").write_text("bunsync: analysis done\n")
        return folder / f"{name}.log"

    monkeypatch.setattr(ngspice, "run", run)
    return calls


def test_stopped_on_step_reads_a_transient_stop(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(STOPPED)
    assert ngspice.stopped_on_step(log)
    log.write_text(NO_OPERATING_POINT)
    assert not ngspice.stopped_on_step(log)
    log.write_text("Error: no such vector v(out)\n")
    assert not ngspice.stopped_on_step(log)


def test_a_stopped_run_runs_again_at_the_fine_step(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, [STOPPED, None])
    ngspice.run_refined(lambda step: f"tran {step:.1e}", "ring", tmp_path, [3e-12, 2e-12])
    assert calls == ["tran 3.0e-12", "tran 2.0e-12"]


def test_each_finer_step_in_turn(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, [STOPPED, STOPPED, None])
    ngspice.run_refined(lambda step: f"tran {step:.1e}", "compare", tmp_path, [4e-12, 3e-12, 2e-12])
    assert calls == ["tran 4.0e-12", "tran 3.0e-12", "tran 2.0e-12"]


def test_a_run_that_passes_is_not_run_again(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, [None, None])
    ngspice.run_refined(lambda step: f"tran {step:.1e}", "ring", tmp_path, [3e-12, 2e-12])
    assert calls == ["tran 3.0e-12"]


def test_steps_must_fall(tmp_path, monkeypatch):
    fake_runs(tmp_path, monkeypatch, [None])
    for steps in ([], [2e-12, 3e-12], [3e-12, 3e-12]):
        with pytest.raises(ValueError):
            ngspice.run_refined(lambda step: "tran", "ring", tmp_path, steps)


def test_a_failed_operating_point_is_not_run_again(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, [NO_OPERATING_POINT, None])
    with pytest.raises(SimulationError):
        ngspice.run_refined(lambda step: f"tran {step:.1e}", "ring", tmp_path, [3e-12, 2e-12])
    assert calls == ["tran 3.0e-12"]


def test_a_run_at_the_fine_step_is_not_run_again(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, [STOPPED, STOPPED])
    with pytest.raises(SimulationError):
        ngspice.run_refined(lambda step: f"tran {step:.1e}", "ring", tmp_path, [2e-12])
    assert calls == ["tran 2.0e-12"]


def test_a_second_stop_fails(tmp_path, monkeypatch):
    calls = fake_runs(tmp_path, monkeypatch, [STOPPED, STOPPED])
    with pytest.raises(SimulationError):
        ngspice.run_refined(lambda step: f"tran {step:.1e}", "ring", tmp_path, [4e-12, 2e-12])
    assert len(calls) == 2


def test_a_missing_log_fails(tmp_path, monkeypatch):
    def run(deck, name, folder):
        raise SimulationError("ngspice did not start")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(SimulationError):
        ngspice.run_refined(lambda step: "tran", "ring", tmp_path, [3e-12, 2e-12])
