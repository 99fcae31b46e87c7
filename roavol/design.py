"""Reader of the sampler design file, the one source of sizes."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from roavol.files import read_object

TOLERANCE = 1e-9

# Magic's generator centres each transistor on its origin, so a width or
# length that is an odd number of 5 nm steps is drawn 5 nm longer. Sizes
# therefore step by 10 nm.
GRID_UM = 0.01
NFET_W_MIN_UM = 0.42
NFET_L_MIN_UM = 0.15
PFET_W_MIN_UM = 0.42
MIM_SIDE_MIN_UM = 1.0
MIM_SIDE_MAX_UM = 30.0
BIT_UNITS = {"b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "term": 1}
TOTAL_UNITS = 256

# Contact resistance of each terminal of a switch, about 250 ohm um over its
# width, which matches the 23 ohm that Magic's "rc" extraction adds to the
# 20 um MSB switch (design review, contact resistance)
CONTACT_OHM_UM = 250.0
TERMINALS = 2


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Clock:
    fall_ps: float
    skew_ps: float


@dataclass(frozen=True)
class Logic:
    wn_um: float
    wp_um: float
    l_um: float


@dataclass(frozen=True)
class ClockGenerator:
    early_wn_um: float
    early_l_um: float
    late_wn_um: float
    late_l_um: float
    delay_l_um: float


@dataclass(frozen=True)
class Paths:
    trunk_ohm: float
    top_ohm: float


@dataclass(frozen=True)
class Layout:
    finger_w_max_um: float


@dataclass(frozen=True)
class Design:
    path: str
    input_switch: Size
    vcm_switch: Size
    cross_switch: Size
    bit_driver: Size
    unit_cap: Size
    logic: Logic
    clock: Clock
    clock_generator: ClockGenerator
    paths: Paths
    layout: Layout
    about: str = ""


SECTIONS = {
    "input_switch": Size,
    "vcm_switch": Size,
    "cross_switch": Size,
    "bit_driver": Size,
    "unit_cap": Size,
    "logic": Logic,
    "clock": Clock,
    "clock_generator": ClockGenerator,
    "paths": Paths,
    "layout": Layout,
}


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {key} is {json.dumps(value)}, not a finite number")
    return float(value)


def _section(path, name, raw, kind):
    if not isinstance(raw, dict):
        raise DesignError(f"{path}: {name} is not an object")
    fields = list(kind.__dataclass_fields__)
    for key in raw:
        if key not in fields:
            raise DesignError(f"{path}: {name}.{key} is an unknown key (known: {', '.join(fields)})")
    values = {}
    for key in fields:
        if key not in raw:
            raise DesignError(f"{path}: {name}.{key} is missing")
        values[key] = _number(path, f"{name}.{key}", raw[key])
    return kind(**values)


def _at_least(path, key, value, minimum, what):
    if value < minimum - TOLERANCE:
        raise DesignError(f"{path}: {key} is {value:g} um, under the {minimum:g} um {what}")


def _check(design):
    path = design.path
    for name in ("input_switch", "vcm_switch", "cross_switch", "bit_driver"):
        switch = getattr(design, name)
        _at_least(path, f"{name}.w_um", switch.w_um, NFET_W_MIN_UM, "minimum width of nfet_01v8")
        _at_least(path, f"{name}.l_um", switch.l_um, NFET_L_MIN_UM, "minimum length of nfet_01v8")
    transistors = {
        "logic.wn_um": (design.logic.wn_um, NFET_W_MIN_UM, "minimum width of nfet_01v8"),
        "logic.wp_um": (design.logic.wp_um, PFET_W_MIN_UM, "minimum width of pfet_01v8"),
        "logic.l_um": (design.logic.l_um, NFET_L_MIN_UM, "minimum length of nfet_01v8"),
        "clock_generator.early_wn_um": (design.clock_generator.early_wn_um, NFET_W_MIN_UM, "minimum width of nfet_01v8"),
        "clock_generator.early_l_um": (design.clock_generator.early_l_um, NFET_L_MIN_UM, "minimum length of nfet_01v8"),
        "clock_generator.late_wn_um": (design.clock_generator.late_wn_um, NFET_W_MIN_UM, "minimum width of nfet_01v8"),
        "clock_generator.late_l_um": (design.clock_generator.late_l_um, NFET_L_MIN_UM, "minimum length of nfet_01v8"),
        "clock_generator.delay_l_um": (design.clock_generator.delay_l_um, NFET_L_MIN_UM, "minimum length of nfet_01v8"),
    }
    for key, (value, minimum, what) in transistors.items():
        _at_least(path, key, value, minimum, what)

    # Lengths are drawn as written, so each must lie on the drawn grid.
    lengths = {f"{name}.l_um": getattr(design, name).l_um for name in ("input_switch", "vcm_switch", "cross_switch", "bit_driver")}
    lengths["logic.l_um"] = design.logic.l_um
    for name in ("early_l_um", "late_l_um", "delay_l_um"):
        lengths[f"clock_generator.{name}"] = getattr(design.clock_generator, name)
    for key, value in lengths.items():
        if abs(value - on_grid(value)) > TOLERANCE:
            raise DesignError(f"{path}: {key} is {value:g} um, off the {GRID_UM * 1000:g} nm grid that transistors are drawn on")
    for key in ("trunk_ohm", "top_ohm"):
        value = getattr(design.paths, key)
        if value < 0:
            raise DesignError(f"{path}: paths.{key} is {value:g} ohm, negative")
    for key in ("w_um", "l_um"):
        value = getattr(design.unit_cap, key)
        _at_least(path, f"unit_cap.{key}", value, MIM_SIDE_MIN_UM, "minimum side of cap_mim_m3_1")
        if value > MIM_SIDE_MAX_UM + TOLERANCE:
            raise DesignError(
                f"{path}: unit_cap.{key} is {value:g} um, over the {MIM_SIDE_MAX_UM:g} um maximum side of cap_mim_m3_1"
            )
    for key in ("fall_ps", "skew_ps"):
        value = getattr(design.clock, key)
        if value <= 0:
            raise DesignError(f"{path}: clock.{key} is {value:g} ps, not positive")
    _at_least(
        path, "layout.finger_w_max_um", design.layout.finger_w_max_um, NFET_W_MIN_UM, "minimum width of nfet_01v8"
    )


def load(path) -> Design:
    path = str(path)
    raw = read_object(path, DesignError)

    # sections
    known = list(SECTIONS) + ["about"]
    for key in raw:
        if key not in known:
            raise DesignError(f"{path}: {key} is an unknown key (known: {', '.join(known)})")
    sections = {}
    for name, kind in SECTIONS.items():
        if name not in raw:
            raise DesignError(f"{path}: {name} is missing")
        sections[name] = _section(path, name, raw[name], kind)
    about = raw.get("about", "")
    if not isinstance(about, str):
        raise DesignError(f"{path}: about is not a string")

    design = Design(path=path, about=about, **sections)
    _check(design)
    return design


def write_sections(path, sections):
    """The design file with the given sections replaced and every other section kept, one section a line."""
    raw = read_object(path, DesignError)
    raw.update(sections)
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in raw.items()]
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def on_grid(value) -> float:
    """A size in um rounded to the 10 nm grid that the kit's devices are drawn on."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


