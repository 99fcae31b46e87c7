import itertools
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import design, files, pedestal, phase_step

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pedestal.sp"
FIGURES = [*pedestal.READINGS, "cm_step_mv", "hold_rise"]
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
    for reading in pedestal.READINGS:
        move = (charged[reading] - plain[reading]) / 1000
        assert 1 / (capacitance * (1 + PARASITIC_MAX)) <= move / charge <= 1 / capacitance, \
            (reading, move, charge / capacitance)


def test_run_that_never_reaches_hold_fails(tmp_path):
    # The readout ends 100 ps after clk starts to fall, before hold rises.
    with pytest.raises(phase_step.RunError, match="hold_rise"):
        run(tmp_path, readout="100p")


# reading of the level farthest from zero
def log(values):
    return "".join(f"{name} = {value}\n" for name, value in zip(pedestal.READINGS, values))


@pytest.mark.parametrize("order", list(itertools.permutations([-1.46, 0.99, 0.52])))
def test_farthest_negative_level_in_every_order(order):
    result = pedestal.farthest("hold_rise = 4.4e-09\n" + log(order))
    assert result["ped_mv"] == -1.46
    assert result["level"] == pedestal.READINGS[order.index(-1.46)]


@pytest.mark.parametrize("order", list(itertools.permutations([1.46, -0.99, -0.52])))
def test_farthest_positive_level_in_every_order(order):
    result = pedestal.farthest(log(order))
    assert result["ped_mv"] == 1.46
    assert result["level"] == pedestal.READINGS[order.index(1.46)]


def test_tie_goes_to_the_lower_level():
    assert pedestal.farthest(log([0.5, 1.2, -1.2]))["level"] == "ped_zero_mv"
    assert pedestal.farthest(log([-1.2, 0.5, 1.2]))["level"] == "ped_fs_minus_mv"


def test_command_prints_the_farthest(tmp_path):
    (tmp_path / "run.log").write_text(log([-0.4, 0.9, -1.25]))
    result = subprocess.run([sys.executable, "-m", "roavol.pedestal", "--folder", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ped_mv = -1.25\n"


@pytest.mark.parametrize("text, message", [
    ("ped_fs_minus_mv = -1.4\nped_fs_plus_mv = 0.5\n", "does not state ped_zero_mv"),
    ("ped_fs_minus_mv = -1.4\nped_zero_mv = -1.0\n", "does not state ped_fs_plus_mv"),
    ("ped_fs_minus_mv = -1.4\nped_zero_mv = 1.o\nped_fs_plus_mv = 0.5\n", "ped_zero_mv = '1.o', not a number"),
    ("ped_fs_minus_mv = nan\nped_zero_mv = -1.0\nped_fs_plus_mv = 0.5\n", "ped_fs_minus_mv = nan, not a finite"),
    ("ped_fs_minus_mv = -1.4\nped_zero_mv = -1.0\nped_zero_mv = -0.9\nped_fs_plus_mv = 0.5\n",
     "ped_zero_mv twice"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(pedestal.PedestalError, match=message):
        pedestal.farthest(text)
