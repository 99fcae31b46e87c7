import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import cli, device, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXAMPLE = ["--corner", "tt", "--w", "10u", "--l", "0.15u", "--cap", "200f", "--bias", "0.5", "--amp", "0.2",
           "--fin", "100.3e6", "--fall", "10p"]


def roavol(*arguments):
    return subprocess.run([sys.executable, "-m", "roavol.cli", *arguments], capture_output=True, text=True, cwd=ROOT)


def test_example_prints_figures_and_parts():
    result = roavol("model", *EXAMPLE, "--json")
    assert result.returncode == 0, result.stderr
    report = json.loads(result.stdout)
    for name in ("hd2_db", "hd3_db", "im3_db"):
        assert report[name] < 0
        for part in ("continuous", "time_varying", "sampling"):
            assert report[part][name] < 0


def test_gate_level_moves_the_switch():
    low = cli.evaluate(cli.model_parser().parse_args(EXAMPLE + ["--vg", "1.6"]))
    high = cli.evaluate(cli.model_parser().parse_args(EXAMPLE + ["--vg", "2.0"]))
    assert low["input_switch"]["on_resistance_ohm"] > high["input_switch"]["on_resistance_ohm"]
    assert low["hd3_db"] > high["hd3_db"]


def test_bottom_plate_and_differential_run():
    arguments = EXAMPLE + ["--topology", "bottom-plate", "--vcm-w", "10u", "--vcm-l", "0.15u", "--cp-top", "20f"]
    single = cli.evaluate(cli.model_parser().parse_args(arguments))
    pair = cli.evaluate(cli.model_parser().parse_args(arguments + ["--differential", "--mismatch", "0.02"]))
    assert pair["hd2_db"] < single["hd2_db"] - 20
    assert pair["hd3_db"] == pytest.approx(single["hd3_db"], abs=0.5)


def test_bias_reproduces_the_measured_conductance():
    table = device.load("tt", 10e-6, 0.15e-6)
    point = model.bias(table, 1.8, 0.5, 10e-12)
    switch = point.switch
    assert switch.conductance == pytest.approx(table.conductance(1.8, 0.5), rel=1e-9)
    assert -switch.k * switch.body == pytest.approx(table.slope_channel(1.8, 0.5), rel=1e-9)
    assert point.model_threshold < point.threshold


def test_contact_adds_its_resistance():
    table = device.load("tt", 10e-6, 0.15e-6)
    bare = model.bias(table, 1.8, 0.5, 10e-12)
    laid = model.bias(table, 1.8, 0.5, 10e-12, contact=25.0)
    assert laid.resistance - bare.resistance == pytest.approx(25.0, rel=1e-9)

    # The law's slope with the channel level, against a finite difference of the series sum
    step = 1e-3
    series = [1 / (1 / table.conductance(1.8, 0.5 + sign * step) + 25.0) for sign in (1, -1)]
    assert -laid.switch.k * laid.switch.body == pytest.approx((series[0] - series[1]) / (2 * step), rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (EXAMPLE[:1] + ["typical"] + EXAMPLE[2:], "known: tt"),
    (EXAMPLE[:1] + ["nokit"] + EXAMPLE[2:], "nokit"),
    (EXAMPLE + ["--cap=-200f"], "--cap"),
    (EXAMPLE + ["--topology", "bottom-plate"], "--vcm-w"),
    (EXAMPLE[:2] + ["--w", "20u"] + EXAMPLE[4:], "python -m roavol.device"),
    (EXAMPLE + ["--fin", "ten"], "not a number"),
    (EXAMPLE + ["--differential", "--mismatch", "0"], "mismatch"),
    (EXAMPLE + ["--contact=-250e-6"], "contact"),
])
def test_bad_input_fails_in_one_line(arguments, message):
    result = roavol("model", *arguments)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert message in result.stderr


@pytest.mark.parametrize("case", ["device_garbled.json", "device_missing_key.json"])
def test_garbled_corner_file_fails(case, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "nfet_01v8"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "tt_w10000_l150.json")
    monkeypatch.setattr(device, "DATA", folder)
    assert cli.main(["model", *EXAMPLE]) == 2
    assert "tt_w10000_l150.json" in capsys.readouterr().err


@pytest.mark.parametrize("corner", sorted(device.corners()))
def test_body_slope_of_law_matches_device_threshold(corner):
    # Two readings of dVt/dVs: the conductance slopes and the device's own vth
    table = device.load(corner, 10e-6, 0.15e-6)
    point = model.bias(table, table.corner.vdd, 0.5, 10e-12)
    assert point.model_body_slope == pytest.approx(point.body_slope, abs=0.03)
