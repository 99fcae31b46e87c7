"""Sizing of the clock generator for the design file's fall time and skew at tt.

The strength W/L of each edge's final driver sets its fall time and the
channel length of the first delay stage sets the skew. A driver is made weaker
by narrowing it to the minimum width and then by lengthening it. Each is found
by the secant method on the clock bench, run on the whole sampler's netlist
with the wiring capacitance of its layout on each inner net, so that every
gate sees its real load. `--write` puts the sizes into the design file.
"""

import argparse
import dataclasses
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from roavol import design as design_file
from roavol import phase_step, schematic, tone, wiring

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clock.sp"
WIRING = ROOT / "design" / "wiring.json"
CORNER = "tt"
TOLERANCE = 0.03
ITERATIONS = 16


class ClockError(RuntimeError):
    pass


def netlist(design, folder) -> str:
    """The sampler's netlist for a design, drawn and netlisted as the build does, with its wiring capacitance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sampler.sch").write_text(schematic.sampler_schematic(design, "design/sampler.json"))
    result = subprocess.run(["bash", str(ROOT / "tools" / "netlist.sh"), "sampler", str(folder), str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise ClockError(f"tools/netlist.sh failed: {result.stderr.strip()}")
    try:
        return wiring.annotate((folder / "sampler.spice").read_text(), wiring.load(WIRING))
    except wiring.WiringError as error:
        raise ClockError(str(error)) from None


def parameters(design) -> dict:
    """Run length and step of the clock bench, long and fine enough for the design's edges."""
    return {"stop": 2e-9 + 4e-12 * (design.clock.fall_ps + design.clock.skew_ps),
            "maxstep": min(1e-12, design.clock.fall_ps * 1e-14)}


def measure(design, folder, corner=CORNER) -> dict:
    """Fall times, skew and edge gap of one design at one corner."""
    folder = Path(folder)
    try:
        deck = phase_step.header(corner) + netlist(design, folder / "netlist")
    except phase_step.RunError as error:
        raise ClockError(str(error)) from None
    settings = parameters(design)
    try:
        return _run(deck, settings, folder, corner)
    except ClockError as error:
        first = error

    # ngspice reaches the stop time by adding steps. Where the step grid lands
    # on it, as at a fall of 80 ps, the last step is the rounding error of the
    # sum, some 1e-22 s, on which ngspice stops with "timestep too small" or
    # which wrdata prints as the time before it. The run is then repeated with
    # the stop half a step later, off the grid. The steps before the old stop
    # are the same in both runs.
    later = dict(settings, stop=settings["stop"] + settings["maxstep"] / 2)
    try:
        return _run(deck, later, folder / "stop_off_grid", corner)
    except ClockError as error:
        raise ClockError(f"{first}; with the stop half a step later, at {later['stop'] * 1e12:g} ps: {error}") from None


def _run(deck, settings, folder, corner) -> dict:
    """The clock bench's figures from one run of the bench with the given stop and step."""
    body = phase_step.with_parameters(BENCH.read_text().split("\n", 1)[1], settings, BENCH.name)
    try:
        stdout, _ = phase_step.simulate(deck + body, folder, "clock")
        return tone.clock_bench_figures(stdout, tone.read_edges(Path(folder) / "edges.txt"), corner)
    except (phase_step.RunError, tone.ToneError) as error:
        raise ClockError(str(error)) from None


def _secant(points, target):
    """The next trial of a rising figure from its last two trials, or a proportional step from one.

    A step never more than doubles or halves the last trial, so that a flat
    or noisy pair of trials cannot throw the search out of the models' range.
    """
    (x1, y1) = points[-1]
    if len(points) == 1 or points[-2][1] == y1:
        step = x1 * target / y1 if y1 > 0 else 2 * x1
    else:
        (x0, y0) = points[-2]
        step = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
    return min(max(step, x1 / 2), 2 * x1)


