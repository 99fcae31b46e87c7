"""Simulation floor of the sampler's SFDR at tt (design review B5).

The tone bench runs twice at tt, on cells/sampler.spice and on a copy in which
every switch is the floor switch of the one-switch study (benches/switch.sp and
roavol.phase_step). That switch is a behavioural conductance

    k (overdrive - (vdd - v(gate)))   down to its cut-off at zero,

which follows the gate edge but not the signal. k and overdrive are the tangent
of the switch's own conductance against its gate at vdd, with its channel at the
tone bench's bias level, so that k times overdrive is its on-conductance there. They
come from one ngspice .op of a copy of each switch's instance line, each copy
with drain and source 1 and 2 mV apart and the secants extrapolated to zero
drive, as roavol.device measures its tables.

The input, Vcm and cross switches are always replaced. The bit drivers are
replaced too by default, because their drain junctions sit on the bottom plates
that the input drives while tracking. With --drivers transistor they stay, which
shows the share of those junctions. Each replaced switch leaves a copy of its
transistor with drain and source on vcm, or on its reference for a bit driver, so
that the gate lines keep their load and the edges their timing.

The floor must lie at least 20 dB under the transistor figure, or the transistor
figure is flagged and the command exits with 1. A run that fails exits with 2.
"""

import argparse
import math
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roavol import design, device, files, phase_step, sampler, tone  # noqa: E402
from roavol.units import quantity  # noqa: E402

TONE = ROOT / "benches" / "tone.sp"
NETLIST = ROOT / "cells" / "sampler.spice"
DESIGN = ROOT / "design" / "sampler.json"
CORNER = "tt"
MODEL = "sky130_fd_pr__nfet_01v8"
FLOOR_MARGIN_DB = 20.0

# Switches by role, and the tone bench's parameter that gives each one's channel level
SAMPLING = ("input switch", "vcm switch", "cross switch")
DRIVER = "bit driver"
LEVELS = {"input switch": "common", "vcm switch": "vcm_level", "cross switch": "vcm_level"}
REFERENCES = {"vrefp": "vref_high", "vrefn": "vref_low"}

# Tangent of the conductance against the gate, and drives as in roavol.device
GATE_STEP_V = 0.01
DRIVES_V = device.DRIVES_V
CURRENT = re.compile(r"^i\((v[pm]_\d+_\d+_\d+)\)\s*=\s*(\S+)\s*$", re.MULTILINE)


class FloorError(ValueError):
    pass


@dataclass(frozen=True)
class Law:
    """The floor switch's law: k (overdrive - (vhigh - gate)) down to zero, in S/V and V."""

    k: float
    overdrive: float
    level: float

    @property
    def resistance(self):
        return 1 / (self.k * self.overdrive)


def switches(drivers=True, design_file=DESIGN):
    """The sampler's devices that the floor replaces, from the design file."""
    roles = SAMPLING + ((DRIVER,) if drivers else ())
    try:
        chosen = design.load(design_file)
    except design.DesignError as error:
        raise FloorError(str(error)) from None
    return [part for part in sampler.devices(chosen) if part.role in roles]


def bench_levels(bench=TONE):
    """The tone bench's default levels of the inputs, vcm and the references."""
    text = files.read_text(bench, FloorError)
    names = set(LEVELS.values()) | set(REFERENCES.values())
    levels = {}
    for name in names:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FloorError(f"{bench} sets .param {name} {len(found)} times, not once")
        try:
            levels[name] = float(found[0])
        except ValueError:
            raise FloorError(f"{bench}: .param {name} = {found[0]}, not a number") from None
    return levels


def channel(part, levels):
    """The port that holds a switch's bias level, and that level."""
    if part.role == DRIVER:
        port = part.pins["s"]
        if port not in REFERENCES:
            raise FloorError(f"bit driver {part.name} has its source on {port}, not on a reference")
        return port, levels[REFERENCES[port]]
    return "vcm", levels[LEVELS[part.role]]


def statements(netlist):
    """The netlist as statements, each a first line and its continuation lines."""
    result = []
    for line in netlist.split("\n"):
        if line.startswith("+") and result:
            result[-1].append(line)
        else:
            result.append([line])
    return result


