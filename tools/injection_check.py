"""Channel charge injection of the study's switch, by direct solution against the ngspice fall-time study.

Every input comes from study/inputs_tt.json and from one ngspice run of the switch
with drain and source on one node, an operating point at the bias and a DC sweep of
the gate and the channel level. The held record is solved directly, with half of the
channel charge leaving through the capacitor's side while the channel conducts and
the overlap capacitance coupling the gate throughout. Two device laws are solved.

| law | conductance | channel charge |
|---|---|---|
| linear | the model's law, k (V - n u) + c u^2 / 2 | Cch (V - n v), V the law's overdrive |
| device | the swept gds in series with the diffusion resistance | the swept -(qd + qs) |

Cch is -(cdg + csg) of the operating point and the overlap capacitance is its cgdo.
"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline, RectBivariateSpline
from spicelib import RawRead

from roavol import device, model, phase_step, spectrum, study

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "study" / "inputs_tt.json"
STUDY = (ROOT / "study" / "fall_time_tt.csv", ROOT / "study" / "reference_tt.csv")
INSTANCE = "@m.x1.msky130_fd_pr__nfet_01v8"
READINGS = ("cgg", "cgd", "cgs", "cgb", "cdg", "csg", "cdd", "cds", "csd", "css", "cgdo", "cgso", "qd", "qs", "gds")
PRINTED = re.compile(r"^\s*@m\.x1\.msky130_fd_pr__nfet_01v8\[(\w+)\]\s*=\s*(.*?)\s*$")

AMPLITUDE = 0.2
POINTS = 32
FREQUENCIES = (1e6, 25.1e6)
FALLS_PS = (10, 80, 160, 240, 320, 480, 640, 960, 1280)

# DC sweep of the gate from 0 V and of the channel level around the bias
GATE_STEP = 0.005
LEVEL_STEP = 0.01
LEVEL_SPAN = 0.35
# Room left on the channel levels for the pedestal and the tracking error
MARGIN = 0.1

DECK = """* switch of the study with drain and source on one node
.lib {kit} tt
.temp 27
x1 n g n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
vg g 0 {vhigh}
vn n 0 {bias}
.control
set num_threads=1
set numdgt=8
op
print {vectors}
save {instance}[gds] {instance}[qd] {instance}[qs] v(g) v(n)
dc vg 0 {vhigh} {gate_step} vn {low} {high} {level_step}
write sweep.raw
.endc
.end
"""


class CheckError(RuntimeError):
    pass


def gate_axis(vhigh):
    return np.round(np.arange(round(vhigh / GATE_STEP) + 1) * GATE_STEP, 9)


def level_axis(bias):
    count = round(2 * LEVEL_SPAN / LEVEL_STEP)
    return np.round(bias - LEVEL_SPAN + np.arange(count + 1) * LEVEL_STEP, 9)


def run_ngspice(folder, vhigh, bias):
    """The operating point and the path of the DC sweep's raw file, from one ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = level_axis(bias)
    try:
        library, _ = device.models("sky130A", "tt")
    except device.DeviceError as error:
        raise CheckError(str(error)) from None
    deck = DECK.format(kit=library, vhigh=vhigh, bias=bias, instance=INSTANCE, gate_step=GATE_STEP,
                       vectors=" ".join(f"{INSTANCE}[{name}]" for name in READINGS), low=levels[0],
                       high=levels[-1], level_step=LEVEL_STEP)
    try:
        stdout, _ = phase_step.simulate(deck, folder, "switch")
    except phase_step.RunError as error:
        raise CheckError(str(error)) from None
    return parse_operating_point(stdout), folder / "sweep.raw"