def driver(strength):
    """Width and length of a driver of strength W/L, at the minimum length where the width allows."""
    if strength * design_file.NFET_L_MIN_UM >= design_file.NFET_W_MIN_UM:
        return design_file.on_grid(strength * design_file.NFET_L_MIN_UM), design_file.NFET_L_MIN_UM
    return design_file.NFET_W_MIN_UM, design_file.on_grid(design_file.NFET_W_MIN_UM / strength)


def size(design, folder, report=print):
    """Driver widths and delay length that give the design's fall time and skew at tt."""
    generator = design.clock_generator
    fall = design.clock.fall_ps
    skew = design.clock.skew_ps
    history = {"early": [], "late": [], "delay": []}
    figures = None
    for iteration in range(ITERATIONS):
        trial = dataclasses.replace(design, clock_generator=generator)
        figures = measure(trial, Path(folder) / f"trial_{iteration}")
        report(f"trial {iteration}: early {generator.early_wn_um:g}/{generator.early_l_um:g} um, "
               f"late {generator.late_wn_um:g}/{generator.late_l_um:g} um, delay {generator.delay_l_um:g} um: "
               f"fall {figures['fall_vcm_ps']:.1f} and {figures['fall_input_ps']:.1f} ps, "
               f"skew {figures['skew_ps']:.1f} ps")
        errors = [abs(figures["fall_vcm_ps"] / fall - 1), abs(figures["fall_input_ps"] / fall - 1),
                  abs(figures["skew_ps"] / skew - 1)]
        if max(errors) <= TOLERANCE:
            return generator, figures

        # A stronger driver falls faster, so the secant runs on the inverse strength.
        # A driver within tolerance is kept, and the skew's secant uses only
        # trials with the same drivers, since a driver moves the skew too.
        history["early"].append((generator.early_l_um / generator.early_wn_um, figures["fall_vcm_ps"]))
        history["late"].append((generator.late_l_um / generator.late_wn_um, figures["fall_input_ps"]))
        history["delay"].append((generator.delay_l_um, figures["skew_ps"]))
        early_w, early_l = generator.early_wn_um, generator.early_l_um
        late_w, late_l = generator.late_wn_um, generator.late_l_um
        if errors[0] > TOLERANCE:
            early_w, early_l = driver(1 / _secant(history["early"], fall))
        if errors[1] > TOLERANCE:
            late_w, late_l = driver(1 / _secant(history["late"], fall))
        delay = _secant(history["delay"], skew)
        if (early_w, early_l, late_w, late_l) != (generator.early_wn_um, generator.early_l_um,
                                                  generator.late_wn_um, generator.late_l_um):
            history["delay"] = []
        generator = design_file.ClockGenerator(
            early_wn_um=early_w, early_l_um=early_l, late_wn_um=late_w, late_l_um=late_l,
            delay_l_um=design_file.on_grid(max(delay, design_file.NFET_L_MIN_UM)),
        )
    raise ClockError(f"no sizes within {TOLERANCE:.0%} of a {fall:g} ps fall and a {skew:g} ps skew after "
                     f"{ITERATIONS} trials (last: {figures})")


def write(path, generator):
    """The design file with the clock generator's sizes replaced and every other section kept."""
    design_file.write_sections(path, {"clock_generator": dataclasses.asdict(generator)})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.clock", description=__doc__.split("\n")[0])
    parser.add_argument("design", help="design file, for example design/sampler.json")
    parser.add_argument("--write", action="store_true", help="write the sizes into the design file")
    parser.add_argument("--folder", help="folder for the runs (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        with tempfile.TemporaryDirectory() as scratch:
            generator, figures = size(design, args.folder or scratch)
    except (design_file.DesignError, ClockError) as error:
        print(f"clock error: {error}", file=sys.stderr)
        return 2
    print(json.dumps({"clock_generator": dataclasses.asdict(generator), "at_tt": figures}, indent=2))
    if args.write:
        write(args.design, generator)
    return 0


if __name__ == "__main__":
    sys.exit(main())
