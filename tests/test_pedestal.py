from pathlib import Path

import pytest

from roavol import design, files, phase_step

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pedestal.sp"
FIGURES = ["ped_mv", "cm_step_mv", "hold_rise"]
UNITS = 256
CHARGE_C = 20e-15
CHARGE_START_S = 5.2e-9

# Largest parasitic of one top plate that the reading may include, as a share
# of the units' capacitance. The junctions and overlaps of the Vcm and cross
# switches on that plate are the bulk of it.
PARASITIC_MAX = 0.05


def run(folder, **parameters):
    deck = phase_step.sampler_deck(BENCH, (ROOT / "cells" / "sampler.spice").read_text(), "tt", parameters, folder)
    stdout, _ = phase_step.simulate(deck, folder, "pedestal")
    return files.stated(stdout, FIGURES, phase_step.RunError)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run(tmp_path_factory.mktemp("plain"), charge_start=CHARGE_START_S)


@pytest.mark.parametrize("charge", [CHARGE_C, -CHARGE_C], ids=["positive", "negative"])
def test_known_charge_moves_the_pedestal_by_q_over_c(tmp_path, plain, charge):
    # A charge Q into topp after both switches have opened moves topp by
    # Q / (C + Cp), with C the units at 2 fF/um2 over sides widened by 0.15 um.
    # Cp may lie between 0 and PARASITIC_MAX of C, so the window is 5 % wide and
    # a reading off by a factor of 2 or of the wrong sign falls outside it.
    size = design.cells(design.load(ROOT / "design" / "sampler.json"))["unitcap"]
    capacitance = UNITS * 2.0e-15 * (size["w"] + 0.15) * (size["l"] + 0.15)
    charged = run(tmp_path, charge=charge, charge_start=CHARGE_START_S)
    assert plain["hold_rise"] < CHARGE_START_S, plain
    move = (charged["ped_mv"] - plain["ped_mv"]) / 1000
    assert 1 / (capacitance * (1 + PARASITIC_MAX)) <= move / charge <= 1 / capacitance, (move, charge / capacitance)


def test_run_that_never_reaches_hold_fails(tmp_path):
    # The readout ends 100 ps after clk starts to fall, before hold rises.
    with pytest.raises(phase_step.RunError, match="hold_rise"):
        run(tmp_path, readout="100p")
