import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import design

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SHIPPED = ROOT / "design" / "sampler.json"

# The plan's starting sizes, on which the tests below state each expected value
PLAN = CASES / "design_plan.json"
PLAN_ARGUMENT = "tests/cases/design_plan.json"


def run(*args):
    return subprocess.run([sys.executable, "-m", "roavol.design", *map(str, args)], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize(
    "case, message",
    [
        ("width_under_min", "input_switch.w_um is 0.419 um, under the 0.42 um minimum width of nfet_01v8"),
        ("length_under_min", "vcm_switch.l_um is 0.149 um, under the 0.15 um minimum length"),
        ("cap_under_min", "unit_cap.w_um is 0.999 um, under the 1 um minimum side"),
        ("cap_over_max", "unit_cap.l_um is 30.001 um, over the 30 um maximum side"),
        ("fall_zero", "clock.fall_ps is 0 ps, not positive"),
        ("skew_zero", "clock.skew_ps is 0 ps, not positive"),
        ("finger_under_min", "layout.finger_w_max_um is 0.419 um, under the 0.42 um"),
        ("driver_under_min", "bit_driver.w_um is 0.419 um, under the 0.42 um minimum width of nfet_01v8"),
        ("logic_under_min", "logic.wp_um is 0.419 um, under the 0.42 um minimum width of pfet_01v8"),
        ("delay_under_min", "clock_generator.delay_l_um is 0.149 um, under the 0.15 um minimum length"),
        ("length_off_grid", "clock_generator.delay_l_um is 0.185 um, off the 10 nm grid that transistors are drawn on"),
        ("path_negative", "paths.trunk_ohm is -0.001 ohm, negative"),
        ("missing_key", "cross_switch.l_um is missing"),
        ("missing_section", "clock is missing"),
        ("unknown_key", "input_switch.w_umm is an unknown key"),
        ("width_string", 'input_switch.w_um is "40", not a finite number'),
        ("width_boolean", "vcm_switch.w_um is true, not a finite number"),
        ("width_null", "cross_switch.w_um is null, not a finite number"),
        ("width_nan", "input_switch.w_um is NaN, not a finite number"),
        ("width_infinite", "input_switch.w_um is Infinity, not a finite number"),
        ("garbled", "not valid JSON"),
    ],
)
def test_bad_design_fails(case, message):
    path = CASES / f"design_{case}.json"
    with pytest.raises(design.DesignError) as error:
        design.load(path)
    assert str(error.value).startswith(f"{path}: {message}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="nothing.json: cannot be read"):
        design.load(tmp_path / "nothing.json")


def test_values_at_limits_pass():
    loaded = design.load(CASES / "design_at_limits.json")
    assert loaded.input_switch.w_um == 0.42
    assert design.cells(loaded)["vcm_switch"] == {"w": 0.42, "wf": 0.42, "nf": 1, "l": 0.15}


def test_shipped_design_loads():
    loaded = design.load(SHIPPED)
    assert loaded.about.startswith("Sizes of the differential bottom-plate sampler")
    assert loaded.layout.finger_w_max_um == 5.0


def test_plan_design_loads():
    loaded = design.load(PLAN)
    assert loaded.input_switch == design.Size(w_um=60.0, l_um=0.15)


def test_input_switch_widths():
    widths = design.input_switch_widths(design.load(PLAN))
    assert list(widths) == ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "term"]
    assert widths["b7"] == 30.0
    assert widths["b2"] == 0.9375
    assert widths["b0"] == widths["term"] == 0.42


def test_fingers():
    loaded = design.load(PLAN)
    assert design.fingers(20.0, loaded) == (4, 5.0)
    assert design.fingers(0.42, loaded) == (1, 0.42)
    assert design.fingers(5.001, loaded) == (2, 2.5)


def test_fingers_under_min_width_fail():
    narrow = dataclasses.replace(design.load(PLAN), layout=design.Layout(finger_w_max_um=0.5))
    with pytest.raises(design.DesignError, match="splits into 2 fingers of 0.3 um"):
        design.fingers(0.6, narrow)


def test_cells():
    table = design.cells(design.load(PLAN))
    assert table["unitcap"] == {"w": 1.8, "l": 1.8}
    assert table["input_switch_msb"] == {"w": 30.0, "wf": 5.0, "nf": 6, "l": 0.15}
    assert table["cross_switch"] == {"w": 20.0, "wf": 5.0, "nf": 4, "l": 0.15}


def test_command_line_tcl(tmp_path):
    out = tmp_path / "magic" / "design.tcl"
    result = run(PLAN_ARGUMENT, "--tcl", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "# Generated from tests/cases/design_plan.json by roavol.design. Do not edit."
    assert "dict set design input_switch_msb nf 6" in lines
    assert len(lines) == 1 + 14


def test_command_line_json():
    result = run("design/sampler.json", "--json")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == design.cells(design.load(SHIPPED))


def test_command_line_bad_file_exits_2():
    result = run(CASES / "design_width_under_min.json", "--json")
    assert result.returncode == 2
    assert result.stderr.startswith("design error: ")
    assert "input_switch.w_um" in result.stderr


def test_contact_resistance_matches_hand_calculation():
    # 250 ohm um on each terminal over the 60.37125 um of one side's input
    # switches, plus half of the cross switch (25 ohm) beside two Vcm switches
    # in series (50 ohm)
    loaded = design.load(PLAN)
    assert sum(design.input_switch_widths(loaded).values()) == pytest.approx(60.37125)
    assert design.contact_ohm(loaded) == pytest.approx(500 / 60.37125 + 0.5 * 25 * 50 / 75, rel=1e-9)


def test_command_line_spice(tmp_path):
    out = tmp_path / "bench" / "sampler.spice"
    result = run(PLAN_ARGUMENT, "--spice", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "* Generated from tests/cases/design_plan.json by roavol.design. Do not edit."
    assert lines[1:] == [".param contact_ohm = 16.6154", ".param trunk_ohm = 5", ".param top_ohm = 5"]
