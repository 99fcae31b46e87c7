import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from roavol import spectrum

ROOT = Path(__file__).resolve().parent.parent
POINTS = 32
BINS = (4, 5)

# differential peak of each tone, 0.1 V on each side
AMPLITUDE = 0.2


def pair(points=POINTS, bins=BINS, amplitudes=(AMPLITUDE, AMPLITUDE)):
    steps = numpy.arange(points)
    return sum(amplitude * numpy.cos(2 * numpy.pi * place * steps / points + 0.3 * place)
               for amplitude, place in zip(amplitudes, bins))


def with_products(low_db, high_db):
    """Two equal tones on bins 4 and 5 with a cosine of each given level in dBc on bins 3 and 6."""
    steps = numpy.arange(POINTS)
    record = pair()
    for place, level in ((3, low_db), (6, high_db)):
        record = record + AMPLITUDE * 10 ** (level / 20) * numpy.cos(2 * numpy.pi * place * steps / POINTS + 0.7)
    return record


def log(record, bins=BINS):
    lines = [f"npoints = {len(record)}", f"first_bin = {bins[0]}", f"second_bin = {bins[1]}"]
    lines += [f"held_{point} = {float(value)!r}" for point, value in enumerate(record)]
    return "\n".join(lines) + "\n"


def run(folder):
    command = [sys.executable, "-m", "roavol.tone", "twotone", "--folder", str(folder), "--corner", "tt"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().split("\n"))}


def post(folder, text):
    (folder / "run.log").write_text(text)
    return run(folder)


@pytest.mark.parametrize("points, bins", [(32, (4, 5)), (64, (1, 9))])
def test_memoryless_cubic_matches_hand_calculation(tmp_path, points, bins):
    # Two tones of A through a1 x + a3 x^3: each IM3 product is 3/4 a3 A^3, against a1 A.
    a1, a3 = 1.0, -0.05
    x = pair(points, bins)
    result = post(tmp_path, log(a1 * x + a3 * x**3, bins))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = 20 * math.log10(0.75 * abs(a3) * AMPLITUDE**3 / (a1 * AMPLITUDE))
    assert list(found) == ["im3_dbc", "im3_low_dbc", "im3_high_dbc"]
    assert found["im3_dbc"] == pytest.approx(expected, abs=0.1)
    assert found["im3_low_dbc"] == pytest.approx(expected, abs=0.1)
    assert found["im3_high_dbc"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("low_db, high_db", [(-60.0, -70.0), (-70.0, -60.0)])
def test_worse_product_in_either_order(tmp_path, low_db, high_db):
    result = post(tmp_path, log(with_products(low_db, high_db)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["im3_dbc"] == pytest.approx(-60.0, abs=1e-3)
    assert found["im3_low_dbc"] == pytest.approx(low_db, abs=1e-3)
    assert found["im3_high_dbc"] == pytest.approx(high_db, abs=1e-3)


def test_bins_stated_in_either_order(tmp_path):
    record = with_products(-60.0, -70.0)
    forward = post(tmp_path, log(record, (4, 5)))
    backward = post(tmp_path, log(record, (5, 4)))
    assert forward.returncode == backward.returncode == 0, forward.stderr + backward.stderr
    assert forward.stdout == backward.stdout


@pytest.mark.parametrize("points, bins", [(16, (3, 5)), (16, (3, 4))])
def test_colliding_plan_fails(tmp_path, points, bins):
    result = post(tmp_path, log(pair(points, bins), bins))
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"with N = {points}" in result.stderr, result.stderr


@pytest.mark.parametrize("points, bins", [(32, (4, 5)), (64, (1, 9))])
def test_clear_plan_passes(tmp_path, points, bins):
    result = post(tmp_path, log(pair(points, bins) + 1e-4 * pair(points, bins) ** 3, bins))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("weaker", [0, 1])
@pytest.mark.parametrize("spread_db, passes", [(2.9, True), (3.1, False)])
def test_tone_spread_just_inside_and_past_the_limit(tmp_path, weaker, spread_db, passes):
    amplitudes = [AMPLITUDE, AMPLITUDE]
    amplitudes[weaker] = AMPLITUDE * 10 ** (-spread_db / 20)
    result = post(tmp_path, log(pair(amplitudes=amplitudes) + 1e-3 * pair() ** 3))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert result.returncode == 2
        assert "does not hold both tones" in result.stderr


def test_bench_defaults_are_the_short_form():
    text = (ROOT / "benches" / "twotone.sp").read_text()
    defaults = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    assert (defaults["npoints"], defaults["first_bin"], defaults["second_bin"]) == ("32", "4", "5")
    assert spectrum.check_plan(32, (4, 5)) == (3, 6)


@pytest.mark.parametrize("case, message", [
    ("missing_log", "run.log: cannot be read"),
    ("missing_point", "lacks held_5"),
    ("garbled_value", "held_2 is 'x0.1', not a number"),
    ("missing_bin", "does not state second_bin"),
    ("garbled_bin", "second_bin = 'five', not a number"),
    ("fractional_bin", "second_bin = 5.5, not a whole bin"),
    ("missing_count", "states the point count 0 times"),
    ("garbled_count", "states the point count 0 times"),
    ("one_tone", "do not both hold a tone"),
])
def test_missing_or_garbled_run_fails(tmp_path, case, message):
    record = pair() + 1e-3 * pair() ** 3
    text = log(record)
    if case == "missing_point":
        text = text.replace(f"held_5 = {float(record[5])!r}\n", "")
    elif case == "garbled_value":
        text = text.replace(f"held_2 = {float(record[2])!r}", "held_2 = x0.1")
    elif case == "missing_bin":
        text = text.replace("second_bin = 5\n", "")
    elif case == "garbled_bin":
        text = text.replace("second_bin = 5\n", "second_bin = five\n")
    elif case == "fractional_bin":
        text = text.replace("second_bin = 5\n", "second_bin = 5.5\n")
    elif case == "missing_count":
        text = text.replace(f"npoints = {POINTS}\n", "")
    elif case == "garbled_count":
        text = text.replace(f"npoints = {POINTS}\n", "npoints = 3x2\n")
    elif case == "one_tone":
        text = log(pair(amplitudes=(AMPLITUDE, 0.0)))
    if case != "missing_log":
        (tmp_path / "run.log").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr, result.stderr
