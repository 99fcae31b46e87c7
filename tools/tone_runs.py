"""Characterisation runs of the sampler's tone benches outside sign-off.

`long` runs the tone bench at tt with N = 16 on bin 3 and with N = 64 on
bin 11. `twotone` runs the two-tone bench at tt with N = 32 on bins 4 and 5
and with N = 64 on bins 1 and 9. `skew` sweeps the clock fall time at a fixed
skew, with the clock generator sized again at tt for each fall time, and runs
the tone and clock benches at ss_hot and ss_cold (design review R5). Each
ngspice run has one thread and its own folder, and the runs share a process
pool.
"""

import argparse
import dataclasses
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roavol import clock, design, phase_step, tone  # noqa: E402

TONE = ROOT / "benches" / "tone.sp"
TWOTONE = ROOT / "benches" / "twotone.sp"
CLOCK = ROOT / "benches" / "clock.sp"
FALLS_PS = (100, 200, 400, 800, 1600, 3200)
SWEEP_SKEW_PS = 200.0
SWEEP_CORNERS = ("ss_hot", "ss_cold")
LONG_FORMS = ({"npoints": 16, "tone_bin": 3}, {"npoints": 64, "tone_bin": 11})
TWOTONE_FORMS = ({"npoints": 32, "first_bin": 4, "second_bin": 5}, {"npoints": 64, "first_bin": 1, "second_bin": 9})

# The readout starts once the late edge has fallen, so it grows with the fall.
READOUT_NS = 2.0
READOUT_PER_FALL = 2.0


def run_tone(netlist, corner, parameters, folder):
    folder = Path(folder)
    stdout, _ = phase_step.simulate(phase_step.sampler_deck(TONE, netlist, corner, parameters, folder), folder, "tone")
    return tone.tone_figures(stdout, tone.read_edges(folder / "edges.txt"), corner)


def run_clock(netlist, corner, parameters, folder):
    folder = Path(folder)
    stdout, _ = phase_step.simulate(phase_step.sampler_deck(CLOCK, netlist, corner, parameters, folder), folder, "clock")
    return tone.clock_bench_figures(stdout, tone.read_edges(folder / "edges.txt"), corner)


def run_twotone(netlist, corner, parameters, folder):
    folder = Path(folder)
    stdout, _ = phase_step.simulate(phase_step.sampler_deck(TWOTONE, netlist, corner, parameters, folder), folder,
                                    "twotone")
    return tone.twotone_figures(stdout)


def at_tt(runner, forms, folder, jobs):
    """The figures of one bench at tt for each set of parameters, run side by side."""
    netlist = (ROOT / "cells" / "sampler.spice").read_text()
    with ProcessPoolExecutor(jobs) as pool:
        futures = [pool.submit(runner, netlist, "tt", form, Path(folder) / f"{runner.__name__}_n{form['npoints']}")
                   for form in forms]
        return [future.result() for future in futures]


def twotone_forms(folder, jobs):
    results = at_tt(run_twotone, TWOTONE_FORMS, folder, jobs)
    print("| N | tone bins | im3_dbc | im3_low_dbc | im3_high_dbc |")
    print("|---|---|---|---|---|")
    for form, figures in zip(TWOTONE_FORMS, results):
        print(f"| {form['npoints']} | {form['first_bin']}, {form['second_bin']} | {figures['im3_dbc']:.2f} | "
              f"{figures['im3_low_dbc']:.2f} | {figures['im3_high_dbc']:.2f} |")


def long_form(folder, jobs):
    results = at_tt(run_tone, LONG_FORMS, folder, jobs)
    print("| N | tone bin | sfdr_db | hd2_db | hd3_db | hd2_side_db |")
    print("|---|---|---|---|---|---|")
    for form, figures in zip(LONG_FORMS, results):
        print(f"| {form['npoints']} | {form['tone_bin']} | {figures['sfdr_db']:.2f} | {figures['hd2_db']:.1f} | "
              f"{figures['hd3_db']:.2f} | {figures['hd2_side_db']:.2f} |")


def sized(fall, folder):
    """The shipped design with the fall time set and the clock generator sized again at tt."""
    shipped = design.load(ROOT / "design" / "sampler.json")
    target = dataclasses.replace(shipped, clock=design.Clock(fall_ps=float(fall), skew_ps=SWEEP_SKEW_PS))
    generator, _ = clock.size(target, Path(folder) / "sizing", report=lambda line: None)
    chosen = dataclasses.replace(target, clock_generator=generator)
    return generator, clock.netlist(chosen, Path(folder) / "netlist"), clock.parameters(chosen)


def sweep_point(fall, corner, netlist, edges, folder):
    readout = READOUT_NS * 1e-9 + READOUT_PER_FALL * fall * 1e-12
    parameters = {"readout": readout, "maxstep": min(10e-12, fall * 1e-13)}
    figures = run_tone(netlist, corner, parameters, Path(folder) / "tone")
    figures.update(run_clock(netlist, corner, edges, Path(folder) / "clock"))
    return figures


def skew_sweep(folder, jobs):
    with ProcessPoolExecutor(jobs) as pool:
        futures = {fall: pool.submit(sized, fall, Path(folder) / f"fall_{fall}") for fall in FALLS_PS}
        sizes, unsized = {}, {}
        for fall, future in futures.items():
            try:
                sizes[fall] = future.result()
            except clock.ClockError as error:
                unsized[fall] = str(error)
        points = {(fall, corner): pool.submit(sweep_point, fall, corner, sizes[fall][1], sizes[fall][2],
                                              Path(folder) / f"fall_{fall}" / corner)
                  for fall in sizes for corner in SWEEP_CORNERS}
        points = {key: future.result() for key, future in points.items()}
    print("| fall at tt (ps) | early driver | late driver | delay L (um) | corner | fall (ps) | skew (ps) | "
          "edge_gap_ps | sfdr_db | hd2_side_db |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for (fall, corner), figures in points.items():
        generator = sizes[fall][0]
        print(f"| {fall} | {generator.early_wn_um:g}/{generator.early_l_um:g} | "
              f"{generator.late_wn_um:g}/{generator.late_l_um:g} | {generator.delay_l_um:g} | {corner} | "
              f"{figures['fall_input_ps']:.0f} | {figures['skew_ps']:.0f} | {figures['edge_gap_ps']:.0f} | "
              f"{figures['sfdr_db']:.2f} | {figures['hd2_side_db']:.2f} |")
    for fall, message in unsized.items():
        print(f"fall {fall} ps not sized: {message}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/tone_runs.py", description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=("long", "twotone", "skew"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may run on)")
    parser.add_argument("--folder", help="folder for the runs (default: a temporary one)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.folder or scratch)
        try:
            if args.run == "long":
                long_form(folder, args.jobs)
            elif args.run == "twotone":
                twotone_forms(folder, args.jobs)
            else:
                skew_sweep(folder, args.jobs)
        except (phase_step.RunError, tone.ToneError, clock.ClockError, design.DesignError) as error:
            print(f"tone runs error: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