def located(netlist, parts):
    """The statement index of each switch, checked against the design's pins and size.

    A switch that is missing, stated twice, or drawn on other nets or another
    size than the design gives fails.
    """
    found = {}
    wanted = {f"XM{part.name}": part for part in parts}
    blocks = statements(netlist)
    for index, statement in enumerate(blocks):
        words = statement[0].split()
        if words and words[0] in wanted:
            if words[0] in found:
                raise FloorError(f"the netlist states {words[0]} twice")
            found[words[0]] = index
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FloorError(f"the netlist lacks {len(missing)} switches: {', '.join(missing[:5])}")

    # nets and size of each
    for instance, index in found.items():
        part = wanted[instance]
        words = " ".join(blocks[index]).split()
        pins = [part.pins[key] for key in ("d", "g", "s", "b")]
        if words[1:5] != pins or words[5:6] != [MODEL]:
            raise FloorError(f"{instance} is {' '.join(words[1:6])}, not {' '.join(pins)} {MODEL}")
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for key, expected in (("W", part.w), ("L", part.l), ("nf", part.nf)):
            try:
                value = float(size[key])
            except KeyError:
                raise FloorError(f"{instance} has no {key}") from None
            except ValueError:
                raise FloorError(f"{instance} has {key} = {size[key]}, not a number") from None
            if abs(value - expected) > 1e-9:
                raise FloorError(f"{instance} has {key} = {size[key]}, not the design's {expected:g}")
    return found


def parameters(statement):
    """An instance's statement after its model name."""
    first = statement[0].split(None, 6)
    return [first[6] if len(first) > 6 else ""] + statement[1:]


