"""Sizer of the sampler: switches, unit capacitor, fall time and skew over the signoff corners.

Each design point is predicted at the eight locked corners, and at
capacitance low and 125 C for noise. The model library gives SFDR and IM3,
and the sizer's own estimates give bandwidth, noise, pedestal, settling, the
edge gap and area. Each binding row of the specification takes its worst
corner and must hold with a stated margin. An optuna TPE search with a fixed
seed minimises area and the gate current that the clock generator must
supply. doc/sizing.rst writes out every estimate and its assumptions.
"""

import argparse
import contextlib
import dataclasses
import json
import math
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from roavol import clock, device, model
from roavol import design as design_file
from roavol.files import read_object, read_toml

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "data" / "sizing" / "corners.json"
LIMITS = ROOT / "signoff" / "sampler.limits.toml"
DESIGN = ROOT / "design" / "sampler.json"
KIT = "sky130A"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
EPSILON_OXIDE = 3.9 * 8.8541878128e-12

# Signal plan of the benches
SAMPLE_RATE = 20e6
COMMON = 0.4
VCM = 0.4
AMPLITUDE = 0.2
TONE = SAMPLE_RATE * (1 + 3 / 16)
TWOTONE = (SAMPLE_RATE * (1 + 4 / 32), SAMPLE_RATE * (1 + 5 / 32))
TWOTONE_AMPLITUDE = 0.1
OFFSETS = (0.0, AMPLITUDE)
MISMATCH = 0.01
FALL_SHARE = 0.8

# The top plates' common mode must settle within each track phase, half the
# sampling period, in 12 time constants.
TRACK_S = 0.5 / SAMPLE_RATE
TIME_CONSTANTS = 12

# Magic writes the wiring at its nominal sheet resistance, which the kit's high
# corner and the temperature slope raise 1.44 times at 125 C (design review A3).
RES_HIGH_HOT = 1.44

# The skew is twice the bound of design review R5, which covers the narrow
# input switches' earlier turn-off (design review B7) and the 3 % tolerance of
# the clock generator's sizing.
SKEW_MARGIN = 2.0

# Each row must hold by its margin. The model read up to 5.7 dB over the tone
# bench's SFDR at ss_cold on a first sizing and 8.0 dB with its input switches
# at a quarter width, and up to 7.3 dB under the twotone bench's IM3 on the
# plan's design at the corners other than ff_cold. The other estimates must come
# within 15 % of their benches, and the bandwidth keeps 5 % more for the wiring
# capacitance that the benches lack until the layout is extracted.
MARGINS = {"sfdr": 8.0, "im3": 8.0, "bandwidth": 0.20, "noise": 0.15, "pedestal": 0.15}
DECIBELS = ("dB", "dBc")

# Bounds of the search. The fall time at tt is bounded so that the fall at the
# slowest corner stays where the fall-time study finds the model within 3 dB
# of ngspice, under the 160 ps where the channel charge that the model leaves
# out begins to rule.
FALL_LIMIT_PS = 160.0
BOUNDS = {"unit_um": (1.0, 2.5), "input_w_um": (4.0, 160.0), "branch_w_um": (0.63, 60.0), "vcm_share": (0.0, 1.0),
          "fall_ps": (50.0, None)}
STEPS = {"unit_um": 0.005, "input_w_um": 0.05, "branch_w_um": 0.01, "vcm_share": 0.01, "fall_ps": 1.0}

# The polish moves each variable toward the end where the objective falls.
CHEAPER = {"input_w_um": "low", "branch_w_um": "low", "vcm_share": "low", "unit_um": "low", "fall_ps": "high"}
TRADES = (("vcm_share", "unit_um"), ("input_w_um", "branch_w_um"), ("branch_w_um", "input_w_um"))
TRIALS = 300
SEED = 1

# Neighbouring MIM units keep the kit's 0.84 um capm spacing.
UNIT_SPACING_UM = 0.84
ARRAY_SIDE = 18


DISTORTION_ROWS = ("sfdr", "im3")


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str

    def required(self, bound):
        """The bound tightened by the row's margin: dB rows by decibels, the others by a share of the bound."""
        limit = self.minimum if bound == "min" else self.maximum
        margin = MARGINS.get(self.name, 0.0)
        step = margin if self.unit in DECIBELS else margin * abs(limit)
        return limit + step if bound == "min" else limit - step


# Figures of a row's bounds in a corner's prediction
FIGURES = {
    "tone.sfdr_db": {"min": "sfdr_db"},
    "twotone.im3_dbc": {"max": "im3_dbc"},
    "track.bw_mhz": {"min": "bw_mhz"},
    "noise.vn_uvrms": {"max": "vn_uvrms"},
    "pedestal.ped_mv": {"min": "ped_low_mv", "max": "ped_high_mv"},
}

# Rows of the sizer that no locked row holds
OWN_ROWS = (Row("edge_gap", "edge_gap_ps", 0.0, None, "ps"), Row("common_mode", "common_mode", None, 1.0, ""))
OWN_FIGURES = {"edge_gap": {"min": "edge_gap_ps"}, "common_mode": {"max": "common_mode"}}


