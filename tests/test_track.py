import itertools
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import track

ROOT = Path(__file__).resolve().parent.parent
VALUES = {"bw_centre_mhz": 610.5, "bw_plus_mhz": 499.9, "bw_minus_mhz": 520.0}


def text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("order", list(itertools.permutations(VALUES.values())))
def test_least_bandwidth_in_every_order(order):
    values = dict(zip(track.READINGS, order))
    result = track.least("corner_hz = 1e9\n" + text(values))
    assert result["bw_mhz"] == 499.9
    assert values[result["level"]] == 499.9


def test_command_prints_the_least(tmp_path):
    (tmp_path / "run.log").write_text(text(VALUES))
    result = subprocess.run([sys.executable, "-m", "roavol.track", "--folder", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bw_mhz = 499.9000\n"


@pytest.mark.parametrize("log, message", [
    ("bw_centre_mhz = 610\nbw_plus_mhz = 500\n", "does not state bw_minus_mhz"),
    ("bw_centre_mhz = 610\nbw_plus_mhz = 5x0\nbw_minus_mhz = 520\n", "bw_plus_mhz = '5x0', not a number"),
    ("bw_centre_mhz = 610\nbw_plus_mhz = nan\nbw_minus_mhz = 520\n", "bw_plus_mhz = nan, not a finite number"),
    ("bw_centre_mhz = 610\nbw_plus_mhz = 0\nbw_minus_mhz = 520\n", "bw_plus_mhz = 0, not a positive"),
    ("bw_centre_mhz = 610\nbw_centre_mhz = 600\nbw_plus_mhz = 500\nbw_minus_mhz = 520\n", "bw_centre_mhz twice"),
])
def test_missing_or_garbled_log_fails(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    result = subprocess.run([sys.executable, "-m", "roavol.track", "--folder", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr

