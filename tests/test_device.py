import argparse
import re
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import device, units

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
W, L = 10e-6, 0.15e-6
STEP = 0.01

# (vg, vb) of the fresh points: the centre, then gate and channel steps
POINTS = [(1.8, 0.5), (1.8 + STEP, 0.5), (1.8 - STEP, 0.5), (1.8, 0.5 + STEP), (1.8, 0.5 - STEP)]


@pytest.fixture(scope="module")
def table():
    return device.load("tt", W, L)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    # Small-signal drain-source conductance of separate drain and source, one .op a point
    library, _ = device.models("sky130A", "tt")
    lines = [
        "* fresh nfet_01v8 conductance at tt",
        f".lib {library} tt",
        ".temp 27",
        f"X1 d g s 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 {device.geometry(W)}",
        "vg g 0 1.8",
        "vs s 0 0.5",
        "vd d 0 dc 0.5 ac 1",
        ".control",
        "set num_threads=1",
    ]
    for index, (vg, vb) in enumerate(POINTS):
        lines += [
            f"alter vg dc = {vg}",
            f"alter vs dc = {vb}",
            f"alter vd dc = {vb}",
            "ac lin 1 1 1",
            f"let g{index} = -real(i(vd))",
            f'echo "g{index} = $&g{index}"',
        ]
    lines += [".endc", ".end"]
    folder = tmp_path_factory.mktemp("device_fresh")
    deck = folder / "fresh.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-b", str(deck)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^g(\d) = (\S+)$", result.stdout, re.MULTILINE))
    assert len(figures) == len(POINTS), result.stdout
    return [float(figures[str(index)]) for index in range(len(POINTS))]


def test_conductance_matches_fresh_op(table, fresh):
    assert abs(table.conductance(1.8, 0.5) / fresh[0] - 1) < 0.01, (table.conductance(1.8, 0.5), fresh[0])


def test_slopes_match_fresh_difference(table, fresh):
    gate = (fresh[1] - fresh[2]) / (2 * STEP)
    channel = (fresh[3] - fresh[4]) / (2 * STEP)
    assert abs(table.slope_gate(1.8, 0.5) / gate - 1) < 0.02, (table.slope_gate(1.8, 0.5), gate)
    assert abs(table.slope_channel(1.8, 0.5) / channel - 1) < 0.02, (table.slope_channel(1.8, 0.5), channel)


def test_curvature_matches_fresh_second_difference(table, fresh):
    second = (fresh[3] - 2 * fresh[0] + fresh[4]) / STEP**2
    assert abs(table.curvature(1.8, 0.5) / second - 1) < 0.03, (table.curvature(1.8, 0.5), second)


def test_capacitances_add_up_to_fresh_ac(table, tmp_path):
    # Drain and source on one node: its capacitance to the gate and body at 1 MHz
    library, _ = device.models("sky130A", "tt")
    deck = tmp_path / "capacitance.sp"
    deck.write_text("\n".join([
        "* fresh nfet_01v8 node capacitance at tt",
        f".lib {library} tt",
        ".temp 27",
        f"X1 n g n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 {device.geometry(W)}",
        "vg g 0 1.8",
        "vn n 0 dc 0.5 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let capacitance = -imag(i(vn)) / (2 * pi * 1e6)",
        'echo "capacitance = $&capacitance"',
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = float(re.search(r"^capacitance = (\S+)$", result.stdout, re.MULTILINE).group(1))
    total = table.drain_capacitance(1.8, 0.5) + table.source_capacitance(1.8, 0.5)
    assert abs(total / measured - 1) < 0.02, (total, measured)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="kit 'nokit' is not in PDK_ROOT .* sky130A"):
        device.extract("tt", W, L, folder=tmp_path, kit="nokit")


def test_unknown_corner_fails(tmp_path):
    known = "tt, ss_hot, ss_cold, ff_cold, sf_cold, sf_hot, fs_cold, fs_hot"
    with pytest.raises(device.DeviceError, match=f"corner 'typical' is not in .*known: {known}"):
        device.extract("typical", W, L, folder=tmp_path)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled", "not valid JSON"),
        ("missing_key", "grids.vth is missing"),
        ("wrong_shape", r"grids.gds has shape \(4, 3\), not \(4, 4\)"),
        ("nan", "grids.conductance holds NaN, not a finite number"),
    ],
)
def test_bad_record_fails(case, message):
    with pytest.raises(device.DeviceError, match=message):
        device.load("tt", W, L, file=CASES / f"device_{case}.json")


def test_missing_file_names_command(tmp_path):
    with pytest.raises(device.DeviceError, match="python -m roavol.device --corner tt --w 10u --l 0.15u"):
        device.load("tt", W, L, file=tmp_path / "nothing.json")


@pytest.mark.parametrize(
    "corner, w, l, message",
    [("ss_cold", W, L, "holds corner tt, not ss_cold"), ("tt", 20e-6, L, "holds w = 1e-05 m, not 2e-05 m"),
     ("tt", W, 0.18e-6, "holds l = 1.5e-07 m, not 1.8e-07 m")],
)
def test_other_record_fails(corner, w, l, message):
    with pytest.raises(device.DeviceError, match=message):
        device.load(corner, w, l, file=device.path("tt", W, L))


@pytest.mark.parametrize("vg, vb", [(2.10 + 1e-6, 0.5), (1.40 - 1e-6, 0.5), (1.8, 1.0 + 1e-6), (1.8, -1e-6)])
def test_point_outside_grid_fails(table, vg, vb):
    with pytest.raises(device.DeviceError, match="outside the grid"):
        table.conductance(vg, vb)


@pytest.mark.parametrize("vg, vb", [(2.10, 0.5), (1.40, 0.5), (1.8, 1.0), (1.8, 0.0)])
def test_point_on_grid_edge_passes(table, vg, vb):
    assert table.conductance(vg, vb) > 0


@pytest.mark.parametrize(
    "w, l, message",
    [(0.419e-6, L, "under the 0.42 um minimum width"), (W, 0.149e-6, "under the 0.15 um minimum length"),
     (10.0004e-6, L, "not a whole number of nanometres")],
)
def test_bad_size_fails(w, l, message):
    with pytest.raises(device.DeviceError, match=message):
        device.path("tt", w, l)


def test_size_at_limits_passes():
    assert device.path("tt", 0.42e-6, 0.15e-6).name == "tt_w420_l150.json"


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.15u", 0.15e-6), ("150n", 150e-9), ("1e-5", 1e-5),
                                         ("200f", 200e-15), ("100.3e6", 100.3e6), ("2meg", 2e6), ("1.5G", 1.5e9)])
def test_quantity_reads_spice_suffix(text, value):
    assert units.quantity(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["10x", "", "u", "1e999", "nan", "10 u"])
def test_garbled_quantity_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        units.quantity(text)


@pytest.mark.parametrize("args", [["--corner", "tt", "--w", "10x", "--l", "0.15u"],
                                  ["--corner", "typical", "--w", "10u", "--l", "0.15u"]])
def test_bad_command_line_fails(args):
    result = subprocess.run([sys.executable, "-m", "roavol.device", *args], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