def rows(limits=LIMITS) -> list:
    """The binding rows of the locked specification that the sizer predicts, then its own."""
    raw = read_toml(limits, SizeError)
    found = []
    for entry in raw.get("spec", []):
        if entry.get("stretch") or entry.get("figure") not in FIGURES:
            continue
        found.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", "")))
    missing = sorted(set(FIGURES) - {row.figure for row in found})
    if missing:
        raise SizeError(f"{limits}: no binding row of {', '.join(missing)}")
    return found + list(OWN_ROWS)


def bounds_of(row):
    return [bound for bound, limit in (("min", row.minimum), ("max", row.maximum)) if limit is not None]


def worst(values, bound):
    """The corner and value of a row's worst case: the least for a minimum, the greatest for a maximum."""
    if not values:
        raise SizeError("a row has no corner to take its worst case from")
    pick = min if bound == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


@dataclass(frozen=True)
class Check:
    row: str
    bound: str
    limit: float
    required: float
    corner: str
    value: float
    unit: str = ""

    @property
    def passed(self):
        return self.value >= self.required if self.bound == "min" else self.value <= self.required

    @property
    def violation(self):
        """How far the value lies past the required bound, in tens of dB or in shares of the bound, under 0 inside."""
        scale = 10.0 if self.unit in DECIBELS else max(abs(self.limit), 1.0)
        past = self.required - self.value if self.bound == "min" else self.value - self.required
        return past / scale


def check(predictions, row_list) -> list:
    """The worst case of every row over the corners that predict its figure."""
    checks = []
    for row in row_list:
        names = OWN_FIGURES.get(row.name) or FIGURES[row.figure]
        for bound in bounds_of(row):
            figure = names[bound]
            values = {corner: figures[figure] for corner, figures in predictions.items() if figure in figures}
            corner, value = worst(values, bound)
            limit = row.minimum if bound == "min" else row.maximum
            checks.append(Check(row.name, bound, limit, row.required(bound), corner, value, row.unit))
    return checks


