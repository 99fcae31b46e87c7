"""Characterisation runs of the sampler's noise bench outside sign-off.

`cap_low` runs the bench at capacitance low and 125 C, a corner that no
locked row covers, with the tt devices at 1.8 V, the kit's low resistor and
capacitor corners and seed 1. `seeds` runs it at tt with seeds 1 to 4, to
show the spread of the reading about the .noise integral. Each ngspice run has
one thread and its own folder, and the runs share a process pool.
"""

import argparse
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roavol import corners, device, noise, phase_step  # noqa: E402

BENCH = ROOT / "benches" / "noise.sp"
CAP_LOW = corners.NOISE_CORNER
SEEDS = (1, 2, 3, 4)


def run(corner, seed, folder):
    netlist = (ROOT / "cells" / "sampler.spice").read_text()
    deck = phase_step.sampler_deck(BENCH, netlist, corner, {}, folder, seed=seed)
    stdout, _ = phase_step.simulate(deck, folder, "noise")
    return noise.figures(stdout, noise.read_record(Path(folder) / "record.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/noise_runs.py", description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=("cap_low", "seeds"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may run on)")
    parser.add_argument("--folder", help="folder for the runs (default: a temporary one)")
    args = parser.parse_args(argv)
    plan = [(CAP_LOW, 1)] if args.run == "cap_low" else [("tt", seed) for seed in SEEDS]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.folder or scratch)
        try:
            with ProcessPoolExecutor(args.jobs) as pool:
                futures = [pool.submit(run, corner, seed, folder / f"seed_{seed}") for corner, seed in plan]
                results = [future.result() for future in futures]
        except (phase_step.RunError, noise.NoiseError) as error:
            print(f"noise runs error: {error}", file=sys.stderr)
            return 2
    if args.run == "cap_low":
        print(f"corner {CAP_LOW.name}: {CAP_LOW.process}, {CAP_LOW.vdd:g} V, {CAP_LOW.temp:g} C, "
              f"res {CAP_LOW.res}, cap {CAP_LOW.cap}")
    print("| corner | seed | vn_uvrms | vn_error_uvrms | vn_track_uvrms | charge_gain |")
    print("|---|---|---|---|---|---|")
    for (corner, seed), figures in zip(plan, results):
        name = corner.name if isinstance(corner, device.Corner) else corner
        print(f"| {name} | {seed} | {figures['vn_uvrms']:.2f} | {figures['vn_error_uvrms']:.2f} | "
              f"{figures['vn_track_uvrms']:.2f} | {figures['charge_gain']:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
