"""Resistance of the sampler's shared paths, read from its flat "rc" netlist and held against the design's budgets.

Magic's "rc" extraction splits a net into pieces joined by resistors. The
port node keeps the net's name, and the other pieces are named after it,
NET__label0xn1 and NET__label0xt1 as signoff writes them, NET.n1 and NET.t1 as
Magic does. Each path is a resistor network between two sets of pieces, and
its reading is the effective resistance with each set held together. The
trunk of a side runs from the input port to the pieces under the input
switches' sources and drains, and the top-plate path from the pieces under the
MIM top plates to those under the Vcm and cross switches. The worse side is
taken to res_high and 125 C by the sizer's factor and compared with the design
file's budget, which the sizer adds as one resistor in series.

The largest single piece is printed beside each reading and is not held to
the budget. For the trunk it is the port to the farthest switch terminal on
its own, for the top-plate path the farthest top plate on its own to the
switches held together. It bounds the reading from above, as the
held-together reading bounds from below whatever share of the current each
piece carries.

A path whose two sets share a node has no resistor to read. Magic keeps a net
lumped where its resistance is small beside the devices on it (design review
A1), so such a path is printed as lumped and fails, like a path that is open.
Magic also joins every label of a net into its port node, so a net labelled
at both ends of a path reads near zero. The command exits with 1 when a path
fails and with 2 when the input cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy

from roavol import design, files, size, weights
from roavol.sampler import SIDES

PATHS = ("trunk", "top")
PORTS = tuple(SIDES[side][key] for key in ("input", "top") for side in SIDES)

# The solve is dense, so a net of more pieces fails rather than filling memory
NODE_LIMIT = 4000


class PathsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    """One path of one side, measured, lumped or open."""
    state: str
    ohm: float = math.nan
    piece_ohm: float = math.nan
    piece: str = ""
    reason: str = ""


def read(path, ports=PORTS):
    """The flat netlist with its resistors, MOS devices and MIM units."""
    text = files.read_text(path, PathsError, "no such file")
    try:
        return weights.parse(text, str(path), ports, transistors=True)
    except weights.WeightsError as error:
        raise PathsError(str(error)) from None


def is_piece(node, net):
    return node == net or node.startswith(f"{net}__") or node.startswith(f"{net}.")


def network(netlist, net):
    """The resistors between pieces of one net. A resistor from a piece to another net fails."""
    resistors = []
    for resistor in netlist.resistors:
        ends = [is_piece(node, net) for node in (resistor.first, resistor.second)]
        if all(ends):
            resistors.append(resistor)
        elif any(ends):
            raise PathsError(f"{resistor.name} joins {resistor.first} and {resistor.second}, a piece of {net} and "
                             f"another net")
    return resistors


def terminals(netlist, net, device):
    """Pieces of a net under the drains and sources of MOS devices, or under the top plates of MIM units."""
    if device == "mos":
        nodes = [node for mos in netlist.transistors for node in (mos.drain, mos.source)]
    else:
        nodes = [mim.top for mim in netlist.mims]
    return sorted({node for node in nodes if is_piece(node, net)})


class Groups:
    """Nodes joined by zero-ohm resistors, each group named by its first node in sorted order."""

    def __init__(self, resistors):
        self.parent = {}
        for resistor in resistors:
            if resistor.ohms == 0:
                self.join(resistor.first, resistor.second)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = sorted((self.find(first), self.find(second)))
        self.parent[second] = first


def _conductance(resistors, groups):
    """The conductance matrix of the resistors between groups, and the index of each group."""
    index = {}
    entries = []
    for resistor in resistors:
        first, second = groups.find(resistor.first), groups.find(resistor.second)
        if resistor.ohms == 0 or first == second:
            continue
        for group in (first, second):
            index.setdefault(group, len(index))
        entries.append((index[first], index[second], 1 / resistor.ohms))
    if len(index) > NODE_LIMIT:
        raise PathsError(f"the net has {len(index)} pieces, over the reader's limit of {NODE_LIMIT}")
    matrix = numpy.zeros((len(index), len(index)))
    for first, second, conductance in entries:
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance
    return matrix, index


def _component(matrix, index, start):
    """The groups joined through resistors to the group start, start included."""
    if start not in index:
        return {start}
    seen = {index[start]}
    stack = [index[start]]
    while stack:
        for other in numpy.flatnonzero(matrix[stack.pop()]):
            if int(other) not in seen:
                seen.add(int(other))
                stack.append(int(other))
    return {group for group, position in index.items() if position in seen}


def _solve(matrix, right, first):
    try:
        return numpy.linalg.solve(matrix, right)
    except numpy.linalg.LinAlgError as error:
        raise PathsError(f"the network from {first} cannot be solved ({error})") from None


def measure(resistors, near, far, spread):
    """The effective resistance from the near pieces to the far pieces, each set held together.

    The largest single piece is the reading from each piece of the spread set
    ("near" or "far") on its own, with the others of its set left open.
    """
    groups = Groups(resistors)
    near_groups = {groups.find(node) for node in near}
    far_groups = {groups.find(node) for node in far}
    shared = sorted(node for node in set(near) | set(far) if groups.find(node) in near_groups & far_groups)
    if shared:
        return Reading("lumped", reason=f"both ends hold {', '.join(shared)} with no resistor between them")

    # pieces cut off from the first near piece
    first = sorted(near)[0]
    matrix, index = _conductance(resistors, groups)
    joined = _component(matrix, index, groups.find(first))
    cut = sorted(node for node in set(near) | set(far) if groups.find(node) not in joined)
    if cut:
        return Reading("open", reason=f"no resistor path from {first} to {', '.join(cut)}")

    # nodal analysis, near at 1 V and far at 0 V
    order = sorted(index[group] for group in joined)
    matrix = matrix[numpy.ix_(order, order)]
    place = {row: column for column, row in enumerate(order)}
    position = {group: place[index[group]] for group in near_groups | far_groups}
    held = numpy.zeros(len(order), dtype=bool)
    held[[position[group] for group in near_groups | far_groups]] = True
    voltage = numpy.zeros(len(order))
    voltage[[position[group] for group in near_groups]] = 1.0
    free = ~held
    voltage[free] = _solve(matrix[numpy.ix_(free, free)], -matrix[numpy.ix_(free, held)] @ voltage[held], first)
    current = sum((matrix @ voltage)[position[group]] for group in near_groups)
    if not (math.isfinite(current) and current > 0):
        raise PathsError(f"the solve from {first} gave a current of {current!r} A")

    # each piece of the spread set alone, with 1 A into it and the other set at 0 V
    pieces, ground = (near, far_groups) if spread == "near" else (far, near_groups)
    names = {}
    for node in sorted(pieces):
        names.setdefault(groups.find(node), node)
    kept = numpy.ones(len(order), dtype=bool)
    kept[[position[group] for group in ground]] = False
    rows = numpy.cumsum(kept) - 1
    reduced = matrix[numpy.ix_(kept, kept)]
    injected = numpy.zeros((len(reduced), len(names)))
    for column, group in enumerate(names):
        injected[rows[position[group]], column] = 1.0
    singles = _solve(reduced, injected, first)[[rows[position[group]] for group in names], range(len(names))]
    largest = int(numpy.argmax(singles))
    return Reading("measured", float(1 / current), float(singles[largest]), list(names.values())[largest])


def side(netlist, name):
    """The trunk and the top-plate path of one side."""
    nets = SIDES[name]
    port, top = nets["input"], nets["top"]

    # trunk, port to the input switches
    switches = terminals(netlist, port, "mos")
    if not switches:
        raise PathsError(f"{port} has no input switch (no MOS drain or source on a piece of it)")
    trunk = measure(network(netlist, port), [port], switches, "far")

    # top plates to the Vcm and cross switches
    plates = terminals(netlist, top, "mim")
    if not plates:
        raise PathsError(f"{top} has no MIM top plate on a piece of it")
    switches = terminals(netlist, top, "mos")
    if not switches:
        raise PathsError(f"{top} has no Vcm or cross switch (no MOS drain or source on a piece of it)")
    return {"trunk": trunk, "top": measure(network(netlist, top), plates, switches, "near")}


def worst(readings):
    """The side whose reading is worst, open before lumped before the larger resistance, p on a tie."""
    rank = {"open": 2, "lumped": 1, "measured": 0}
    return max(readings, key=lambda name: (rank[readings[name].state], readings[name].ohm
                                           if readings[name].state == "measured" else 0.0, name == "p"))


def figures(netlist):
    """Each side's readings of both paths, and the worse side of each path."""
    sides = {name: side(netlist, name) for name in SIDES}
    return {path: {"sides": {name: sides[name][path] for name in SIDES},
                   "worst": worst({name: sides[name][path] for name in SIDES})} for path in PATHS}