def parse_operating_point(text):
    """Every reading of the operating point, once each, as a finite number."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, word = match[1], match[2]
        if name in values:
            raise CheckError(f"line {number}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise CheckError(f"line {number}: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"line {number}: {name} is {word}, not a finite number")
        values[name] = value
    missing = [name for name in READINGS if name not in values]
    if missing:
        raise CheckError(f"the operating point lacks {', '.join(missing)}")
    return values


def capacitances(point, resistance):
    """Channel and overlap capacitances of the operating point and the series resistance of the diffusion.

    resistance is the switch's on-resistance between its terminals, from the device table.
    """
    channel = -(point["cdg"] + point["csg"])
    charge = -(point["qd"] + point["qs"])
    return {"channel": channel, "overlap": point["cgdo"], "charge": charge, "charge_overdrive": charge / channel,
            "charge_body": (point["cdd"] + point["cds"] + point["csd"] + point["css"]) / channel,
            "series": resistance - 1 / point["gds"]}


@dataclass(frozen=True)
class Injection:
    """Charge of the linear law: channel (V - shift - n v) while positive, v the channel level of side.

    side is "mean" for the mean of both ends or "input" for the input end.
    """

    channel: float
    overlap: float
    shift: float = 0.0
    side: str = "mean"


def integrate(derivative, state, spans, tolerance, point):
    """The state at the end of consecutive spans, each with its own step limit."""
    for first, last, step in spans:
        solution = solve_ivp(derivative, (first, last), state, method="DOP853", rtol=tolerance, atol=1e-15,
                             max_step=step)
        if not solution.success:
            raise CheckError(f"phase step {point} did not converge: {solution.message}")
        state = solution.y[:, -1]
    return state


def linear_record(switch, load, injection, frequency, amplitude=AMPLITUDE, points=POINTS):
    """Held output of the linear law over one period of input phase, through the whole gate fall.

    The state is the charge of the capacitor node over its own capacitance, so that it
    moves only by the conduction current. The node's own capacitance is the load less
    the channel's share n Cch / 2, which the load holds as part of the drain capacitance.
    """
    omega = 2 * math.pi * frequency
    body = switch.body
    own = load - injection.channel * body / 2
    share = injection.channel / own / 2
    tau = load / switch.conductance
    start = -switch.ramp - 40 * tau
    end = (switch.vhigh - switch.overdrive) / switch.slope

    def level(t):
        return min(switch.overdrive, -switch.slope * t)

    def output(state, x, t):
        fixed = state + injection.overlap * (level(t) + switch.vhigh - switch.overdrive) / own
        head = level(t) - injection.shift
        if injection.side == "input":
            return fixed + share * (head - body * x) if head > body * x else fixed
        conducting = (fixed + share * (head - body * x / 2)) / (1 + share * body / 2)
        return conducting if head > body * (x + conducting) / 2 else fixed

    record = []
    for n in range(points):
        phase = 2 * math.pi * n / points

        def signal(t):
            return amplitude * math.cos(omega * t + phase)

        def derivative(t, state):
            x = signal(t)
            return [model._channel(switch, level(t), x, output(state[0], x, t), physical=True) / own]

        # steady tracking with the gate high
        x = signal(start)
        y = amplitude * float(np.real(np.exp(1j * (omega * start + phase)) / (1 + 1j * omega * tau)))
        head = switch.overdrive - injection.shift
        side = x if injection.side == "input" else (x + y) / 2
        state = [y - injection.overlap * switch.vhigh / own - share * max(head - body * side, 0.0)]

        state = integrate(derivative, state, ((start, -switch.ramp, tau / 4), (-switch.ramp, end, switch.fall / 400)),
                          1e-12, n)
        record.append(output(state[0], signal(end), end))
    return np.array(record)


@dataclass(frozen=True)
class Curves:
    """Swept conductance and channel charge of the switch over gate level and channel level.

    current holds the integral over the channel level of the terminal conductance, so
    that the current from level a to level b is current(b) - current(a).
    """

    bias: float
    vhigh: float
    levels: np.ndarray
    current: RectBivariateSpline
    charge: RectBivariateSpline

    def conduction(self, gate, near, far):
        return float(self.current(gate, self.bias + near)[0, 0] - self.current(gate, self.bias + far)[0, 0])


def curves_of(raw, vhigh, bias, series):
    """Curves from the sweep's raw file, the gate level inner."""
    try:
        reading = RawRead(str(raw))
    except (OSError, ValueError) as error:
        raise CheckError(f"{raw}: the sweep cannot be read ({error})") from None
    gates, levels = gate_axis(vhigh), level_axis(bias)
    shape = (levels.size, gates.size)

    def grid(name):
        try:
            wave = np.asarray(reading.get_trace(name).get_wave(), dtype=float)
        except (IndexError, KeyError):
            raise CheckError(f"{raw} lacks {name}") from None
        if wave.size != gates.size * levels.size or not np.all(np.isfinite(wave)):
            raise CheckError(f"{raw}: {name} has {wave.size} points or a non-finite one, not {gates.size * levels.size}")
        return wave.reshape(shape).T

    for name, column in (("v(g)", 0), ("v(n)", 1)):
        swept = grid(name)
        if np.max(np.abs(swept - np.meshgrid(gates, levels, indexing="ij")[column])) > 1e-6:
            raise CheckError(f"{raw}: {name} does not follow the sweep's axes")

    charge = -(grid(f"{INSTANCE}[qd]") + grid(f"{INSTANCE}[qs]"))
    return curves_from_grids(gates, levels, grid(f"{INSTANCE}[gds]"), charge, series, vhigh, bias)