def scaled_widths(total) -> dict:
    """Widths of one switch a bit, scaled with the bit's units, never under the minimum width."""
    return {bit: max(total * units / TOTAL_UNITS, NFET_W_MIN_UM) for bit, units in BIT_UNITS.items()}


def input_switch_widths(design) -> dict:
    return scaled_widths(design.input_switch.w_um)


def fingers(w, design) -> tuple:
    finger_max = design.layout.finger_w_max_um
    if w < NFET_W_MIN_UM - TOLERANCE:
        raise DesignError(f"{design.path}: a {w:g} um switch is under the {NFET_W_MIN_UM:g} um minimum width of nfet_01v8")
    count = max(1, math.ceil(w / finger_max - TOLERANCE))
    width = on_grid(w / count)

    # A width just over a whole number of fingers splits into narrow fingers.
    if width < NFET_W_MIN_UM - TOLERANCE:
        raise DesignError(
            f"{design.path}: a {w:g} um switch splits into {count} fingers of {width:g} um, "
            f"under the {NFET_W_MIN_UM:g} um minimum width of nfet_01v8 (see layout.finger_w_max_um)"
        )
    return count, width


def _switch_cell(w, l, design):
    count, width = fingers(w, design)
    return {"w": round(count * width, 4), "wf": width, "nf": count, "l": l}


def cells(design) -> dict:
    return {
        "unitcap": {"w": design.unit_cap.w_um, "l": design.unit_cap.l_um},
        "input_switch_msb": _switch_cell(input_switch_widths(design)["b7"], design.input_switch.l_um, design),
        "vcm_switch": _switch_cell(design.vcm_switch.w_um, design.vcm_switch.l_um, design),
        "cross_switch": _switch_cell(design.cross_switch.w_um, design.cross_switch.l_um, design),
    }


def contact_ohm(design) -> float:
    """Contact resistance of one side's switches, lumped in series with that side's input.

    The input switches of one side are in parallel. The top-plate branch
    between topp and topn is the cross switch beside the two Vcm switches in
    series, and each side takes half of it.
    """
    per_width = TERMINALS * CONTACT_OHM_UM
    inputs = per_width / sum(input_switch_widths(design).values())
    cross = per_width / design.cross_switch.w_um
    vcm = 2 * per_width / design.vcm_switch.w_um
    return inputs + 0.5 * cross * vcm / (cross + vcm)


def write_spice(design_path, out):
    """The bench parameters that come from the design file, as ngspice .param lines."""
    design = load(design_path)
    values = {
        "contact_ohm": contact_ohm(design),
        "trunk_ohm": design.paths.trunk_ohm,
        "top_ohm": design.paths.top_ohm,
    }
    lines = [f"* Generated from {design_path} by roavol.design. Do not edit."]
    lines += [f".param {name} = {value:.6g}" for name, value in values.items()]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def write_tcl(design_path, out):
    table = cells(load(design_path))
    lines = [f"# Generated from {design_path} by roavol.design. Do not edit."]
    for cell, values in table.items():
        for key, value in values.items():
            lines.append(f"dict set design {cell} {key} {value}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.design", description="Read and check the design file.")
    parser.add_argument("design", help="design file, for example design/sampler.json")
    output = parser.add_mutually_exclusive_group(required=True)
    output.add_argument("--tcl", metavar="OUT", help="write the cell parameters as a Tcl dict")
    output.add_argument("--json", action="store_true", help="print the cell parameters as JSON")
    output.add_argument("--spice", metavar="OUT", help="write the bench parameters as ngspice .param lines")
    args = parser.parse_args(argv)
    try:
        if args.tcl:
            write_tcl(args.design, args.tcl)
        elif args.spice:
            write_spice(args.design, args.spice)
        else:
            print(json.dumps(cells(load(args.design)), indent=2))
    except DesignError as error:
        print(f"design error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
