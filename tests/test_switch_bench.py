import math
import re

import pytest

from roavol import cli, phase_step

POINT = {"w": "10u", "l": "0.15u", "cap": "200f", "bias": 0.5, "amp": 0.2, "fin": 100.3e6, "fall": "10p", "npoints": 16}


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    return phase_step.run_switch(POINT, tmp_path_factory.mktemp("switch"), corner="tt", load="ideal")


def test_switch_tracks_and_holds(result):
    harmonics = result["harmonics"]
    assert len(result["record"]) == 16

    # Charge injection raises the gain by about 2.4 % at this point, so the bound is 3 %.
    assert abs(harmonics["fundamental"] / POINT["amp"] - 1) < 0.03, harmonics

    # A sine has phase -pi/2 in the record, and a switch that tracks lags by a few time constants.
    lag = -(harmonics["phase"] + math.pi / 2) / (2 * math.pi * POINT["fin"])
    assert 0 < lag < 100e-12, lag


def test_model_agrees_with_phase_steps_at_10_ps(result):
    # The second simulation of the continuous-time part, which dominates at a 10 ps edge
    arguments = ["--corner", "tt", "--w", "10u", "--l", "0.15u", "--cap", "200f", "--bias", "0.5", "--amp", "0.2",
                 "--fin", "100.3e6", "--fall", "10p"]
    predicted = cli.evaluate(cli.model_parser().parse_args(arguments))
    simulated = result["harmonics"]
    assert abs(predicted["hd2_db"] - simulated["hd2_db"]) < 3, (predicted["hd2_db"], simulated["hd2_db"])
    assert abs(predicted["hd3_db"] - simulated["hd3_db"]) < 3, (predicted["hd3_db"], simulated["hd3_db"])


def test_wrong_kit_corner_fails(tmp_path):
    with pytest.raises(phase_step.RunError, match="nokit"):
        phase_step.run_switch(POINT, tmp_path, corner="nokit")


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(phase_step.RunError, match="widht"):
        phase_step.run_switch({"widht": "10u"}, tmp_path)


@pytest.mark.parametrize("corner, files", [
    ("ss_hot", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high__lin"]),
    ("ff_cold", ["parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "res_low__cap_low__lin"]),
])
def test_header_takes_the_corner_resistors_and_capacitors(corner, files):
    text = phase_step.header(corner)
    for name in files:
        assert name in text, name
    assert "_nom" not in text and "typical" not in text


def test_header_of_nominal_corner_uses_the_process_section():
    assert re.search(r"^\.lib \S+sky130\.lib\.spice tt$", phase_step.header("tt"), re.MULTILINE)


def test_header_of_unknown_corner_fails():
    with pytest.raises(phase_step.RunError, match="nokit"):
        phase_step.header("nokit")
