import json
from pathlib import Path

import pytest

from roavol import clock, design, phase_step

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "design" / "sampler.json"
CASES = ROOT / "tests" / "cases"

# Points inside the sizer's bounds at a fall of 80 ps, where the bench's stop
# time lies on ngspice's step grid
SHORT_FALLS = ("design_clock_short_fall_wide_input.json", "design_clock_short_fall_narrow_input.json")


@pytest.fixture(scope="module")
def shipped_edges(tmp_path_factory):
    # The sizes that roavol.clock wrote, run again on the whole sampler at tt
    return clock.measure(design.load(SHIPPED), tmp_path_factory.mktemp("clock"))


def test_shipped_generator_gives_the_design_edges_at_tt(shipped_edges):
    loaded = design.load(SHIPPED)
    # the generator's sizing stops within its tolerance of both targets
    assert shipped_edges["fall_vcm_ps"] == pytest.approx(loaded.clock.fall_ps, rel=clock.TOLERANCE)
    assert shipped_edges["fall_input_ps"] == pytest.approx(loaded.clock.fall_ps, rel=clock.TOLERANCE)
    assert shipped_edges["skew_ps"] == pytest.approx(loaded.clock.skew_ps, rel=clock.TOLERANCE)


def test_vcm_switch_opens_first(shipped_edges):
    gap = shipped_edges["edge_gap_ps"]
    assert gap > 0, f"the Vcm switch does not open first: edge gap {gap:.1f} ps at tt"


def test_stop_off_grid_gives_the_same_edges(shipped_edges, tmp_path):
    # one more run of ngspice, about 8 s
    loaded = design.load(SHIPPED)
    settings = clock.parameters(loaded)
    later = dict(settings, stop=settings["stop"] + settings["maxstep"] / 2)
    deck = phase_step.header(clock.CORNER) + clock.netlist(loaded, tmp_path / "netlist")
    edges = clock._run(deck, later, tmp_path, clock.CORNER)
    assert edges == pytest.approx(shipped_edges, rel=1e-9)


def fake_runs(monkeypatch, outcomes):
    """Runs of the bench that give the outcomes in turn, with the settings and folder of each kept."""
    calls = []

    def run(deck, settings, folder, corner):
        calls.append((settings, Path(folder)))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(clock, "netlist", lambda design, folder: "")
    monkeypatch.setattr(clock, "_run", run)
    return calls


def test_failed_run_is_repeated_with_the_stop_half_a_step_later(monkeypatch, tmp_path):
    loaded = design.load(CASES / SHORT_FALLS[0])
    calls = fake_runs(monkeypatch, [clock.ClockError("timestep too small"), {"skew_ps": 120.0}])
    assert clock.measure(loaded, tmp_path) == {"skew_ps": 120.0}
    (first, folder), (later, later_folder) = calls
    assert first == clock.parameters(loaded)
    assert first["maxstep"] == pytest.approx(0.8e-12)
    assert later["stop"] == pytest.approx(first["stop"] + 0.4e-12, rel=1e-12)
    assert later["maxstep"] == first["maxstep"]
    assert later_folder.parent == folder


def test_run_that_passes_is_not_repeated(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [{"skew_ps": 83.0}])
    assert clock.measure(design.load(SHIPPED), tmp_path) == {"skew_ps": 83.0}
    assert len(calls) == 1


def test_two_failed_runs_fail_naming_both(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [clock.ClockError("timestep too small"), clock.ClockError("the time column does not rise")])
    with pytest.raises(clock.ClockError, match=r"timestep too small; with the stop half a step later, at 2800.4 ps: "
                                               r"the time column does not rise"):
        clock.measure(design.load(CASES / SHORT_FALLS[0]), tmp_path)


# The whole sizing as `roavol size --write` runs it, from the shipped generator.
# About 50 s of ngspice for the wide input and 65 s for the narrow one, on one
# core, since each trial at 80 ps runs the bench twice.
@pytest.mark.parametrize("name", SHORT_FALLS)
def test_short_fall_point_sizes(name, tmp_path):
    loaded = design.load(CASES / name)
    generator, figures = clock.size(loaded, tmp_path, report=lambda line: None)
    assert figures["fall_vcm_ps"] == pytest.approx(80.0, rel=clock.TOLERANCE)
    assert figures["fall_input_ps"] == pytest.approx(80.0, rel=clock.TOLERANCE)
    assert figures["skew_ps"] == pytest.approx(loaded.clock.skew_ps, rel=clock.TOLERANCE)

    # a shorter fall than the shipped 115 ps needs stronger drivers
    shipped = loaded.clock_generator
    assert generator.early_wn_um / generator.early_l_um > shipped.early_wn_um / shipped.early_l_um
    assert generator.late_wn_um / generator.late_l_um > shipped.late_wn_um / shipped.late_l_um


def test_secant_steps():
    assert clock._secant([(1.0, 50.0)], 100.0) == pytest.approx(2.0)
    assert clock._secant([(1.0, 50.0), (2.0, 90.0)], 100.0) == pytest.approx(2.25)
    assert clock._secant([(2.0, 90.0), (1.0, 50.0)], 100.0) == pytest.approx(2.0)
    assert clock._secant([(1.0, 50.0), (1.1, 50.5)], 100.0) == pytest.approx(2.2)
    assert clock._secant([(1.0, 50.0)], 10.0) == pytest.approx(0.5)
    assert clock._secant([(0.3, -36.0)], 200.0) == pytest.approx(0.6)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(clock.ClockError, match="nokit"):
        clock.measure(design.load(SHIPPED), tmp_path, corner="nokit")


def test_write_replaces_only_the_generator(tmp_path):
    path = tmp_path / "sampler.json"
    path.write_text(SHIPPED.read_text())
    sizes = design.ClockGenerator(early_wn_um=1.5, early_l_um=0.15, late_wn_um=2.5, late_l_um=0.2, delay_l_um=0.2)
    clock.write(path, sizes)
    written = json.loads(path.read_text())
    shipped = json.loads(SHIPPED.read_text())
    assert written["clock_generator"] == {"early_wn_um": 1.5, "early_l_um": 0.15, "late_wn_um": 2.5, "late_l_um": 0.2,
                                          "delay_l_um": 0.2}
    assert {key: value for key, value in written.items() if key != "clock_generator"} == \
        {key: value for key, value in shipped.items() if key != "clock_generator"}
    assert design.load(path).clock_generator == sizes


@pytest.mark.parametrize("strength, size", [(20.0, (3.0, 0.15)), (2.8, (0.42, 0.15)), (1.4, (0.42, 0.3))])
def test_weak_driver_lengthens_at_minimum_width(strength, size):
    assert clock.driver(strength) == size
