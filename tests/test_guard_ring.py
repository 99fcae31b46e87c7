import subprocess
from pathlib import Path

import pytest

from layout_tools import klayout_python

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "tools" / "guard_ring.py"
WRITER = ROOT / "tests" / "cases" / "guard_ring_layouts.py"
CDAC = ROOT / "build" / "gds" / "cdac.gds"
SAMPLER = ROOT / "build" / "gds" / "sampler.gds"

TAP = "guard ring: the p+ tap ring is open or missing"
LI1 = "guard ring: li1 does not close over the tap ring"
MET1 = "guard ring: met1 does not close over the ring"

FAILING = [
    ("gap", TAP),
    ("ntap", TAP),
    ("nwell", TAP),
    ("device_over_edge", TAP),
    ("device_outside", TAP),
    ("li1_gap", LI1),
    ("no_li", LI1),
    ("met1_gap", MET1),
    ("no_met1", MET1),
    ("no_licon", "guard ring: no licon1 cuts"),
    ("no_mcon", "guard ring: no mcon cuts"),
    ("no_vss", "guard ring: the ring's met1 is not labelled vss"),
    ("vss_off_ring", "guard ring: the ring's met1 is not labelled vss"),
    ("no_device", "guard ring: no device"),
]


def run(gds, *arguments):
    command = [klayout_python("run the guard-ring check"), str(CHECK), str(gds), *arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    result = subprocess.run([klayout_python("run the guard-ring check"), str(WRITER), str(folder)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name, width", [("closed", "0.450"), ("closed_mos", "0.450"), ("device_at_edge", "0.500")])
def test_closed_ring_passes(layouts, name, width):
    result = run(layouts / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"cell {name}"
    assert lines[-1] == "guard ring: pass"
    assert "devices 1" in lines
    assert f"smallest ring width {width} um" in result.stdout
    assert "ring box -5.000 -5.000 5.000 5.000 um" in result.stdout
    assert "cuts on the ring: licon1 68, mcon 68" in result.stdout


@pytest.mark.parametrize("name", ["nested", "nested_inner_first"])
def test_innermost_ring_is_judged(layouts, name):
    result = run(layouts / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ring box -3.000 -3.000 3.000 3.000 um" in result.stdout
    assert "cuts on the ring: licon1 36, mcon 36" in result.stdout


def test_pin_label_names_the_ring(layouts):
    result = run(layouts / "pin_label.gds")
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name, message", FAILING)
def test_broken_ring_fails(layouts, name, message):
    result = run(layouts / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith(message), result.stdout


def test_several_top_cells_need_a_cell(layouts):
    result = run(layouts / "two_tops.gds")
    assert result.returncode == 2
    assert "2 top cells" in result.stderr
    named = run(layouts / "two_tops.gds", "--cell", "two_tops")
    assert named.returncode == 0, named.stdout + named.stderr


def test_unknown_cell_fails(layouts):
    result = run(layouts / "closed.gds", "--cell", "cdac")
    assert result.returncode == 2
    assert "no cell cdac" in result.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nBGNLIB\nthis is not a GDS stream\n")
    result = run(garbled)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_layout_fails(layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((layouts / "closed.gds").read_bytes()[:400])
    result = run(truncated)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no file" in result.stderr


def test_bad_arguments_fail(layouts):
    result = run(layouts / "closed.gds", "--ring", "vss")
    assert result.returncode == 2


# the array's ring and the one around the whole block
@pytest.mark.parametrize("gds, cell", [(CDAC, "cdac"), (SAMPLER, "sampler")])
def test_built_cell_passes(gds, cell):
    if not gds.is_file():
        pytest.fail(f"no {gds.relative_to(ROOT)}; run make build first")
    result = run(gds, "--cell", cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "guard ring: pass"