@dataclass(frozen=True)
class CornerParameters:
    name: str
    corner: device.Corner
    noise_only: bool
    unit_sides_um: tuple
    unit_capacitance_f: tuple
    fall_vcm_ps: float = math.nan
    fall_input_ps: float = math.nan
    skew_ps: float = math.nan

    def unit_capacitance(self, side_um):
        """Capacitance of one square unit, the quadratic in its side through the three measured units."""
        (x0, x1, x2), (y0, y1, y2) = self.unit_sides_um, self.unit_capacitance_f
        return (y0 * (side_um - x1) * (side_um - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (side_um - x0) * (side_um - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (side_um - x0) * (side_um - x1) / ((x2 - x0) * (x2 - x1)))


@dataclass(frozen=True)
class Parameters:
    source: str
    corners: dict
    design: dict
    mismatch: dict
    cells: dict

    @property
    def oxide_f_per_um2(self):
        """Gate oxide capacitance per um2 of nfet_01v8 from the kit's oxide thickness."""
        return EPSILON_OXIDE / self.mismatch["oxide"] * 1e-12

    def edges(self, corner):
        """Fall of each gate and skew at a corner relative to those at tt, as the clock bench measured them."""
        here, tt = self.corners[corner], self.corners["tt"]
        return here.fall_vcm_ps / tt.fall_vcm_ps, here.fall_input_ps / tt.fall_input_ps, here.skew_ps / tt.skew_ps


def _number(source, where, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{source}: {where} is {json.dumps(value)}, not a finite number")
    if positive and value <= 0:
        raise SizeError(f"{source}: {where} is {value:g}, not positive")
    return float(value)


def _field(source, raw, key, where):
    if not isinstance(raw, dict) or key not in raw:
        raise SizeError(f"{source}: {where}{key} is missing")
    return raw[key]


def load_parameters(path=PARAMETERS) -> Parameters:
    """The corner parameter file that python -m roavol.corners writes, checked against the locked corners."""
    source = str(path)
    raw = read_object(path, SizeError, "missing, made by python -m roavol.corners --write")
    kit = _field(source, raw, "kit", "")
    if kit != KIT:
        raise SizeError(f"{source}: made for the kit {kit!r}, not {KIT}")
    corners_raw = _field(source, raw, "corners", "")
    if not isinstance(corners_raw, dict):
        raise SizeError(f"{source}: corners is not an object")
    locked = device.corners()
    corners = {}
    for name, entry in corners_raw.items():
        where = f"corners.{name}."
        noise_only = _field(source, entry, "noise_only", where)
        if not isinstance(noise_only, bool):
            raise SizeError(f"{source}: {where}noise_only is not true or false")
        corner = device.Corner(name, str(_field(source, entry, "process", where)),
                               _number(source, where + "vdd", _field(source, entry, "vdd", where)),
                               _number(source, where + "temp", _field(source, entry, "temp", where), positive=False),
                               str(_field(source, entry, "res", where)), str(_field(source, entry, "cap", where)))
        if not noise_only:
            if name not in locked:
                raise SizeError(f"{source}: corner {name} is not in {device.LIMITS} (known: {', '.join(locked)})")
            expected = locked[name]
            if (corner, corner.res, corner.cap) != (expected, expected.res, expected.cap):
                raise SizeError(f"{source}: corner {name} was measured as {corner}, but {device.LIMITS} now gives "
                                f"{expected}; rerun python -m roavol.corners --write")
        sides = _field(source, entry, "unit_sides_um", where)
        values = _field(source, entry, "unit_capacitance_f", where)
        if not isinstance(sides, list) or not isinstance(values, list) or len(sides) != 3 or len(values) != 3:
            raise SizeError(f"{source}: {where}unit_sides_um and unit_capacitance_f are not three numbers each")
        sides = tuple(_number(source, where + "unit_sides_um", value) for value in sides)
        if len(set(sides)) != 3:
            raise SizeError(f"{source}: {where}unit_sides_um repeats a side")
        values = tuple(_number(source, where + "unit_capacitance_f", value) for value in values)
        edges = {}
        if not noise_only:
            edges = {key: _number(source, where + key, _field(source, entry, key, where))
                     for key in ("fall_vcm_ps", "fall_input_ps", "skew_ps")}
        corners[name] = CornerParameters(name, corner, noise_only, sides, values, **edges)
    absent = [name for name in locked if name not in corners]
    if absent:
        raise SizeError(f"{source}: no parameters of the corner {', '.join(absent)}")

    mismatch = _field(source, raw, "mismatch", "")
    slope = _number(source, "mismatch.vth_slope_v_um", _field(source, mismatch, "vth_slope_v_um", "mismatch."))
    geometry = _field(source, mismatch, "geometry", "mismatch.")
    if not isinstance(geometry, list) or len(geometry) != 6:
        raise SizeError(f"{source}: mismatch.geometry is not six numbers")
    geometry = [_number(source, "mismatch.geometry", value) for value in geometry]
    oxide = _number(source, "mismatch.oxide_m", _field(source, mismatch, "oxide_m", "mismatch."))

    cells_raw = _field(source, raw, "cells_um", "")
    cells = {}
    for cell in ("unitcap", "input_switch_msb", "vcm_switch", "cross_switch"):
        size = _field(source, cells_raw, cell, "cells_um.")
        if not isinstance(size, list) or len(size) != 2:
            raise SizeError(f"{source}: cells_um.{cell} is not a width and a height")
        cells[cell] = tuple(_number(source, f"cells_um.{cell}", value) for value in size)
    design_raw = _field(source, raw, "design", "")
    design = {key: _number(source, f"design.{key}", _field(source, design_raw, key, "design."))
              for key in ("unit_w_um", "unit_l_um")}
    widths = _field(source, design_raw, "cell_w_um", "design.")
    for cell in ("input_switch_msb", "vcm_switch", "cross_switch"):
        design[cell] = _number(source, f"design.cell_w_um.{cell}", _field(source, widths, cell, "design.cell_w_um."))
    return Parameters(source, corners, design, {"slope": slope, "geometry": geometry, "oxide": oxide}, cells)


class WidthTable:
    """A device table scaled from its own width to another, every conductance and capacitance in proportion."""

    def __init__(self, table, w_um):
        self.table = table
        self.factor = w_um * 1e-6 / table.w

    def conductance(self, vg, level):
        return self.table.conductance(vg, level) * self.factor

    def slope_gate(self, vg, level):
        return self.table.slope_gate(vg, level) * self.factor

    def slope_channel(self, vg, level):
        return self.table.slope_channel(vg, level) * self.factor

    def curvature(self, vg, level):
        return self.table.curvature(vg, level) * self.factor

    def threshold(self, vg, level):
        return self.table.threshold(vg, level)

    def at(self, name, vg, level, dx=0, dy=0):
        return self.table.at(name, vg, level, dx=dx, dy=dy)

    def drain_capacitance(self, vg, level):
        return self.table.drain_capacitance(vg, level) * self.factor


@dataclass(frozen=True)
class Point:
    """One design point: widths in um of one side's input switches in all, of a Vcm switch and of the cross switch."""

    input_w_um: float
    vcm_w_um: float
    cross_w_um: float
    length_um: float
    unit_um: float
    fall_ps: float
    skew_ps: float

    def quarter(self):
        return dataclasses.replace(self, input_w_um=self.input_w_um / 4)


@dataclass
class Context:
    parameters: Parameters
    row_list: list
    trunk_ohm: float
    top_ohm: float
    bit_driver_w_um: float

    def table(self, name, length_um):
        """The device table of a corner and length; a noise corner takes the tt devices."""
        entry = self.parameters.corners[name]
        return device_table("tt" if entry.noise_only else name, length_um)


_TABLES = {}


def device_table(name, length_um):
    if (name, length_um) not in _TABLES:
        _TABLES[name, length_um] = device.load(name, TABLE_W, length_um * 1e-6)
    return _TABLES[name, length_um]


TABLE_W = 10e-6


def lengths(folder=device.DATA) -> list:
    """Channel lengths in um with a device table at every locked corner, the lengths the search may choose."""
    found = []
    for path in sorted(Path(folder).glob(f"tt_w{round(TABLE_W * 1e9)}_l*.json")):
        nanometres = int(path.stem.rsplit("_l", 1)[1])
        if all(device.path(name, TABLE_W, nanometres * 1e-9).is_file() for name in device.corners()):
            found.append(nanometres / 1000)
    if not found:
        raise SizeError(f"{folder}: no nfet_01v8 table of width {TABLE_W * 1e6:g} um at every corner")
    return sorted(found)


def input_width(point):
    """One side's input switches in all, each group's share never under the minimum width."""
    return sum(design_file.scaled_widths(point.input_w_um).values())


def contact(w_um):
    return design_file.TERMINALS * design_file.CONTACT_OHM_UM / w_um


def parallel(a, b):
    return a * b / (a + b)


def threshold_sigma(parameters, w_um, l_um):
    """Threshold sigma of one device from the kit's slope and geometry factor (Pelgrom)."""
    a1, b1, a2, b2, a3, b3 = parameters.mismatch["geometry"]
    factor = (a1 / l_um + b1) * (a2 / w_um + b2) * (a3 / (w_um * l_um) + b3)
    return parameters.mismatch["slope"] * factor / math.sqrt(w_um * l_um)


def predict(point, context, name, distortion=True) -> dict:
    """Every figure of one design point at one corner; a noise corner gives its noise alone."""
    entry = context.parameters.corners[name]
    vdd, temperature = entry.corner.vdd, entry.corner.temp
    table = context.table(name, point.length_um)
    capacitance = design_file.TOTAL_UNITS * entry.unit_capacitance(point.unit_um)
    length = point.length_um
    win = input_width(point)

    def on(w_um, level):
        return WidthTable(table, w_um).conductance(vdd, level)

    # Charge sharing with the switches on the top plate. The table's drain
    # capacitance is that of a switch that is on, so the channel's half of the
    # gate capacitance comes off for the hold.
    oxide = context.parameters.oxide_f_per_um2
    top = sum(WidthTable(table, w_um).drain_capacitance(vdd, VCM) - 0.5 * oxide * w_um * length
              for w_um in (point.vcm_w_um, point.cross_w_um))
    gain = capacitance / (capacitance + top)
    noise = math.sqrt(2 * BOLTZMANN * (temperature + KELVIN) / capacitance) * gain * 1e6
    figures = {"capacitance_f": capacitance, "gain": gain, "vn_uvrms": noise}
    if entry.noise_only:
        return figures

    # Bandwidth of the differential loop by open-circuit time constants of its
    # half circuit: the input's mean resistance of the two sides, the array,
    # the bottom plate's junctions of the input switch and the off bit drivers,
    # and the top plate's junctions with half the top-plate branch.
    vcm_path = 1 / on(point.vcm_w_um, VCM) + contact(point.vcm_w_um) + context.top_ohm
    cross = 1 / on(point.cross_w_um, VCM) + contact(point.cross_w_um)
    branch = parallel(cross, 2 * vcm_path)
    drivers = 2 * sum(design_file.scaled_widths(context.bit_driver_w_um).values())
    bottom = (WidthTable(table, win).drain_capacitance(vdd, COMMON)
              + WidthTable(table, drivers).drain_capacitance(vdd, COMMON) - 0.5 * oxide * drivers * length)
    top_on = sum(WidthTable(table, w_um).drain_capacitance(vdd, VCM) for w_um in (point.vcm_w_um, point.cross_w_um))

    def inputs(level):
        return 1 / on(win, level) + contact(win) + context.trunk_ohm

    bandwidths = []
    for offset in OFFSETS:
        half = (inputs(COMMON + offset) + inputs(COMMON - offset)) / 2
        tau = (half + branch / 2) * capacitance + half * bottom + branch / 2 * top_on
        bandwidths.append(1 / (2 * math.pi * tau))
    common_mode = (inputs(COMMON + AMPLITUDE) + vcm_path) * capacitance
    figures["bw_mhz"] = min(bandwidths) / 1e6
    figures["bw_common_mhz"] = bandwidths[0] / 1e6
    figures["bottom_f"] = bottom
    figures["common_mode"] = TIME_CONSTANTS * common_mode / TRACK_S
    figures["ron_top_ohm"] = 1 / on(win, COMMON + AMPLITUDE)

    # pedestal: half of each Vcm switch's channel charge stays on its top plate
    vt_vcm = table.threshold(vdd, VCM)
    charge_vcm = oxide * point.vcm_w_um * length * (vdd - VCM - vt_vcm)
    charge_cross = oxide * point.cross_w_um * length * (vdd - VCM - vt_vcm)
    sigma = (math.sqrt(2) * 0.5 * oxide * point.vcm_w_um * length
             * threshold_sigma(context.parameters, point.vcm_w_um, length) / (capacitance + top))
    figures["ped_sigma_mv"] = sigma * 1e3
    figures["ped_low_mv"] = -3 * sigma * 1e3
    figures["ped_high_mv"] = 3 * sigma * 1e3
    figures["cm_step_mv"] = -0.5 * (charge_vcm + charge_cross) / (capacitance + top) * 1e3

    # edge gap: each gate crosses its switch's turn-off level on a linear ramp
    fall_vcm, fall_input, skew = (ratio * value for ratio, value in
                                  zip(context.parameters.edges(name), (point.fall_ps, point.fall_ps, point.skew_ps)))
    turn_off_vcm = VCM + vt_vcm
    turn_off_input = COMMON + AMPLITUDE + table.threshold(vdd, COMMON + AMPLITUDE)
    slope_vcm, slope_input = FALL_SHARE * vdd / fall_vcm, FALL_SHARE * vdd / fall_input
    figures["fall_ps"] = fall_vcm
    figures["skew_ps"] = skew
    figures["edge_gap_ps"] = skew - (turn_off_input - vdd / 2) / slope_input + (turn_off_vcm - vdd / 2) / slope_vcm

    if distortion:
        figures.update(distortion_figures(point, table, vdd, capacitance, fall_vcm))
    return figures


def distortion_figures(point, table, vdd, capacitance, fall_ps) -> dict:
    """SFDR and IM3 of the differential bottom-plate pair from the model library.

    The cross switch counts twice in each side's top-plate switch, because the
    middle of the switch is a virtual ground for the differential signal. The
    series resistances of contacts and wiring are left out: they carry the
    same current and add no distortion to first order.
    """
    fall = fall_ps * 1e-12 / FALL_SHARE
    inputs = model.bias(WidthTable(table, input_width(point)), vdd, COMMON, fall)
    top = model.bias(WidthTable(table, point.vcm_w_um + 2 * point.cross_w_um), vdd, VCM, fall)
    common = (inputs.switch, top.switch, capacitance, inputs.load, top.load)
    tone = model.bottom_plate_differential(*common, model.Tones(AMPLITUDE, TONE), MISMATCH,
                                           wanted=("harmonic",)).total.db()
    pair = model.bottom_plate_differential(*common, model.Tones(TWOTONE_AMPLITUDE, *TWOTONE), MISMATCH,
                                           wanted=("im3",)).total.db()
    spurs = [value for value in (tone["hd2_db"], tone["hd3_db"]) if value is not None]
    return {"sfdr_db": -max(spurs), "hd2_db": tone["hd2_db"], "hd3_db": tone["hd3_db"], "im3_dbc": pair["im3_db"]}


def distortion_job(job) -> dict:
    point, name, vdd, capacitance, fall_ps = job
    return distortion_figures(point, device_table(name, point.length_um), vdd, capacitance, fall_ps)


def predict_all(point, context, distortion=True) -> dict:
    return {name: predict(point, context, name, distortion) for name in context.parameters.corners}


def skew_for(fall_ps, context, length_um=0.15) -> float:
    """Skew at tt from design review R5, with its margin, rounded up to a whole ps.

    The turn-off levels' largest difference over the slowest gate slope must
    be covered by the least skew, the tt skew times the least ratio that the
    clock bench measured between a corner and tt.
    """
    levels, slopes, ratios = [], [], []
    for name, entry in context.parameters.corners.items():
        if entry.noise_only:
            continue
        table = context.table(name, length_um)
        vdd = entry.corner.vdd
        levels.append(COMMON + AMPLITUDE + table.threshold(vdd, COMMON + AMPLITUDE) - VCM - table.threshold(vdd, VCM))
        fall_vcm, fall_input, skew = context.parameters.edges(name)
        slopes.append(FALL_SHARE * vdd / (fall_ps * max(fall_vcm, fall_input)))
        ratios.append(skew)
    bound = max(levels) / (min(slopes) * min(ratios))
    return math.ceil(SKEW_MARGIN * bound)


def gate_charge(point, oxide, vdd=1.8) -> float:
    """Gate charge in C of every sampling switch of both sides at the tt supply."""
    width = 2 * input_width(point) + 2 * point.vcm_w_um + point.cross_w_um
    return oxide * width * point.length_um * vdd


def area(point, parameters) -> float:
    """Area in um2 of both arrays with their dummy ring and of the sampling switches and bit drivers.

    The unit's tile is the drawn unit cell, its plates grown with the unit, plus
    the capm spacing. Each switch takes the area per um of width of its drawn cell.
    """
    unit_w, unit_h = parameters.cells["unitcap"]
    tile = ((unit_w - parameters.design["unit_w_um"] + point.unit_um + UNIT_SPACING_UM)
            * (unit_h - parameters.design["unit_l_um"] + point.unit_um + UNIT_SPACING_UM))
    arrays = 2 * ARRAY_SIDE**2 * tile

    def per_um(cell):
        w, h = parameters.cells[cell]
        return w * h / parameters.design[cell]

    switches = 2 * per_um("input_switch_msb") * input_width(point) + 2 * per_um("vcm_switch") * point.vcm_w_um \
        + per_um("cross_switch") * point.cross_w_um
    return arrays + switches


def path_limit(point, context, name) -> float:
    """The largest trunk budget at res_high and 125 C that keeps the bandwidth row with its margin at a corner.

    The trunk adds to the input's resistance of the half circuit, whose time
    constant grows by the array and bottom-plate capacitance for each ohm.
    """
    row = next(row for row in context.row_list if row.figure == "track.bw_mhz")
    figures = predict(point, context, name, distortion=False)
    per_ohm = figures["capacitance_f"] + figures["bottom_f"]
    tau = 1 / (2 * math.pi * figures["bw_mhz"] * 1e6)
    allowed = 1 / (2 * math.pi * row.required("min") * 1e6)
    return context.trunk_ohm + (allowed - tau) / per_ohm


def fall_bound(context) -> float:
    """The slowest fall at tt, in whole ps, that keeps every corner's fall under the limit."""
    slowest = max(max(context.parameters.edges(name)[:2]) for name, entry in context.parameters.corners.items()
                  if not entry.noise_only)
    return float(math.floor(FALL_LIMIT_PS / slowest))


def budget(extracted_ohm) -> float:
    """The budget at res_high and 125 C of a path whose extraction reads extracted_ohm (design review A3)."""
    return RES_HIGH_HOT * extracted_ohm


# The plan's starting point, against which the objective weighs area and gate current
PLAN = Point(input_w_um=60.0, vcm_w_um=20.0, cross_w_um=20.0, length_um=0.15, unit_um=1.8, fall_ps=100.0, skew_ps=200.0)


class Search:
    """The TPE search over the bounded variables, with the rows as constraints."""

    def __init__(self, context, bounds=None, trials=TRIALS, seed=SEED, report=print, pool=None):
        self.context = context
        self.pool = pool
        self.bounds = dict(BOUNDS, fall_ps=(BOUNDS["fall_ps"][0], fall_bound(context)))
        self.bounds.update(bounds or {})
        for key, (low, high) in self.bounds.items():
            if not low <= high:
                raise SizeError(f"bounds of {key} run from {low:g} to {high:g}")
        self.trials = trials
        self.seed = seed
        self.report = report
        self.lengths = lengths()
        self.oxide = context.parameters.oxide_f_per_um2
        self.plan_area = area(PLAN, context.parameters)
        self.plan_current = gate_charge(PLAN, self.oxide) / PLAN.fall_ps
        self.order = ["ss_cold", "ss_hot"]

    def objective_of(self, point):
        return area(point, self.context.parameters) / self.plan_area + \
            gate_charge(point, self.oxide) / point.fall_ps / self.plan_current

    def evaluate(self, point):
        """The checks of a point and, when it meets every row, its predictions.

        The model runs only when the cheaper rows hold, first at the two corners
        that failed last and then at the others, and stops after a stage that
        fails. The distortion rows of a point stopped early count as held, so
        that every trial gives the search the same constraints.
        """
        context = self.context
        predictions = predict_all(point, context, distortion=False)
        cheap = [row for row in context.row_list if row.name not in DISTORTION_ROWS]
        dear = [row for row in context.row_list if row.name in DISTORTION_ROWS]
        checks = check(predictions, cheap)
        held = [Check(row.name, bound, 0.0, 0.0, "", 0.0, row.unit) for row in dear for bound in bounds_of(row)]
        if not all(item.passed for item in checks):
            return checks + held, None
        rest = [name for name in predictions if name not in self.order and not context.parameters.corners[name].noise_only]
        for stage in (self.order, rest):
            jobs = [(point, name, context.parameters.corners[name].corner.vdd, predictions[name]["capacitance_f"],
                     predictions[name]["fall_ps"]) for name in stage]
            results = self.pool.map(distortion_job, jobs) if self.pool else map(distortion_job, jobs)
            for name, figures in zip(stage, results):
                predictions[name].update(figures)
            partial = check({key: value for key, value in predictions.items() if "sfdr_db" in value}, dear)
            failing = [item for item in partial if not item.passed]
            if failing:
                corner = failing[0].corner
                if corner not in self.order:
                    self.order = [corner, self.order[0]]
                return checks + partial, None
        return checks + check(predictions, dear), predictions

    def feasible(self, point):
        return self.evaluate(point)[1]

    def polish(self, values, predictions, passes=2, halvings=8):
        """Each variable moved from the search's best values toward its cheaper end while every row holds.

        The objective falls with every width and the unit and rises with the fall
        time's inverse, so the best point lies where a row binds. Each move
        halves the interval between the last value that held and the end. A
        trade then moves one variable toward its cheaper end and another the
        least way back that restores every row, and keeps the pair when the
        objective falls. The Vcm share against the unit is such a pair, since
        the Vcm switches' junctions lower the noise through the gain.
        """
        values = dict(values)
        for _ in range(passes):
            for key in CHEAPER:
                values, predictions = self.move(values, predictions, key, halvings)
            for key, repair in TRADES:
                values, predictions = self.trade(values, predictions, key, repair, halvings)
        return self.point_of(values), predictions

    def toward(self, key, held, target):
        return round(round((held + target) / 2 / STEPS[key]) * STEPS[key], 6)

    def end(self, key, cheaper=True):
        low, high = self.bounds[key]
        return (high if CHEAPER[key] == "high" else low) if cheaper else (low if CHEAPER[key] == "high" else high)

    def move(self, values, predictions, key, halvings):
        held, target = values[key], self.end(key)
        for _ in range(halvings):
            trial = self.toward(key, held, target)
            if trial == held:
                break
            found = self.feasible(self.point_of(dict(values, **{key: trial})))
            if found is None:
                target = trial
            else:
                values, predictions, held = dict(values, **{key: trial}), found, trial
        self.report(f"polish {key}: {held:g}, objective {self.objective_of(self.point_of(values)):.4f}")
        return values, predictions

    def trade(self, values, predictions, key, repair, halvings):
        best = self.objective_of(self.point_of(values))
        target = self.end(key)
        for _ in range(halvings):
            trial = self.toward(key, values[key], target)
            if trial == values[key]:
                break
            moved = dict(values, **{key: trial})
            found = self.feasible(self.point_of(moved))
            low, high = values[repair], self.end(repair, cheaper=False)
            if found is None:
                # least move of the repair variable back toward its dearer end
                kept = None
                for _ in range(halvings):
                    middle = self.toward(repair, low, high)
                    if middle in (low, high):
                        break
                    found = self.feasible(self.point_of(dict(moved, **{repair: middle})))
                    if found is None:
                        low = middle
                    else:
                        high, kept = middle, found
                if kept is None:
                    target = trial
                    continue
                moved, found = dict(moved, **{repair: high}), kept
            objective = self.objective_of(self.point_of(moved))
            if objective < best:
                values, predictions, best = moved, found, objective
            else:
                target = trial
        self.report(f"trade {key} against {repair}: {values[key]:g} and {values[repair]:g}, objective {best:.4f}")
        return values, predictions

    def point_of(self, values):
        """The design point of the search's variables.

        The top-plate branch is searched as its width in cross-switch terms, the
        cross switch plus half a Vcm switch, which sets the differential
        conductance, and as the share of it that the Vcm switches carry. Each
        switch keeps the minimum width.
        """
        branch, share = values["branch_w_um"], values["vcm_share"]
        vcm = max(design_file.on_grid(2 * branch * share), design_file.NFET_W_MIN_UM)
        cross = max(design_file.on_grid(branch - vcm / 2), design_file.NFET_W_MIN_UM)
        length = values["length_um"]
        return Point(values["input_w_um"], vcm, cross, length, values["unit_um"], values["fall_ps"],
                     skew_for(values["fall_ps"], self.context, length))

    def values_of(self, trial):
        values = {}
        for key, (low, high) in self.bounds.items():
            values[key] = trial.suggest_float(key, low, high, step=STEPS[key]) if low < high else low
        values["length_um"] = self.lengths[0]
        return values

    def run(self):
        import optuna

        optuna.logging.set_verbosity(optuna.logging.WARNING)
        best = {"objective": math.inf, "values": None, "predictions": None}
        closest = {"violation": math.inf, "checks": None, "point": None}

        def objective(trial):
            values = self.values_of(trial)
            point = self.point_of(values)
            checks, predictions = self.evaluate(point)
            for item in checks:
                trial.set_constraint(f"{item.row}_{item.bound}", item.violation)
            value = self.objective_of(point)
            worst_violation = max(item.violation for item in checks)
            if predictions is not None and value < best["objective"]:
                best.update(objective=value, values=values, predictions=predictions)
                self.report(f"trial {trial.number}: objective {value:.4f}, {describe(point)}")
            elif predictions is None and worst_violation < closest["violation"]:
                closest.update(violation=worst_violation, checks=checks, point=point)
            if (trial.number + 1) % 50 == 0:
                self.report(f"{trial.number + 1} of {self.trials} trials, best objective {best['objective']:.4f}")
            return value

        sampler = optuna.samplers.TPESampler(seed=self.seed)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.optimize(objective, n_trials=self.trials)
        if best["values"] is None:
            failing = [item for item in closest["checks"] if not item.passed]
            named = ", ".join(f"{item.row} ({item.bound} {item.required:g}) at {item.corner}: {item.value:.4g}"
                              for item in failing)
            raise SizeError(f"no point within the bounds meets every row after {self.trials} trials; "
                            f"the closest, {describe(closest['point'])}, misses {named}")
        return self.choose_length(best["values"], best["predictions"])

    def choose_length(self, values, predictions):
        """The polished point at the shortest length, and at each longer one where the same values hold.

        TPE searches at the shortest length, since a longer channel raises both
        the resistance and the gate charge. Each longer length with device
        tables is polished from the same values and kept only if it costs less.
        """
        chosen = self.polish(values, predictions)
        for length in self.lengths[1:]:
            longer = dict(values, length_um=length)
            found = self.feasible(self.point_of(longer))
            if found is None:
                self.report(f"length {length:g} um: the search's best values miss a row")
                continue
            point, found = self.polish(longer, found)
            self.report(f"length {length:g} um: objective {self.objective_of(point):.4f}")
            if self.objective_of(point) < self.objective_of(chosen[0]):
                chosen = (point, found)
        return chosen


def describe(point):
    return (f"input {point.input_w_um:g} um, Vcm {point.vcm_w_um:g} um, cross {point.cross_w_um:g} um, "
            f"L {point.length_um:g} um, unit {point.unit_um:g} um, fall {point.fall_ps:g} ps, skew {point.skew_ps:g} ps")


def start_point(design) -> Point:
    if not (design.input_switch.l_um == design.vcm_switch.l_um == design.cross_switch.l_um):
        raise SizeError(f"{design.path}: the three switches have different lengths, which the sizer does not choose")
    if design.unit_cap.w_um != design.unit_cap.l_um:
        raise SizeError(f"{design.path}: the unit is not square, which the sizer does not choose")
    return Point(design.input_switch.w_um, design.vcm_switch.w_um, design.cross_switch.w_um, design.input_switch.l_um,
                 design.unit_cap.w_um, design.clock.fall_ps, design.clock.skew_ps)


def context_of(design, parameters=None, limits=LIMITS) -> Context:
    parameters = parameters or load_parameters()
    return Context(parameters, rows(limits), design.paths.trunk_ohm, design.paths.top_ohm, design.bit_driver.w_um)


COLUMNS = (("sfdr_db", ".2f"), ("im3_dbc", ".2f"), ("bw_mhz", ".0f"), ("vn_uvrms", ".2f"), ("ped_sigma_mv", ".4f"),
           ("cm_step_mv", ".2f"), ("edge_gap_ps", ".1f"), ("common_mode", ".3f"))


def table_lines(predictions) -> list:
    lines = ["| corner | " + " | ".join(name for name, _ in COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for name, figures in predictions.items():
        cells = [format(figures[key], style) if key in figures and figures[key] is not None else "" for key, style in
                 COLUMNS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def check_lines(checks) -> list:
    lines = ["| row | bound | limit | with margin | worst corner | predicted | holds |", "|---|---|---|---|---|---|---|"]
    for item in checks:
        lines.append(f"| {item.row} | {item.bound} | {item.limit:g} | {item.required:g} | {item.corner} | "
                     f"{item.value:.4g} | {'yes' if item.passed else 'no'} |")
    return lines


ABOUT = ("Sizes of the differential bottom-plate sampler, the one source for netlists, layouts and benches. "
         "roavol size chose the switches, the unit capacitor, the fall time and the skew, and python -m roavol.clock "
         "the clock generator's sizes for them. The bit drivers, the logic, the path budgets and the finger width "
         "are the plan's.")


def write_design(path, point):
    """The design file with the sizer's sections replaced and every other section kept."""
    values = {key: round(float(value), 4) for key, value in dataclasses.asdict(point).items()}
    length = values["length_um"]
    design_file.write_sections(path, {
        "about": ABOUT,
        "input_switch": {"w_um": values["input_w_um"], "l_um": length},
        "vcm_switch": {"w_um": values["vcm_w_um"], "l_um": length},
        "cross_switch": {"w_um": values["cross_w_um"], "l_um": length},
        "unit_cap": {"w_um": values["unit_um"], "l_um": values["unit_um"]},
        "clock": {"fall_ps": values["fall_ps"], "skew_ps": values["skew_ps"]},
    })


def main(argv=None):
    parser = argparse.ArgumentParser(prog="roavol size", description=__doc__.split("\n")[0])
    parser.add_argument("--design", default=str(DESIGN), help="design file to start from (default design/sampler.json)")
    parser.add_argument("--corners", default=str(PARAMETERS), help="corner parameter file (default data/sizing/corners.json)")
    parser.add_argument("--trials", type=int, default=TRIALS, help=f"trials of the search (default {TRIALS})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the search (default {SEED})")
    parser.add_argument("--jobs", type=int, default=1, help="processes that run the model's corners at once "
                        "(default 1)")
    parser.add_argument("--evaluate", action="store_true", help="predict the design file's own point, without a search")
    parser.add_argument("--write", metavar="DESIGN", help="write the chosen sizes into this design file and size the "
                        "clock generator for them with ngspice")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        context = context_of(design, load_parameters(args.corners))
        start = start_point(design)
        begun = time.perf_counter()
        if args.evaluate:
            point, predictions = start, predict_all(start, context)
        else:
            with ProcessPoolExecutor(args.jobs) if args.jobs > 1 else contextlib.nullcontext() as pool:
                point, predictions = Search(context, trials=args.trials, seed=args.seed, pool=pool).run()
            print(f"search: {args.trials} trials in {time.perf_counter() - begun:.1f} s")
        print(f"point: {describe(point)}")
        print(f"area {area(point, context.parameters):.0f} um2, gate charge "
              f"{gate_charge(point, context.parameters.oxide_f_per_um2) * 1e15:.1f} fC")
        print("\n".join(table_lines(predictions)))
        checks = check(predictions, context.row_list)
        print("\n".join(check_lines(checks)))
        quarter = predict_all(point.quarter(), context)
        print("input switches at a quarter width (design review R2)")
        print("\n".join(f"| {name} | {figures['sfdr_db']:.2f} dB | {figures['bw_mhz']:.0f} MHz |"
                        for name, figures in quarter.items() if "sfdr_db" in figures))
        for name in ("ss_cold", "ss_hot"):
            limit = path_limit(point, context, name)
            print(f"largest trunk budget at {name}: {limit:.1f} ohm (an extraction of {limit / RES_HIGH_HOT:.1f} ohm)")
        if not all(item.passed for item in checks):
            print("the point misses a row with its margin", file=sys.stderr)
            return 1
        if args.write:
            write_design(args.write, point)
            sized = design_file.load(args.write)
            with tempfile.TemporaryDirectory(prefix="roavol_size_") as scratch:
                generator, figures = clock.size(sized, scratch)
            clock.write(args.write, generator)
            print(f"clock generator: {dataclasses.asdict(generator)}, at tt {figures}")
    except (SizeError, design_file.DesignError, device.DeviceError, model.ModelError, clock.ClockError) as error:
        print(f"roavol size: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