def verdicts(results, budgets):
    """A line for each path that fails, over its budget at res_high and 125 C, lumped or open."""
    failures = []
    for path in PATHS:
        name = results[path]["worst"]
        reading = results[path]["sides"][name]
        if reading.state != "measured":
            failures.append(f"{path} of side {name} is {reading.state}, {reading.reason}")
        elif size.budget(reading.ohm) > budgets[path]:
            failures.append(f"{path} of side {name} is {size.budget(reading.ohm):.4f} ohm at res_high and 125 C, "
                            f"over its budget of {budgets[path]:g} ohm")
    return failures


def _value(reading, key):
    return f"{getattr(reading, key):.4f}" if reading.state == "measured" else reading.state


def lines(results, budgets):
    """The figures as "name = value" lines, in ohm."""
    text = []
    for path in PATHS:
        for name, reading in results[path]["sides"].items():
            text += [f"{path}_{name}_ohm = {_value(reading, 'ohm')}",
                     f"{path}_{name}_piece_ohm = {_value(reading, 'piece_ohm')}"]
            if reading.state == "measured":
                text.append(f"{path}_{name}_piece = {reading.piece}")
        name = results[path]["worst"]
        reading = results[path]["sides"][name]
        hot = f"{size.budget(reading.ohm):.4f}" if reading.state == "measured" else reading.state
        text += [f"{path}_side = {name}", f"{path}_ohm = {_value(reading, 'ohm')}",
                 f"{path}_res_high_125c_ohm = {hot}", f"{path}_budget_ohm = {budgets[path]:g}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.paths", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="the sampler's flat netlist extracted with parasitics rc")
    parser.add_argument("design", help="the design file with the budgets of the paths")
    args = parser.parse_args(argv)
    try:
        paths = design.load(args.design).paths
        budgets = {"trunk": paths.trunk_ohm, "top": paths.top_ohm}
        results = figures(read(args.netlist))
    except (PathsError, design.DesignError) as error:
        print(f"paths error: {error}", file=sys.stderr)
        return 2
    print(lines(results, budgets), end="")
    failures = verdicts(results, budgets)
    for failure in failures:
        print(f"paths fail: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
