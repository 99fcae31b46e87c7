import subprocess
import time
from pathlib import Path

import pytest

from roavol import phase_step, spectrum, track_hold

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    start = time.perf_counter()
    continuous = track_hold.run({"fall": "10p"}, tmp_path_factory.mktemp("track_hold"))
    seconds = time.perf_counter() - start
    steps = phase_step.run_switch({"fall": "10p", "npoints": 32}, tmp_path_factory.mktemp("phase_step"))
    return continuous, steps, seconds


def figures(result):
    harmonics = result["harmonics"]
    return f"hd2 {harmonics['hd2_db']:.3f} dBc, hd3 {harmonics['hd3_db']:.3f} dBc, gain {harmonics['fundamental'] / 0.2:.5f}"


def test_record_is_coherent(runs):
    continuous, _, _ = runs
    assert len(continuous["record"]) == 32
    assert continuous["harmonics"]["tone_bin"] == 5


def test_phase_steps_agree_with_continuous_tracking_at_10_ps(runs):
    # The second simulation of one point of the fall-time study
    continuous, steps, seconds = runs
    message = f"track-and-hold: {figures(continuous)} in {seconds:.1f} s; phase steps: {figures(steps)}"
    for order in (2, 3):
        difference = continuous["harmonics"][f"hd{order}_db"] - steps["harmonics"][f"hd{order}_db"]
        assert abs(difference) < 1, message


def fake_ngspice(monkeypatch, stdout, returncode=0):
    completed = subprocess.CompletedProcess(["ngspice"], returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(phase_step.subprocess, "run", lambda *args, **kwargs: completed)


@pytest.mark.parametrize("case", ["spectrum_missing_last.txt", "spectrum_missing_point.txt",
                                  "spectrum_unparsed_value.txt", "spectrum_not_finite.txt"])
def test_garbled_or_missing_held_line_fails(monkeypatch, tmp_path, case):
    fake_ngspice(monkeypatch, (CASES / case).read_text())
    with pytest.raises(spectrum.SpectrumError):
        track_hold.run({"npoints": 4, "cycles": 1}, tmp_path)


def test_wrong_point_count_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "spectrum_complete.txt").read_text())
    with pytest.raises(phase_step.RunError, match="holds 4 points, not the 8"):
        track_hold.run({"npoints": 8, "cycles": 3}, tmp_path)


def test_error_line_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Error: no such vector v(out)\n" + (CASES / "spectrum_complete.txt").read_text())
    with pytest.raises(phase_step.RunError, match="no such vector"):
        track_hold.run({"npoints": 4, "cycles": 1}, tmp_path)


def test_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "spectrum_complete.txt").read_text(), returncode=1)
    with pytest.raises(phase_step.RunError, match="exit code 1"):
        track_hold.run({"npoints": 4, "cycles": 1}, tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(phase_step.RunError, match="not installed"):
        track_hold.run({}, tmp_path)


@pytest.mark.parametrize("params", [{"widht": "10u"}, {"npoints": 32, "cycles": 2}, {"npoints": "32.5"},
                                    {"cycles": 0}, {"cycles": "five"}])
def test_bad_parameter_fails_before_a_run(monkeypatch, tmp_path, params):
    fake_ngspice(monkeypatch, "")
    with pytest.raises(phase_step.RunError):
        track_hold.run(params, tmp_path)
    assert not (tmp_path / "track_hold.log").exists()


@pytest.mark.parametrize("params, reason", [
    # a read on the rise, and a rise that ends 0.17 ps after the next fall starts
    ({"read": "200p", "low": "200p"}, "not before the rise"),
    ({"rise": "1348p"}, "no time left to track"),
])
def test_clock_plan_past_its_limits_fails(tmp_path, params, reason):
    with pytest.raises(phase_step.RunError, match=reason):
        track_hold.run(params, tmp_path)


def test_wrong_kit_corner_fails(tmp_path):
    with pytest.raises(phase_step.RunError, match="nokit"):
        track_hold.run({}, tmp_path, corner="nokit")
