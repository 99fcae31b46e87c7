import json
from pathlib import Path

import pytest

from roavol import clock, design

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "design" / "sampler.json"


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
