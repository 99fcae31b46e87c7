import dataclasses
import json
import math
from pathlib import Path

import pytest

from roavol import design, noise, phase_step, size, track

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sampler.json"


@pytest.fixture(scope="module")
def context():
    return size.context_of(design.load(DESIGN))


@pytest.fixture(scope="module")
def start():
    return size.start_point(design.load(DESIGN))


@pytest.fixture(scope="module")
def measured():
    """The design point on which the corner file was measured."""
    raw = json.loads(size.PARAMETERS.read_text())["design"]
    return size.Point(raw["input_switch_w_um"], raw["vcm_switch_w_um"], raw["cross_switch_w_um"], 0.15,
                      raw["unit_w_um"], raw["fall_ps"], raw["skew_ps"])


def passing(row_list, corners=("tt", "ss_cold")):
    """Predictions that meet every row with room to spare at each corner."""
    figures = {"sfdr_db": 70.0, "im3_dbc": -80.0, "bw_mhz": 900.0, "vn_uvrms": 60.0, "ped_low_mv": -0.1,
               "ped_high_mv": 0.1, "edge_gap_ps": 100.0, "common_mode": 0.5}
    return {corner: dict(figures) for corner in corners}


# worst case
@pytest.mark.parametrize("values", [{"tt": 61.0, "ss_cold": 55.0}, {"ss_cold": 55.0, "tt": 61.0}])
def test_worst_of_a_minimum_is_the_least_in_either_order(values):
    assert size.worst(values, "min") == ("ss_cold", 55.0)


@pytest.mark.parametrize("values", [{"tt": 61.0, "sf_hot": 66.0}, {"sf_hot": 66.0, "tt": 61.0}])
def test_worst_of_a_maximum_is_the_greatest_in_either_order(values):
    assert size.worst(values, "max") == ("sf_hot", 66.0)


def test_check_takes_the_worst_corner_of_each_row(context):
    predictions = passing(context.row_list)
    predictions["ss_cold"]["sfdr_db"] = 57.0
    predictions["tt"]["vn_uvrms"] = 90.0
    checks = {(item.row, item.bound): item for item in size.check(predictions, context.row_list)}
    assert (checks["sfdr", "min"].corner, checks["sfdr", "min"].value) == ("ss_cold", 57.0)
    assert (checks["noise", "max"].corner, checks["noise", "max"].value) == ("tt", 90.0)


def test_worst_of_no_corner_fails():
    with pytest.raises(size.SizeError, match="no corner"):
        size.worst({}, "min")


# limits with their margins
def bounds(context):
    return [(row, bound) for row in context.row_list for bound in size.bounds_of(row)]


def figure_of(row, bound):
    return (size.OWN_FIGURES.get(row.name) or size.FIGURES[row.figure])[bound]


@pytest.mark.parametrize("index", range(8))
@pytest.mark.parametrize("past", [True, False])
def test_just_past_each_limit_fails_and_just_inside_passes(context, index, past):
    row, bound = bounds(context)[index]
    required = row.required(bound)
    step = 1e-3 * max(abs(required), 1.0)
    outward = -1 if bound == "min" else 1
    predictions = passing(context.row_list)
    predictions["ss_cold"][figure_of(row, bound)] = required + outward * step * (1 if past else -1)
    failing = [(item.row, item.bound) for item in size.check(predictions, context.row_list) if not item.passed]
    assert failing == ([(row.name, bound)] if past else [])


def test_every_bound_is_tested(context):
    assert len(bounds(context)) == 8


def test_margins_of_the_rows(context):
    required = {(row.name, bound): row.required(bound) for row, bound in bounds(context)}
    assert required == {("sfdr", "min"): 58.0, ("im3", "max"): -58.0, ("bandwidth", "min"): 600.0,
                        ("noise", "max"): 102.0, ("pedestal", "min"): -1.7, ("pedestal", "max"): 1.7,
                        ("edge_gap", "min"): 0.0, ("common_mode", "max"): 1.0}


