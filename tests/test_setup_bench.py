import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("inp inn vcm vrefp vrefn topp topn clk " + " ".join(f"dp{index}" for index in range(8)) + " "
         + " ".join(f"dn{index}" for index in range(8)) + " vdd vss")

# Stub top plates: topn stays at 0.4 V and topp ramps by 0.2 V from 1.1 ns
START_S = 1.1e-9
STEP_V = 0.2
BAND_V = 0.5e-3
CLOCK_MIDDLE_S = 1.025e-9


def ramp(end, late=None):
    """Time and value pairs of topp, a ramp ending at end and an optional late step of (time, volts)."""
    points = [(0, 0.4), (START_S, 0.4), (end, 0.4 + STEP_V)]
    if late:
        time, step = late
        points += [(time, 0.4 + STEP_V), (time + 10e-12, 0.4 + STEP_V + step)]

    # flat to the end, since a behavioural pwl goes on along its last segment
    points.append((1e-6, points[-1][1]))
    return ", ".join(f"{time:.4g}, {value:.6g}" for time, value in points)


def stub(first, second, late=None):
    """A sampler whose topp settles at first in the run with inp high and at second with inp low."""
    return (f".subckt sampler {PORTS}\n"
            f"btopp topp vss v = v(inp) > 0.4 ? pwl(time, {ramp(first, late)}) : pwl(time, {ramp(second, late)})\n"
            "vtopn topn vss 0.4\n"
            ".ends\n")


def run(tmp_path, subcircuit):
    body = (ROOT / "benches" / "setup.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "setup.sp"
    deck.write_text("* set-up bench on a stub\n.param vdd = 1.8\n" + subcircuit + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = re.findall(r"^setup_ps = (\S+)$", result.stdout, re.MULTILINE)
    return float(figures[0]) if figures else None, result.stdout


def expected_ps(end):
    # last entry into the band on a linear ramp
    return (end - (end - START_S) * BAND_V / STEP_V - CLOCK_MIDDLE_S) * 1e12


@pytest.mark.parametrize("first, second", [(2.5e-9, 2.2e-9), (2.2e-9, 2.5e-9)])
def test_later_run_in_either_order(tmp_path, first, second):
    setup, _ = run(tmp_path, stub(first, second))
    assert setup == pytest.approx(expected_ps(2.5e-9), abs=2.0)


@pytest.mark.parametrize("step, settles_on_ramp", [(0.45e-3, True), (0.55e-3, False)])
def test_late_step_just_inside_and_past_the_band(tmp_path, step, settles_on_ramp):
    setup, _ = run(tmp_path, stub(1.5e-9, 1.5e-9, late=(3e-9, step)))
    if settles_on_ramp:
        # the band sits about the final value, 0.45 mV past the ramp's end, within one time step
        assert setup == pytest.approx(expected_ps(1.5e-9), abs=5.0)
    else:
        # last entry at the late step, 3 ns
        assert setup == pytest.approx((3e-9 - CLOCK_MIDDLE_S) * 1e12, abs=5.0)


def test_top_plates_still_moving_print_no_figure(tmp_path):
    # the ramp of the second run ends 0.5 ns before the record, inside its quiet time
    setup, output = run(tmp_path, stub(1.5e-9, 4.5e-9))
    assert setup is None
    assert "did not settle in 1 of the two runs" in output
