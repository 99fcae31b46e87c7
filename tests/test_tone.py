import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from roavol import device, tone

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POINTS = 16
TONE_BIN = 3


def polynomial(a1, a2, a3, amplitude=0.4, points=POINTS, tone_bin=TONE_BIN, phase=0.3):
    x = amplitude * numpy.cos(2 * numpy.pi * tone_bin * numpy.arange(points) / points + phase)
    return a1 * x + a2 * x**2 + a3 * x**3


def with_spurs(levels, points=POINTS, tone_bin=TONE_BIN):
    """A record with a unit tone and a cosine of each given level in dBc on its bin."""
    n = numpy.arange(points)
    record = numpy.cos(2 * numpy.pi * tone_bin * n / points)
    for place, level in levels.items():
        record = record + 10 ** (level / 20) * numpy.cos(2 * numpy.pi * place * n / points + 0.7)
    return record


def log(differential, side_p, side_n, stated=None):
    lines = [f"npoints = {len(differential)}"]
    for name, value in (stated or {"tone_bin": TONE_BIN, "vcm_v": 0.4, "swing_top_v": 0.6, "input_peak_v": 0.4}).items():
        lines.append(f"{name} = {value}")
    for point in range(len(differential)):
        lines += [f"held_{point} = {float(differential[point])!r}", f"side_p_{point} = {float(side_p[point])!r}",
                  f"side_n_{point} = {float(side_n[point])!r}"]
    return "\n".join(lines) + "\n"


def ramp(start_ps, fall_ps=100.0, vdd=1.8, step_ps=1.0, stop_ps=2000.0):
    time = numpy.arange(0, stop_ps + step_ps / 2, step_ps)
    return time * 1e-12, numpy.clip(vdd * (1 - (time - start_ps) / fall_ps), 0, vdd)


def edges_file(path, vcm_start_ps, input_start_ps, fall_ps=100.0):
    time, vcm = ramp(vcm_start_ps, fall_ps)
    _, gate_input = ramp(input_start_ps, fall_ps)
    rows = [f"{t:.6e} {a:.6e} {t:.6e} {b:.6e}" for t, a, b in zip(time, vcm, gate_input)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(folder, bench="tone", corner="tt"):
    command = [sys.executable, "-m", "roavol.tone", bench, "--folder", str(folder), "--corner", corner]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().split("\n"))}


def test_memoryless_polynomial_matches_hand_calculation(tmp_path):
    # A cos through a1 x + a2 x^2 + a3 x^3: the fundamental is a1 A + 3/4 a3 A^3,
    # the second harmonic a2 A^2 / 2 and the third a3 A^3 / 4.
    a1, a2, a3, amplitude = 1.0, 0.01, -0.02, 0.4
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude**3
    hd2 = 20 * math.log10(a2 * amplitude**2 / 2 / abs(fundamental))
    hd3 = 20 * math.log10(abs(a3) * amplitude**3 / 4 / abs(fundamental))
    record = polynomial(a1, a2, a3, amplitude)
    (tmp_path / "run.log").write_text(log(record, record, -record))
    edges_file(tmp_path / "edges.txt", 1000, 1200)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hd2_db"] == pytest.approx(hd2, abs=0.01)
    assert found["hd3_db"] == pytest.approx(hd3, abs=0.01)
    assert found["sfdr_db"] == pytest.approx(-max(hd2, hd3), abs=0.01)
    assert found["hd2_side_db"] == pytest.approx(hd2, abs=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(abs(fundamental) / amplitude), abs=0.001)


def test_empty_harmonic_bin_prints_finite_floor(tmp_path):
    record = polynomial(1.0, 0.0, -0.02)
    (tmp_path / "run.log").write_text(log(record, record, -record))
    edges_file(tmp_path / "edges.txt", 1000, 1200)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hd2_db"] == -300.0
    assert math.isfinite(found["sfdr_db"])


@pytest.mark.parametrize("levels, bin_", [({5: -60.0, 6: -70.0}, 5), ({5: -70.0, 6: -60.0}, 6)])
def test_sfdr_takes_largest_spur_in_either_order(levels, bin_):
    result = tone.sfdr(with_spurs(levels), TONE_BIN)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=1e-6)
    assert result["spur_bin"] == bin_


def test_sfdr_counts_the_half_rate_bin_once():
    result = tone.sfdr(with_spurs({8: -60.0}), TONE_BIN)
    assert result["spur_bin"] == 8
    # A cosine at N/2 with phase 0.7 keeps cos(0.7) of its amplitude in the real bin.
    assert result["sfdr_db"] == pytest.approx(60.0 - 20 * math.log10(math.cos(0.7)), abs=1e-6)


def test_record_with_only_a_harmonic_fails():
    # The sine is zero at n = 0, so only the record's peak sets the rounding level of the empty tone bin.
    record = 0.4 * numpy.sin(2 * numpy.pi * 2 * TONE_BIN * numpy.arange(POINTS) / POINTS)
    with pytest.raises(tone.ToneError, match="holds no tone"):
        tone.sfdr(record, TONE_BIN)


@pytest.mark.parametrize("first, second, side", [(0.01, 0.003, "p"), (0.003, 0.01, "n")])
def test_side_takes_larger_hd2_in_either_order(first, second, side):
    records = {"p": polynomial(1.0, first, 0.0), "n": polynomial(1.0, second, 0.0)}
    result = tone.worst_side(records, TONE_BIN)
    assert result["side"] == side
    assert result["hd2_side_db"] == pytest.approx(20 * math.log10(max(first, second) * 0.4 / 2), abs=0.01)


def test_edge_gap_matches_hand_calculation():
    # Linear falls of 1.8 V in 100 ps from 1000 and 1200 ps. Each gate crosses
    # its level l at start + (1.8 - l) / 1.8 * 100 ps.
    table = device.load("tt", tone.TABLE_W, tone.TABLE_L)
    level_vcm = 0.4 + table.threshold(1.8, 0.4)
    level_input = 0.6 + table.threshold(1.8, 0.6)
    expected = (1200 + (1.8 - level_input) / 1.8 * 100) - (1000 + (1.8 - level_vcm) / 1.8 * 100)
    time, vcm = ramp(1000)
    _, gate_input = ramp(1200)
    gap = tone.edge_gap({"time": time, "gate_vcm": vcm, "gate_input": gate_input}, "tt", 0.4, 0.6)
    assert gap == pytest.approx(expected, abs=0.01)
    assert 150 < gap < 200


def test_edge_gap_reads_negative_when_the_order_is_reversed():
    time, early = ramp(1000)
    _, late = ramp(1200)
    clean = tone.edge_gap({"time": time, "gate_vcm": early, "gate_input": late}, "tt", 0.4, 0.6)
    reversed_order = tone.edge_gap({"time": time, "gate_vcm": late, "gate_input": early}, "tt", 0.4, 0.6)
    assert clean > 0 > reversed_order


def test_edge_that_never_crosses_fails():
    time, vcm = ramp(1000)
    held = numpy.full_like(time, 1.8)
    with pytest.raises(tone.ToneError, match="gate_input never falls through"):
        tone.edge_gap({"time": time, "gate_vcm": vcm, "gate_input": held}, "tt", 0.4, 0.6)


def test_unknown_corner_fails():
    time, vcm = ramp(1000)
    with pytest.raises(tone.ToneError, match="nokit"):
        tone.edge_gap({"time": time, "gate_vcm": vcm, "gate_input": vcm}, "nokit", 0.4, 0.6)


def test_clock_figures_match_hand_calculation():
    # 90 % to 10 % of a linear 100 ps fall is 80 ps, and the half-supply points are 200 ps apart.
    time, vcm = ramp(1000)
    _, gate_input = ramp(1200)
    found = tone.clock_figures({"time": time, "gate_vcm": vcm, "gate_input": gate_input}, 1.8)
    assert found["fall_vcm_ps"] == pytest.approx(80.0, abs=0.01)
    assert found["fall_input_ps"] == pytest.approx(80.0, abs=0.01)
    assert found["skew_ps"] == pytest.approx(200.0, abs=0.01)


def test_clock_bench_output(tmp_path):
    (tmp_path / "run.log").write_text("vcm_v = 0.4\nswing_top_v = 0.6\nvdd_v = 1.8\n")
    edges_file(tmp_path / "edges.txt", 1000, 1300, fall_ps=150.0)
    result = run(tmp_path, bench="clock")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["fall_vcm_ps"] == pytest.approx(120.0, abs=0.01)
    assert found["skew_ps"] == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("missing_log", "run.log: cannot be read"),
    ("missing_edges", "edges.txt: cannot be read"),
    ("garbled_value", "held_2 is 'x0.1', not a number"),
    ("missing_point", "lacks held_5"),
    ("missing_side", "lacks side_n_0"),
    ("missing_level", "does not state swing_top_v"),
    ("infinite_level", "vcm_v = inf, not a finite number"),
    ("garbled_edges", "line 3: not a row of numbers"),
    ("short_edges", "not 4 finite numbers"),
    ("flat_record", "holds no tone above rounding"),
])
def test_missing_or_garbled_run_fails(tmp_path, case, message):
    record = polynomial(1.0, 0.01, -0.02)
    text = log(record, record, -record)
    edges = edges_file(tmp_path / "edges.txt", 1000, 1200)
    if case == "garbled_value":
        text = text.replace(f"held_2 = {float(record[2])!r}", "held_2 = x0.1")
    elif case == "missing_point":
        text = text.replace(f"held_5 = {float(record[5])!r}\n", "")
    elif case == "missing_side":
        text = text.replace(f"side_n_0 = {float(-record[0])!r}\n", "")
    elif case == "missing_level":
        text = text.replace("swing_top_v = 0.6\n", "")
    elif case == "infinite_level":
        text = text.replace("vcm_v = 0.4\n", "vcm_v = inf\n")
    elif case == "garbled_edges":
        lines = edges.read_text().split("\n")
        lines[2] = "1.0e-12 0.5 garbage 1.8"
        edges.write_text("\n".join(lines))
    elif case == "short_edges":
        edges.write_text(edges.read_text().replace("\n", " 0.0\n", 1))
    elif case == "flat_record":
        flat = numpy.full(POINTS, 0.2)
        text = log(flat, flat, flat)
    elif case == "missing_edges":
        edges.unlink()
    if case != "missing_log":
        (tmp_path / "run.log").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr, result.stderr


def test_run_without_folder_or_corner_fails(tmp_path):
    command = [sys.executable, "-m", "roavol.tone", "tone", "--folder", str(tmp_path)]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 2
    assert "folder and corner are needed" in result.stderr


def test_narrowest_input_switch_moves_the_edge_gap_by_little(tmp_path):
    # edge_gap_ps takes the threshold of a 10 um device. The 0.42 um input
    # switches turn off at a higher gate level, which shortens their gap by the
    # threshold difference over the gate slope of a 100 ps fall at ss_cold.
    from roavol import phase_step
    deck = phase_step.header("ss_cold") + """
xnarrow d g s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xwide d g s 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
vg g 0 {vdd}
vs s 0 0.6
vd d 0 0.6
.control
set num_threads=1
op
print @m.xnarrow.msky130_fd_pr__nfet_01v8[vth] @m.xwide.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
"""
    stdout, _ = phase_step.simulate(deck, tmp_path, "threshold")
    narrow, wide = (float(value) for value in re.findall(r"\[vth\] = (\S+)", stdout))
    table = device.load("ss_cold", tone.TABLE_W, tone.TABLE_L)
    assert table.threshold(1.62, 0.6) == pytest.approx(wide, abs=0.01)
    slope = 0.8 * 1.62 / 100.0
    assert 0 < (narrow - wide) / slope < 10.0