# path budget of design review A3
@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_path_budget_just_past_its_limit_fails(context, corner):
    limit = size.path_limit(size.PLAN, context, corner)
    assert limit > 0
    required = next(row for row in context.row_list if row.name == "bandwidth").required("min")
    for step, holds in ((0.01, False), (-0.01, True)):
        changed = dataclasses.replace(context, trunk_ohm=limit + step)
        bandwidth = size.predict(size.PLAN, changed, corner, distortion=False)["bw_mhz"]
        assert (bandwidth >= required) is holds, (step, bandwidth, required)


def test_budget_of_an_extraction_is_taken_at_res_high_and_125_c():
    assert size.budget(10.0) == pytest.approx(14.4)


# hand calculations
def test_unit_capacitance_matches_the_kit_formula(context):
    # cap_mim_m3_1: 2.0 fF/um2 on (w - 0.025) squared plus 0.19 fF/um on its perimeter at tt
    side = 1.8 - 0.025
    expected = 2.0e-15 * side**2 + 0.19e-15 * 4 * side
    assert context.parameters.corners["tt"].unit_capacitance(1.8) == pytest.approx(expected, rel=2e-3)


def test_noise_is_kt_over_c_times_the_gain(context, start):
    figures = size.predict(start, context, "cap_low_hot")
    expected = math.sqrt(2 * 1.380649e-23 * 398.15 / figures["capacitance_f"]) * figures["gain"] * 1e6
    assert figures["vn_uvrms"] == pytest.approx(expected, rel=1e-9)
    assert 0.97 < figures["gain"] < 1.0


def test_area_matches_hand_calculation(context, measured):
    # 18 by 18 tiles of 3.66 + 0.84 by 2.2 + 0.84 um a side, 60.37125 um of input switches a side (the groups'
    # shares with the last three at 0.42 um) on a 5.72 by 6.99 um cell per 30 um, and the Vcm and cross
    # switches on 4.76 by 6.99 um per 20 um
    arrays = 2 * 18 * 18 * 4.5 * 3.04
    inputs = 30 + 15 + 7.5 + 3.75 + 1.875 + 0.9375 + 0.46875 + 0.42 + 0.42
    switches = 2 * 5.72 * 6.99 / 30 * inputs + 3 * 4.76 * 6.99
    assert (measured.input_w_um, measured.vcm_w_um, measured.cross_w_um, measured.unit_um) == (60, 20, 20, 1.8)
    assert size.area(measured, context.parameters) == pytest.approx(arrays + switches, rel=1e-6)


def test_skew_bound_of_design_review_r5(context):
    # the bound grows with the fall, and at 100 ps the turn-off levels' 0.2 V and
    # more over the slowest slope, about 8.9 mV/ps, need 20 ps and more
    assert size.skew_for(100.0, context) == pytest.approx(2 * size.skew_for(50.0, context), abs=1)
    assert 40 <= size.skew_for(100.0, context) <= 120


def test_edge_gap_against_the_clock_bench(context, measured):
    # The corner file holds the clock bench's edge gap of the starting design at every corner.
    for name, entry in context.parameters.corners.items():
        if entry.noise_only:
            continue
        predicted = size.predict(measured, context, name, distortion=False)["edge_gap_ps"]
        bench = json.loads(size.PARAMETERS.read_text())["corners"][name]["edge_gap_ps"]
        assert predicted == pytest.approx(bench, abs=10), name


# corner parameter file
def written(tmp_path, change):
    raw = json.loads(size.PARAMETERS.read_text())
    change(raw)
    path = tmp_path / "corners.json"
    path.write_text(json.dumps(raw))
    return path


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(size.SizeError, match="missing, made by python -m roavol.corners"):
        size.load_parameters(tmp_path / "corners.json")


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "corners.json"
    path.write_text('{"kit": "sky130A", "corners": {')
    with pytest.raises(size.SizeError, match="not valid JSON"):
        size.load_parameters(path)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw["corners"]["ss_cold"].update(unit_capacitance_f=[1e-15, "two", 3e-15]), "not a finite number"),
    (lambda raw: raw["corners"]["ss_hot"].update(skew_ps=-1.0), "not positive"),
    (lambda raw: raw["corners"]["tt"].pop("fall_vcm_ps"), "corners.tt.fall_vcm_ps is missing"),
    (lambda raw: raw["corners"].pop("ff_cold"), "no parameters of the corner ff_cold"),
    (lambda raw: raw["corners"]["sf_hot"].update(temp=27.0), "now gives"),
    (lambda raw: raw["mismatch"].update(geometry=[1.0]), "not six numbers"),
    (lambda raw: raw.update(kit="nokit"), "made for the kit 'nokit'"),
])
def test_garbled_corner_entry_fails(tmp_path, change, message):
    with pytest.raises(size.SizeError, match=message):
        size.load_parameters(written(tmp_path, change))


