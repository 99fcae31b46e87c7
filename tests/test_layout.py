import shutil
from pathlib import Path

from layout_tools import draw

ROOT = Path(__file__).resolve().parent.parent


def copy_layout(tmp_path, design_lines=None):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    if design_lines is not None:
        (tmp_path / "build" / "design").mkdir(parents=True)
        (tmp_path / "build" / "design" / "sampler.tcl").write_text("\n".join(design_lines) + "\n")
    return tmp_path


def switch(wf, nf):
    return [f"dict set design vcm_switch {key} {value}" for key, value in [("w", wf * nf), ("wf", wf), ("nf", nf), ("l", 0.15)]]


def test_switch_is_drawn(tmp_path):
    root = copy_layout(tmp_path, switch(0.94, 3))
    result = draw(root, "vcm_switch")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (root / "build" / "gds" / "vcm_switch.gds").stat().st_size > 0


def test_narrow_fingers_fail(tmp_path):
    root = copy_layout(tmp_path, switch(0.935, 2))
    result = draw(root, "vcm_switch")
    assert result.returncode == 1
    assert "finger width 0.935 um is under the 0.94 um" in result.stderr
    assert not (root / "build" / "gds" / "vcm_switch.gds").exists()


def test_missing_design_fails(tmp_path):
    root = copy_layout(tmp_path)
    result = draw(root, "unitcap")
    assert result.returncode == 1
    assert "layout error" in result.stderr


def placement_lines(edit):
    lines = (ROOT / "layout" / "cdac_placement.txt").read_text().splitlines()
    return [edit(line) if index == 5 else line for index, line in enumerate(lines)]


def unit(side):
    return [f"dict set design unitcap {key} {side}" for key in ("w", "l")]


def test_cdac_is_drawn(tmp_path):
    root = copy_layout(tmp_path, unit(1.435))
    result = draw(root, "cdac")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (root / "build" / "gds" / "cdac.gds").stat().st_size > 0


def test_cdac_with_a_dummy_inside_fails(tmp_path):
    root = copy_layout(tmp_path, unit(1.435))
    lines = placement_lines(lambda line: line.replace("b7   ", "dummy", 1))
    (root / "layout" / "cdac_placement.txt").write_text("\n".join(lines) + "\n")
    result = draw(root, "cdac")
    assert result.returncode == 1
    assert "dummies must fill the ring and only the ring" in result.stderr


def test_cdac_with_a_short_row_fails(tmp_path):
    root = copy_layout(tmp_path, unit(1.435))
    lines = placement_lines(lambda line: line.rsplit(" ", 1)[0])
    (root / "layout" / "cdac_placement.txt").write_text("\n".join(lines) + "\n")
    result = draw(root, "cdac")
    assert result.returncode == 1
    assert "the table is not square" in result.stderr