def curves_from_grids(gates, levels, conductance, charge, series, vhigh, bias):
    """Curves from grids over (gate, level) of the core's conductance and the channel charge."""
    # gds is under 1e-20 S at a gate of 0 V, so it is kept positive before the inversion
    terminal = 1 / (1 / np.maximum(conductance, 1e-30) + series)
    integral = np.array([CubicSpline(levels, row).antiderivative()(levels) for row in terminal])
    return Curves(bias, vhigh, levels, RectBivariateSpline(gates, levels, integral),
                  RectBivariateSpline(gates, levels, charge))


def check_levels(curves, amplitude):
    """The input, its pedestal and its tracking error must stay within the swept channel levels."""
    reach = amplitude + MARGIN
    if curves.bias - reach < curves.levels[0] - 1e-12 or curves.bias + reach > curves.levels[-1] + 1e-12:
        raise CheckError(f"an amplitude of {amplitude} V with {MARGIN} V of room leaves the swept levels "
                         f"{curves.levels[0]:g} to {curves.levels[-1]:g} V")


def device_record(curves, load, overlap, resistance, fall, frequency, amplitude=AMPLITUDE, points=POINTS):
    """Held output of the swept device over one period of input phase, through the whole gate fall.

    The channel level of the charge is the mean of both ends. The node's own capacitance
    is the load less the channel's share at the bias, half of -(d charge / d level).
    """
    check_levels(curves, amplitude)
    omega = 2 * math.pi * frequency
    slope = curves.vhigh / fall
    share = -0.5 * float(curves.charge(curves.vhigh, curves.bias, dy=1)[0, 0])
    own = load - share
    tau = load * resistance
    start = -40 * tau

    def gate(t):
        return curves.vhigh if t < 0 else max(curves.vhigh - slope * t, 0.0)

    record = []
    for n in range(points):
        phase = 2 * math.pi * n / points
        guess = [0.0]

        def signal(t):
            return amplitude * math.cos(omega * t + phase)

        def output(state, x, t):
            """Node level from the node charge by Newton's method; the charge falls as the level rises."""
            level = gate(t)
            y = guess[0]
            for _ in range(50):
                mean = curves.bias + (x + y) / 2
                error = y - overlap * level / own - float(curves.charge(level, mean)[0, 0]) / (2 * own) - state
                step = error / (1 - float(curves.charge(level, mean, dy=1)[0, 0]) / (4 * own))
                y -= step
                if abs(step) < 1e-13:
                    guess[0] = y
                    return y
            raise CheckError(f"phase step {n}: the node level did not settle at {t:.4g} s")

        def derivative(t, state):
            x = signal(t)
            return [curves.conduction(gate(t), x, output(state[0], x, t)) / own]

        # steady tracking with the gate high
        x = signal(start)
        y = amplitude * float(np.real(np.exp(1j * (omega * start + phase)) / (1 + 1j * omega * tau)))
        guess[0] = y
        state = [y - overlap * curves.vhigh / own
                 - float(curves.charge(curves.vhigh, curves.bias + (x + y) / 2)[0, 0]) / (2 * own)]

        state = integrate(derivative, state, ((start, 0.0, tau / 4), (0.0, fall, fall / 400)), 1e-10, n)
        record.append(output(state[0], signal(fall), fall))
    return np.array(record)


