import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from roavol import model, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("injection_check", ROOT / "tools" / "injection_check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)

# A 10/0.15 switch at 0.5 V, roughly as at tt
K = 0.01
OVERDRIVE = 0.7
BODY = 1.2
VHIGH = 1.8
BIAS = 0.5
LOAD = 220e-15
CHANNEL = 10e-15
OVERLAP = 2.5e-15


def switch(fall):
    return model.Switch(k=K, overdrive=OVERDRIVE, body=BODY, vhigh=VHIGH, fall=fall)


def test_complete_operating_point_parses():
    point = check.parse_operating_point((CASES / "injection_op_complete.txt").read_text())
    assert set(point) == set(check.READINGS)
    derived = check.capacitances(point, 136.52)
    assert derived["channel"] == pytest.approx(9.977e-15, rel=1e-3)
    assert derived["overlap"] == pytest.approx(2.463e-15, rel=1e-3)
    assert derived["series"] == pytest.approx(26.24, abs=0.01)


@pytest.mark.parametrize("case", ["missing", "garbled", "not_finite", "twice"])
def test_bad_operating_point_fails(case):
    with pytest.raises(check.CheckError):
        check.parse_operating_point((CASES / f"injection_op_{case}.txt").read_text())


def test_linear_record_without_injection_matches_phase_steps():
    fall, frequency = 160e-12, 25.1e6
    record = check.linear_record(switch(fall), LOAD, check.Injection(0.0, 0.0), frequency, points=8)
    direct = model.phase_steps(model.single_network(switch(fall), LOAD), check.AMPLITUDE, frequency, points=8,
                               physical=True)
    assert np.max(np.abs(record - direct)) < 1e-9


def test_fast_edge_dumps_the_whole_charge():
    # Half the channel charge and the overlap's share of the whole gate swing, gain 1 + n Cch / (2 C)
    injection = check.Injection(CHANNEL, OVERLAP)
    own = LOAD - CHANNEL * BODY / 2
    result = spectrum.harmonics(check.linear_record(switch(0.1e-12), LOAD, injection, 1e6, points=8))
    assert result["dc"] == pytest.approx(-(OVERLAP * VHIGH + CHANNEL * OVERDRIVE / 2) / own, rel=2e-3)
    assert result["fundamental"] / check.AMPLITUDE == pytest.approx(1 + CHANNEL * BODY / (2 * own), rel=1e-4)


def test_device_record_of_the_linear_law_matches_linear_record():
    gates, levels = check.gate_axis(VHIGH), check.level_axis(BIAS)
    gate, level = np.meshgrid(gates, levels, indexing="ij")
    head = np.maximum(gate - (VHIGH - OVERDRIVE) - BODY * (level - BIAS), 0.0)
    curves = check.curves_from_grids(gates, levels, K * head, CHANNEL * head, 0.0, VHIGH, BIAS)
    fall, frequency = 320e-12, 1e6
    linear = spectrum.harmonics(check.linear_record(switch(fall), LOAD, check.Injection(CHANNEL, OVERLAP), frequency,
                                                    points=8))
    device = spectrum.harmonics(check.device_record(curves, LOAD, OVERLAP, 1 / (K * OVERDRIVE), fall, frequency,
                                                    points=8))
    assert device["hd2_db"] == pytest.approx(linear["hd2_db"], abs=0.1)
    assert device["hd3_db"] == pytest.approx(linear["hd3_db"], abs=0.1)


@pytest.mark.parametrize("amplitude, fails", [(0.25, False), (0.2501, True)])
def test_levels_just_past_the_sweep_fail(amplitude, fails):
    levels = check.level_axis(BIAS)
    curves = check.Curves(BIAS, VHIGH, levels, None, None)
    if fails:
        with pytest.raises(check.CheckError):
            check.check_levels(curves, amplitude)
    else:
        check.check_levels(curves, amplitude)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.curves_of(tmp_path / "absent.raw", VHIGH, BIAS, 0.0)


def test_missing_study_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.study_figures((tmp_path / "absent.csv",))


@pytest.mark.parametrize("text", ["10,abc", "0", "-5", "nan", ""])
def test_bad_number_list_fails(text):
    with pytest.raises(check.CheckError):
        check.numbers(text, "--falls")


def test_number_list_parses():
    assert check.numbers("10,80.5", "--falls") == [10.0, 80.5]
    assert math.isclose(check.numbers("25.1e6", "--frequencies")[0], 25.1e6)
