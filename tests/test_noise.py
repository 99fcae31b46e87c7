import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from roavol import design, noise, phase_step

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
STEP = 20e-12
SETTLE = 4e-9
STOP = 204e-9

# Stated values of a run with a 0.98 gain and sources sized from 1.5 nV/rtHz
STATED = {"noise_step": STEP, "settle_time": SETTLE, "record_stop": STOP, "gain_step_v": 0.2, "density_hz": 1e7,
          "density_v": 1.5e-9, "source_rms_v": 1.5e-9 / (2 * math.sqrt(STEP)), "track_v": 60e-6,
          "plus_v": -0.098, "minus_v": 0.098}


def log(**changes):
    values = STATED | changes
    return "".join(f"{name} = {value!r}\n" for name, value in values.items() if value is not None)


def record(rms=60e-6, seed=3, points=None, correlation=5.0):
    """A first-order gaussian record on the grid, of the given rms and correlation in grid steps."""
    points = points or round(STOP / STEP) + 1
    generator = numpy.random.default_rng(seed)
    factor = math.exp(-1 / correlation)
    values = numpy.empty(points)
    values[0] = generator.normal() * rms
    kicks = generator.normal(size=points) * rms * math.sqrt(1 - factor ** 2)
    for index in range(1, points):
        values[index] = factor * values[index - 1] + kicks[index]
    return numpy.column_stack([numpy.arange(points) * STEP, values])


def test_reading_is_gain_times_rms():
    data = record()
    result = noise.figures(log(), data)
    kept = data[data[:, 0] >= SETTLE - 1e-20, 1]
    assert result["charge_gain"] == pytest.approx(0.98)
    assert result["vn_uvrms"] == pytest.approx(0.98 * numpy.std(kept, ddof=1) * 1e6)
    assert result["vn_track_uvrms"] == pytest.approx(0.98 * 60)
    assert result["record_points"] == 10001


def test_error_of_independent_points_matches_hand_calculation():
    # The rms of N independent gaussian points has the error rms / sqrt(2 N).
    values = numpy.random.default_rng(5).normal(size=10001)
    result = noise.spread(values)
    assert result["rms_error"] == pytest.approx(result["rms"] / math.sqrt(2 * 10001), rel=0.05)


@pytest.mark.parametrize("correlation", [2.0, 8.0])
def test_error_of_first_order_record_matches_hand_calculation(correlation):
    # For rho = exp(-1 / correlation) per point the variance has the relative
    # error sqrt(2 / N (1 + rho^2) / (1 - rho^2)).
    rho = math.exp(-1 / correlation)
    values = record(correlation=correlation)[:, 1]
    result = noise.spread(values)
    expected = result["rms"] * math.sqrt(2 / values.size * (1 + rho ** 2) / (1 - rho ** 2)) / 2
    assert result["rms_error"] == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("plus, minus, passes", [
    (-0.1001, 0.1001, True), (-0.10011, 0.10011, False), (-0.05, 0.05, True), (-0.04999, 0.04999, False),
    (0.098, -0.098, False),
])
def test_gain_limits(plus, minus, passes):
    if passes:
        noise.figures(log(plus_v=plus, minus_v=minus), record())
    else:
        with pytest.raises(noise.NoiseError, match="charge-sharing gain"):
            noise.figures(log(plus_v=plus, minus_v=minus), record())


@pytest.mark.parametrize("changes, message", [
    ({"density_hz": 1.0001e7}, "not at 1e\\+07 Hz"),
    ({"source_rms_v": 1.5e-9 / math.sqrt(STEP)}, "not the .* that the density gives"),
    ({"source_rms_v": 1.5e-9 / (4 * math.sqrt(STEP))}, "not the .* that the density gives"),
    ({"density_v": 0.0}, "density_v = 0, not a positive value"),
    ({"track_v": -1e-6}, "track_v = -1e-06, not a positive value"),
    ({"settle_time": 2.1e-7}, "does not lie within the record"),
    ({"track_v": None}, "does not state track_v"),
    ({"plus_v": "nan"}, "not a finite number"),
])
def test_bad_log_fails(changes, message):
    text = log(**{key: value for key, value in changes.items() if value != "nan"})
    if changes.get("plus_v") == "nan":
        text = text.replace("plus_v = -0.098", "plus_v = nan")
    with pytest.raises(noise.NoiseError, match=message):
        noise.figures(text, record())


