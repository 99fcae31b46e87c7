"""Model against the ngspice phase-step bench: figures and run times at a few fall times."""

import argparse
import tempfile
import time
from pathlib import Path

from roavol import cli, device, model, phase_step, spectrum

POINT = {"w": "10u", "l": "0.15u", "cap": "200f", "bias": "0.5", "amp": "0.2", "fin": "100.3e6"}
FALLS = ("10p", "40p", "160p", "640p")
EVALUATIONS = 20


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=int, default=16, help="phase steps of the ngspice record")
    args = parser.parse_args()

    print("The law columns solve the model's own device law directly, without the series.")
    print("| fall | HD2 ngspice | HD2 law | HD2 model | HD3 ngspice | HD3 law | HD3 model | ngspice gain | "
          "ngspice pedestal mV | ngspice s | model ms | ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory(prefix="roavol_benchmark_") as scratch:
        for fall in FALLS:
            params = dict(POINT, fall=fall, npoints=args.points)
            start = time.perf_counter()
            simulated = phase_step.run_switch(params, Path(scratch) / fall, corner=args.corner,
                                              load="ideal")["harmonics"]
            ngspice = time.perf_counter() - start

            arguments = ["--corner", args.corner, "--fall", fall]
            for name, value in POINT.items():
                arguments += [f"--{name}", value]
            options = cli.model_parser().parse_args(arguments)
            start = time.perf_counter()
            for _ in range(EVALUATIONS):
                predicted = cli.evaluate(options)
            seconds = (time.perf_counter() - start) / EVALUATIONS

            # direct solution of the same law
            switch = model.bias(device.load(args.corner, options.w, options.l), device.corner_named(args.corner).vdd,
                                options.bias, options.fall).switch
            network = model.single_network(switch, predicted["load_f"])
            law = spectrum.harmonics(model.phase_steps(network, options.amp, options.fin, points=args.points,
                                                       physical=True))

            gain = simulated["fundamental"] / options.amp
            pedestal = (simulated["dc"] - options.bias) * 1e3
            print(f"| {fall} | {simulated['hd2_db']:.1f} | {law['hd2_db']:.1f} | {predicted['hd2_db']:.1f} | "
                  f"{simulated['hd3_db']:.1f} | {law['hd3_db']:.1f} | {predicted['hd3_db']:.1f} | {gain:.3f} | "
                  f"{pedestal:.1f} | {ngspice:.2f} | {seconds * 1e3:.0f} | {ngspice / seconds:.0f} |")


if __name__ == "__main__":
    main()
