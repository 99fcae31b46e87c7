from pathlib import Path

import pytest

from roavol import corners, device


def test_unit_capacitance_matches_the_kit_formula(tmp_path):
    # cap_mim_m3_1 at tt: 2.0 fF/um2 on (w - 0.025) squared plus 0.19 fF/um on its perimeter
    measured = corners.unit_capacitance("tt", tmp_path)
    for side, value in zip(corners.SIDES_UM, measured):
        width = side - 0.025
        assert value == pytest.approx(2.0e-15 * width**2 + 0.19e-15 * 4 * width, rel=2e-3), side


def test_unit_capacitance_is_lower_at_the_noise_corner(tmp_path):
    nominal = corners.unit_capacitance("tt", tmp_path / "tt")
    low = corners.unit_capacitance(corners.NOISE_CORNER, tmp_path / "low")
    assert all(0.7 < a / b < 0.9 for a, b in zip(low, nominal)), (low, nominal)


def test_kit_mismatch_of_nfet_01v8():
    mismatch = corners.kit_mismatch()
    assert mismatch["vth_slope_v_um"] == pytest.approx(3.356e-3)
    assert mismatch["oxide_m"] == pytest.approx(4.148e-9)
    assert mismatch["geometry"] == pytest.approx([0.064, 0.992, 0.245, 0.965, 0.056, 0.999])


def fake_kit(tmp_path, monkeypatch, constants, fets):
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "continuous" / "models_global.spice").write_text(constants)
    (folder / "continuous" / "models_fet.spice").write_text(fets)
    monkeypatch.setattr(device, "models", lambda kit, process: (folder / "sky130.lib.spice", None))


def test_kit_without_the_slope_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 1e-3\n", "")
    with pytest.raises(corners.CornerError, match="no sw_mm_vth0 of nfet_01v8"):
        corners.kit_mismatch()


def test_kit_with_a_garbled_subcircuit_fails(tmp_path, monkeypatch):
    fets = f"{corners.SUBCIRCUIT}\n+ delvto = {{swx_vth*2}}\n+ toxe = 4.1e-9\n"
    fake_kit(tmp_path, monkeypatch, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3e-3\n", fets)
    with pytest.raises(corners.CornerError, match="no threshold shift or toxe"):
        corners.kit_mismatch()


def test_missing_layouts_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="run make layouts first"):
        corners.cell_sizes(tmp_path)


def test_missing_klayout_python_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(corners.CornerError, match="PYTHON_EXE is not set"):
        corners.cell_sizes(tmp_path)


def test_unreadable_layout_fails(tmp_path):
    if not Path(corners.os.environ.get("PYTHON_EXE", "")).is_file():
        pytest.fail("PYTHON_EXE does not name KLayout's Python")
    for cell in corners.CELLS:
        (tmp_path / f"{cell}.gds").write_text("not a layout")
    with pytest.raises(corners.CornerError, match="KLayout could not read the layouts"):
        corners.cell_sizes(tmp_path)