def study_figures(paths=STUDY):
    """HD2 and HD3 of the ngspice fall-time study and its 1 MHz reference by frequency and fall time in ps."""
    try:
        rows = [row for path in paths for row in study.read_table(path, study.FALL_COLUMNS)]
    except study.StudyError as error:
        raise CheckError(str(error)) from None
    return {(row["fin_hz"], round(row["fall_s"] * 1e12)): (row["hd2_db"], row["hd3_db"]) for row in rows}


def numbers(text, name):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise CheckError(f"{name} {text!r} is not a list of numbers") from None
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise CheckError(f"{name} {text!r} holds a value that is not a positive number")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default="/tmp/injection/check", help="run folder of ngspice")
    parser.add_argument("--falls", default=",".join(map(str, FALLS_PS)), help="fall times in ps")
    parser.add_argument("--frequencies", default=",".join(f"{value:g}" for value in FREQUENCIES), help="in Hz")
    parser.add_argument("--json", help="also write the table to this file")
    args = parser.parse_args(argv)
    falls = numbers(args.falls, "--falls")
    frequencies = numbers(args.frequencies, "--frequencies")

    # inputs
    inputs = json.loads(INPUTS.read_text())
    record = inputs["switch"]
    vhigh, bias, load = inputs["vhigh_v"], inputs["bias_v"], inputs["load_f"]
    resistance = record["on_resistance_ohm"]
    point, raw = run_ngspice(args.folder, vhigh, bias)
    derived = capacitances(point, resistance)
    for name in READINGS:
        print(f"{INSTANCE}[{name}] = {point[name]:.6g}")
    print(" ".join(f"{name} = {value:.6g}" for name, value in derived.items()))
    curves = curves_of(raw, vhigh, bias, derived["series"])
    ngspice = study_figures()

    def switch_of(fall):
        return model.Switch(k=record["k_a_per_v2"], overdrive=record["overdrive_v"], body=inputs["body"],
                            vhigh=vhigh, fall=fall, curvature=record["curvature_s_per_v2"])

    shift = record["overdrive_v"] - derived["charge_overdrive"]
    variants = {
        "linear, no injection": Injection(0.0, 0.0),
        "linear, mean": Injection(derived["channel"], derived["overlap"]),
        "linear, input": Injection(derived["channel"], derived["overlap"], side="input"),
        "linear, charge threshold": Injection(derived["channel"], derived["overlap"], shift=shift),
    }

    # direct solutions
    rows = []
    print("| f (MHz) | fall (ps) | figure | ngspice | " + " | ".join(variants) + " | device |")
    print("|---" * (len(variants) + 5) + "|")
    for frequency in frequencies:
        for fall_ps in falls:
            switch = switch_of(fall_ps * 1e-12)
            results = {name: spectrum.harmonics(linear_record(switch, load, injection, frequency))
                       for name, injection in variants.items()}
            results["device"] = spectrum.harmonics(device_record(curves, load, derived["overlap"], resistance,
                                                                 fall_ps * 1e-12, frequency))
            measured = ngspice.get((frequency, round(fall_ps)))
            for index, figure in enumerate(("hd2_db", "hd3_db")):
                row = {"frequency_hz": frequency, "fall_ps": fall_ps, "figure": figure,
                       "ngspice_db": measured[index] if measured else None,
                       "figures_db": {name: result[figure] for name, result in results.items()},
                       "gain": {name: result["fundamental"] / AMPLITUDE for name, result in results.items()},
                       "pedestal_v": {name: result["dc"] for name, result in results.items()}}
                rows.append(row)
                reference = "-" if measured is None else f"{measured[index]:.1f}"
                print(f"| {frequency / 1e6:g} | {fall_ps:g} | {figure[:3].upper()} | {reference} | "
                      + " | ".join(f"{value:.1f}" for value in row["figures_db"].values()) + " |", flush=True)
    if args.json:
        Path(args.json).write_text(json.dumps({"operating_point": point, "derived": derived, "rows": rows},
                                              indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, model.ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"injection_check: {error}")