def test_short_or_off_grid_record_fails():
    data = record()
    with pytest.raises(noise.NoiseError, match="holds 10200 points, not the 10201"):
        noise.figures(log(), data[:-1])
    shifted = data.copy()
    shifted[5000:, 0] += STEP * 1e-3
    with pytest.raises(noise.NoiseError, match="not on the"):
        noise.figures(log(), shifted)
    noise.figures(log(record_stop=STEP * 1199, settle_time=STEP * 200), record(points=1200))
    with pytest.raises(noise.NoiseError, match="999 points after the settling time, fewer than 1000"):
        noise.figures(log(record_stop=STEP * 1199, settle_time=STEP * 201), record(points=1200))


def test_flat_record_fails():
    data = record()
    data[:, 1] = 1e-6
    with pytest.raises(noise.NoiseError, match="does not move"):
        noise.figures(log(), data)


@pytest.mark.parametrize("text, message", [
    ("", "holds no rows"),
    ("0 1e-6\n2e-11 x\n", "line 2: not a row of numbers"),
    ("0 1e-6\n2e-11 2e-6 3e-6\n", "line 2: not 2 finite numbers"),
    ("0 1e-6\n2e-11 inf\n", "line 2: not 2 finite numbers"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_record(path)


def test_command_prints_figures_and_fails_without_record(tmp_path):
    (tmp_path / "run.log").write_text(log())
    command = [sys.executable, "-m", "roavol.noise", "--folder", str(tmp_path)]
    missing = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert missing.returncode == 2 and "record.txt: cannot be read" in missing.stderr
    numpy.savetxt(tmp_path / "record.txt", record())
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^(\w+) = ", result.stdout, re.MULTILINE) == [
        "vn_uvrms", "vn_error_uvrms", "vn_track_uvrms", "charge_gain", "record_points"]


def linear_switches(netlist):
    """The sampler's netlist with each input, Vcm and cross switch made a linear resistor that the gate turns off.

    The resistor carries the thermal noise. A behavioural conductance of 100 S in
    series, noiseless, opens it where the gate falls through 0.9 V.
    """
    lines = netlist.split("\n")
    result = []
    index = 0
    count = 0
    while index < len(lines):
        line = lines[index]
        match = re.match(r"^XM((?:input|vcm|cross)\w*) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 .*\bW=([\d.]+)",
                         line)
        if not match:
            result.append(line)
            index += 1
            continue
        name, drain, gate, source, width = match.groups()
        result.append(f"R{name}_noise {drain} {name}_inner {600 / float(width):g}")
        result.append(f"B{name}_switch {name}_inner {source} i = v({name}_inner, {source}) * "
                      f"(100 / (1 + exp((0.9 - v({gate})) / 0.02)) + 1e-12)")
        count += 1
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            index += 1
    assert count == 21, count
    return "\n".join(result)


def test_linear_switches_read_kt_over_c(tmp_path):
    # With linear switches the capacitor voltage holds kT/C on each side, so the
    # reading is sqrt(2 kT / C) times the bench's gain (design review R8).
    netlist = linear_switches((ROOT / "cells" / "sampler.spice").read_text())
    deck = phase_step.sampler_deck(ROOT / "benches" / "noise.sp", netlist, "tt", {"record": "100n"}, tmp_path, seed=1)
    stdout, _ = phase_step.simulate(deck, tmp_path, "noise")
    result = noise.figures(stdout, noise.read_record(tmp_path / "record.txt"))
    size = design.cells(design.load(ROOT / "design" / "sampler.json"))["unitcap"]
    capacitance = 256 * 2.0e-15 * (size["w"] + 0.15) * (size["l"] + 0.15)
    expected = math.sqrt(2 * BOLTZMANN * 300.15 / capacitance) * result["charge_gain"] * 1e6
    assert result["vn_uvrms"] == pytest.approx(expected, rel=0.10), (result, expected)
    assert result["vn_track_uvrms"] == pytest.approx(expected, rel=0.10), (result, expected)