def law_deck(netlist, parts, levels, corner=CORNER):
    """One .op deck with six copies of each switch: three gate levels about vdd, two drives each."""
    vhigh = device.corner_named(corner).vdd
    blocks = statements(netlist)
    found = located(netlist, parts)
    lines = [phase_step.header(corner).rstrip("\n")]
    gates = (vhigh - GATE_STEP_V, vhigh, vhigh + GATE_STEP_V)
    lines += [f"vgate_{index} gate_{index} 0 {level:g}" for index, level in enumerate(gates)]
    for slot, part in enumerate(parts):
        _, level = channel(part, levels)
        rest = parameters(blocks[found[f"XM{part.name}"]])
        lines += [f"* XM{part.name} with its channel at {level:g} V", f"vlevel_{slot} level_{slot} 0 {level:g}"]
        for gate in range(len(gates)):
            for drive_index, drive in enumerate(DRIVES_V):
                tag = f"{slot}_{gate}_{drive_index}"
                lines += [f"XM{part.name}_{tag} drain_{tag} gate_{gate} source_{tag} 0 {MODEL} {rest[0]}", *rest[1:]]
                lines += [f"vp_{tag} drain_{tag} level_{slot} {drive / 2:g}",
                          f"vm_{tag} level_{slot} source_{tag} {drive / 2:g}"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print i(v{side}_{slot}_{gate}_{drive})" for slot in range(len(parts)) for gate in range(3)
              for drive in range(len(DRIVES_V)) for side in "pm"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def laws(text, parts, levels, corner=CORNER):
    """The law of each switch from the .op's printed currents.

    The mean of the drain and source currents cancels the junction leakage.
    A missing, repeated or garbled current fails, as does a switch that is not
    on at vdd or whose conductance does not rise with its gate.
    """
    vhigh = device.corner_named(corner).vdd
    currents = {}
    for name, word in CURRENT.findall(text):
        if name in currents:
            raise FloorError(f"the .op prints i({name}) twice")
        try:
            currents[name] = float(word)
        except ValueError:
            raise FloorError(f"the .op prints i({name}) = {word!r}, not a number") from None
        if not math.isfinite(currents[name]):
            raise FloorError(f"the .op prints i({name}) = {word}, not a finite number")
    result = {}
    for slot, part in enumerate(parts):
        conductance = []
        for gate in range(3):
            secants = []
            for drive_index, drive in enumerate(DRIVES_V):
                names = [f"v{side}_{slot}_{gate}_{drive_index}" for side in "pm"]
                absent = [name for name in names if name not in currents]
                if absent:
                    raise FloorError(f"the .op does not print i({absent[0]}) of XM{part.name}")
                secants.append(-(currents[names[0]] + currents[names[1]]) / 2 / drive)
            (small, large), (first, second) = DRIVES_V, secants
            conductance.append((large * first - small * second) / (large - small))
        k = (conductance[2] - conductance[0]) / (2 * GATE_STEP_V)
        if not conductance[1] > 0 or not k > 0:
            raise FloorError(f"XM{part.name} reads {conductance[1]:.4g} S and {k:.4g} S/V at vdd, "
                             "not a switch that is on")
        overdrive = conductance[1] / k
        if overdrive >= vhigh:
            raise FloorError(f"XM{part.name} has an overdrive of {overdrive:.4g} V, not under vdd {vhigh:g} V")
        result[part.name] = Law(k=k, overdrive=overdrive, level=channel(part, levels)[1])
    return result


def measure(netlist, parts, levels, folder, corner=CORNER):
    """The law of each switch from one ngspice .op."""
    stdout, _ = phase_step.simulate(law_deck(netlist, parts, levels, corner), folder, "laws")
    return laws(stdout, parts, levels, corner)


def floor_netlist(netlist, parts, chosen_laws, levels, corner=CORNER):
    """The netlist with each switch made its floor switch and its transistor left as the gate's load."""
    vhigh = device.corner_named(corner).vdd
    found = located(netlist, parts)
    absent = [part.name for part in parts if part.name not in chosen_laws]
    if absent:
        raise FloorError(f"no law for {len(absent)} switches: {', '.join(absent[:5])}")
    replaced = {found[f"XM{part.name}"]: part for part in parts}
    lines = ["* Floor copy of cells/sampler.spice, written by tools/floor_run.py"]
    for index, statement in enumerate(statements(netlist)):
        if index not in replaced:
            lines += statement
            continue
        part = replaced[index]
        law = chosen_laws[part.name]
        drain, gate, source, body = (part.pins[key] for key in ("d", "g", "s", "b"))
        port, _ = channel(part, levels)
        rest = parameters(statement)
        lines += [f"* floor switch of XM{part.name}, {law.resistance:.4g} ohm with its channel at {law.level:g} V",
                  f"B{part.name}_floor {drain} {source} i = {law.k:.6g} * max({law.overdrive:.6g} - ({vhigh:g} - "
                  f"v({gate})), 0) * (v({drain}) - v({source}))",
                  f"XM{part.name}_gate_load {port} {gate} {port} {body} {MODEL} {rest[0]}", *rest[1:]]
    return "\n".join(lines)


def run_tone(netlist, parameters, folder, corner=CORNER):
    """The tone bench's figures and the run's time in seconds."""
    folder = Path(folder)
    start = time.monotonic()
    deck = phase_step.sampler_deck(TONE, netlist, corner, parameters, folder)
    stdout, _ = phase_step.simulate(deck, folder, "tone")
    figures = tone.tone_figures(stdout, tone.read_edges(folder / "edges.txt"), corner)
    figures["run_s"] = time.monotonic() - start
    return figures


def verdict(floor_db, transistor_db):
    """The floor's margin over the transistor's SFDR, and whether it is at least 20 dB."""
    for name, value in (("floor", floor_db), ("transistor", transistor_db)):
        if not math.isfinite(value):
            raise FloorError(f"the {name} sfdr_db is {value}, not a finite number")
    margin = floor_db - transistor_db
    return margin, margin >= FLOOR_MARGIN_DB


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/floor_run.py", description=__doc__.split("\n")[0])
    parser.add_argument("--drivers", choices=("linear", "transistor"), default="linear",
                        help="bit drivers made floor switches (default) or left as transistors")
    parser.add_argument("--maxstep", type=quantity,
                        help="maximum step of both tone runs, such as 5p (default: the bench's)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may run on)")
    parser.add_argument("--folder", help="folder for the runs (default: a temporary one)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.folder or scratch)
        try:
            netlist = files.read_text(NETLIST, FloorError)
            parts = switches(drivers=args.drivers == "linear")
            levels = bench_levels()
            chosen = measure(netlist, parts, levels, folder / "laws")
            floor = floor_netlist(netlist, parts, chosen, levels)
            (folder / "sampler_floor.spice").write_text(floor + "\n")
            settings = {} if args.maxstep is None else {"maxstep": args.maxstep}
            with ProcessPoolExecutor(args.jobs) as pool:
                runs = {name: pool.submit(run_tone, text, settings, folder / name)
                        for name, text in (("transistor", netlist), ("floor", floor))}
                figures = {name: future.result() for name, future in runs.items()}
            margin, holds = verdict(figures["floor"]["sfdr_db"], figures["transistor"]["sfdr_db"])
        except (FloorError, phase_step.RunError, tone.ToneError, device.DeviceError) as error:
            print(f"floor run error: {error}", file=sys.stderr)
            return 2

    print(f"Laws of the floor switches at {CORNER}, bit drivers {args.drivers}")
    print("| switch | W/L (um) | nf | channel (V) | on-resistance (ohm) | k (mS/V) | overdrive (V) |")
    print("|---|---|---|---|---|---|---|")
    for part in parts:
        law = chosen[part.name]
        print(f"| XM{part.name} | {part.w:g}/{part.l:g} | {part.nf} | {law.level:g} | {law.resistance:.2f} | "
              f"{law.k * 1e3:.4g} | {law.overdrive:.4f} |")
    print()
    step = "the bench's" if args.maxstep is None else f"{args.maxstep * 1e12:g} ps"
    print(f"Tone bench at {CORNER}, maximum step {step}")
    print("| run | sfdr_db | hd2_db | hd3_db | hd2_side_db | gain_db | edge_gap_ps | time (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, values in figures.items():
        print(f"| {name} | {values['sfdr_db']:.2f} | {values['hd2_db']:.1f} | {values['hd3_db']:.2f} | "
              f"{values['hd2_side_db']:.2f} | {values['gain_db']:.4f} | {values['edge_gap_ps']:.1f} | "
              f"{values['run_s']:.0f} |")
    print()
    outcome = "holds" if holds else "is flagged"
    print(f"floor margin = {margin:.2f} dB, at least {FLOOR_MARGIN_DB:g} dB: the transistor figure {outcome}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