def test_unknown_corner_fails(tmp_path):
    path = written(tmp_path, lambda raw: raw["corners"].update(nokit=raw["corners"]["tt"]))
    with pytest.raises(size.SizeError, match="corner nokit is not in"):
        size.load_parameters(path)


# search
def test_bounds_without_a_feasible_point_fail(context):
    # Units of 1 um hold too little capacitance for the noise row at capacitance low and 125 C.
    search = size.Search(context, bounds={"unit_um": (1.0, 1.0)}, trials=5, report=lambda line: None)
    with pytest.raises(size.SizeError, match=r"no point within the bounds meets every row .* noise"):
        search.run()


def test_crossed_bounds_fail(context):
    with pytest.raises(size.SizeError, match="bounds of fall_ps run from 150 to 50"):
        size.Search(context, bounds={"fall_ps": (150.0, 50.0)})


def test_fall_bound_keeps_the_slowest_corner_under_the_limit(context):
    # ss_hot's gate_vcm falls 138.3 ps where tt's falls 100.2 ps, and 160 / 1.3803 is 115.9
    bound = size.fall_bound(context)
    assert bound == 115.0
    assert size.Search(context, trials=1).bounds["fall_ps"] == (50.0, 115.0)


def test_write_keeps_the_other_sections(tmp_path, start):
    path = tmp_path / "sampler.json"
    path.write_text(DESIGN.read_text())
    point = dataclasses.replace(start, input_w_um=33.3, unit_um=1.35, skew_ps=120.0)
    size.write_design(path, point)
    written_design = design.load(path)
    assert (written_design.input_switch.w_um, written_design.unit_cap.l_um, written_design.clock.skew_ps) == \
        (33.3, 1.35, 120.0)
    assert written_design.clock_generator == design.load(DESIGN).clock_generator


# second simulation: the track and noise benches on the committed netlist
def test_bandwidth_estimate_against_the_track_bench(tmp_path, context, start):
    netlist = (ROOT / "cells" / "sampler.spice").read_text()
    deck = phase_step.sampler_deck(ROOT / "benches" / "track.sp", netlist, "ss_hot", {}, tmp_path)
    stdout, _ = phase_step.simulate(deck, tmp_path, "track")
    simulated = track.least(stdout)["bw_mhz"]
    predicted = size.predict(start, context, "ss_hot", distortion=False)["bw_mhz"]
    assert predicted == pytest.approx(simulated, rel=0.15), (predicted, simulated)


def test_noise_estimate_against_the_noise_bench(tmp_path, context, start):
    netlist = (ROOT / "cells" / "sampler.spice").read_text()
    deck = phase_step.sampler_deck(ROOT / "benches" / "noise.sp", netlist, "tt", {"record": "20n"}, tmp_path, seed=1)
    stdout, _ = phase_step.simulate(deck, tmp_path, "noise")
    simulated = noise.figures(stdout, noise.read_record(tmp_path / "record.txt"))["vn_track_uvrms"]
    predicted = size.predict(start, context, "tt", distortion=False)["vn_uvrms"]
    assert predicted == pytest.approx(simulated, rel=0.15), (predicted, simulated)


def test_polish_moves_a_variable_to_where_its_row_binds(context, monkeypatch):
    search = size.Search(context, trials=1, report=lambda line: None)
    monkeypatch.setattr(search, "feasible", lambda point: {} if point.input_w_um >= 20.0 else None)
    values = {"input_w_um": 40.0, "branch_w_um": 20.0, "vcm_share": 0.2, "unit_um": 1.5, "fall_ps": 100.0,
              "length_um": 0.15}
    moved, _ = search.move(values, {}, "input_w_um", halvings=8)
    assert 20.0 <= moved["input_w_um"] < 20.2
    # the halving rounds to the grid, so it may stop one step short of the bound
    fallen, _ = search.move(values, {}, "fall_ps", halvings=8)
    assert 114.0 <= fallen["fall_ps"] <= 115.0


# staged evaluation with a stand-in for the model
def cheap_predictions(context):
    """Figures without distortion that meet every cheap row at each corner."""
    figures = {"capacitance_f": 1e-12, "fall_ps": 100.0, "bw_mhz": 900.0, "vn_uvrms": 60.0, "ped_low_mv": -0.1,
               "ped_high_mv": 0.1, "edge_gap_ps": 100.0, "common_mode": 0.5}
    return {name: ({"capacitance_f": 1e-12, "vn_uvrms": 60.0} if entry.noise_only else dict(figures))
            for name, entry in context.parameters.corners.items()}


@pytest.mark.parametrize("sfdr, im3, failing, first_only, order", [
    # first stage holds, a later corner misses
    ({"sf_hot": 50.0}, {}, [("sfdr", "min", "sf_hot")], False, ["sf_hot", "ss_cold"]),
    # first stage misses both rows, and the later corners are not run
    ({"ss_hot": 50.0}, {"ss_hot": -40.0}, [("sfdr", "min", "ss_hot"), ("im3", "max", "ss_hot")], True,
     ["ss_cold", "ss_hot"]),
])
def test_staged_evaluation_names_the_failing_rows(context, start, monkeypatch, sfdr, im3, failing, first_only, order):
    ran = []

    def distortion(job):
        _, name, _, _, _ = job
        ran.append(name)
        return {"sfdr_db": sfdr.get(name, 70.0), "im3_dbc": im3.get(name, -80.0)}

    monkeypatch.setattr(size, "predict_all", lambda point, context, distortion=True: cheap_predictions(context))
    monkeypatch.setattr(size, "distortion_job", distortion)
    search = size.Search(context, trials=1, report=lambda line: None)
    checks, predictions = search.evaluate(start)
    assert predictions is None
    assert [(item.row, item.bound, item.corner) for item in checks if not item.passed] == failing
    locked = [name for name, entry in context.parameters.corners.items() if not entry.noise_only]
    assert sorted(ran) == sorted(["ss_cold", "ss_hot"] if first_only else locked)
    assert search.order == order


def test_staged_evaluation_of_a_point_that_holds(context, start, monkeypatch):
    monkeypatch.setattr(size, "predict_all", lambda point, context, distortion=True: cheap_predictions(context))
    monkeypatch.setattr(size, "distortion_job", lambda job: {"sfdr_db": 70.0, "im3_dbc": -80.0})
    checks, predictions = size.Search(context, trials=1, report=lambda line: None).evaluate(start)
    assert all(item.passed for item in checks)
    assert predictions is not None
    assert all("sfdr_db" in figures for figures in predictions.values() if "bw_mhz" in figures)


def maximum_check(row, corner, value, required):
    """A check of a maximum 100, past it by value - required in shares of the limit."""
    return size.Check(row, "max", 100.0, required, corner, value)


# The wide miss has the larger largest violation, 0.5 against 0.3, and the smaller least, -0.9 against -0.1.
WIDE = [maximum_check("noise", "cap_low_hot", 150.0, 100.0), maximum_check("pedestal", "tt", 10.0, 100.0)]
NARROW = [maximum_check("common_mode", "ss_cold", 130.0, 100.0), maximum_check("im3", "ss_hot", 90.0, 100.0)]


@pytest.mark.parametrize("trials", [(WIDE, NARROW), (NARROW, WIDE)])
def test_closest_point_has_the_least_largest_violation_in_either_order(context, monkeypatch, trials):
    search = size.Search(context, trials=2, report=lambda line: None)
    answers = iter(trials)
    monkeypatch.setattr(search, "evaluate", lambda point: (next(answers), None))
    with pytest.raises(size.SizeError, match="no point within the bounds") as error:
        search.run()
    assert "misses common_mode (max 100) at ss_cold: 130" in str(error.value)
    assert "noise" not in str(error.value)
