import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import design, paths, size, weights
from roavol.paths import Reading

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic"
TECH = KIT / "sky130A.tech"
MAGICRC = KIT / "sky130A.magicrc"

# The plan's budgets of 5 ohm, for which the cases just inside and just past
# read 3.4722 and 3.4723 ohm, 4.99997 and 5.00011 ohm with the sizer's factor
DESIGN = CASES / "design_plan.json"
BUDGET_OHM = 5.0

# Wire of the hand check
LENGTH_UM = 100.0
WIDTH_UM = 1.0
HAND_TOLERANCE = 0.20


def close(value, expected, relative=1e-9):
    return abs(value - expected) <= relative * abs(expected)


def figures(case):
    return paths.figures(paths.read(CASES / f"{case}.spice"))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "roavol.paths", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def call(capsys, *arguments):
    """The exit code, output and error output of the command run in this process."""
    code = paths.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_cases_hold_the_budgets_they_are_written_for():
    budgets = design.load(DESIGN).paths
    assert budgets.trunk_ohm == BUDGET_OHM and budgets.top_ohm == BUDGET_OHM
    assert size.budget(3.4722) < BUDGET_OHM < size.budget(3.4723)


# known ladder

def test_ladder_matches_hand_arithmetic():
    results = figures("paths_ladder")
    trunk = results["trunk"]["sides"]
    top = results["top"]["sides"]

    # p: 1 ohm to the first section, then 2 ohm to t1 beside 1 + 2 ohm to t2, 1 + 2 || 3 = 2.2 ohm.
    # On its own t1 is 1 + 2 = 3 ohm and t2 1 + 1 + 2 = 4 ohm from the port.
    assert close(trunk["p"].ohm, 2.2)
    assert close(trunk["p"].piece_ohm, 4.0) and trunk["p"].piece == "inp__label0xt2"
    # n: 1 || 3 = 0.75 ohm, and 3 ohm to t2 on its own
    assert close(trunk["n"].ohm, 0.75)
    assert close(trunk["n"].piece_ohm, 3.0) and trunk["n"].piece == "inn__label1xt2"

    # p: the units 3 || 6 = 2 ohm to the junction, then 2 || 2 = 1 ohm to the switches, 3 ohm.
    # On its own the unit at t1 is 6 + 1 = 7 ohm from the switches.
    assert close(top["p"].ohm, 3.0)
    assert close(top["p"].piece_ohm, 7.0) and top["p"].piece == "topp__label2xt1"
    # n: one unit, 1 || 1 = 0.5 ohm
    assert close(top["n"].ohm, 0.5) and close(top["n"].piece_ohm, 0.5)

    assert results["trunk"]["worst"] == "p" and results["top"]["worst"] == "p"


def test_ladder_through_the_command():
    result = run(CASES / "paths_ladder.spice", DESIGN)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == """\
trunk_p_ohm = 2.2000
trunk_p_piece_ohm = 4.0000
trunk_p_piece = inp__label0xt2
trunk_n_ohm = 0.7500
trunk_n_piece_ohm = 3.0000
trunk_n_piece = inn__label1xt2
trunk_side = p
trunk_ohm = 2.2000
trunk_res_high_125c_ohm = 3.1680
trunk_budget_ohm = 5
top_p_ohm = 3.0000
top_p_piece_ohm = 7.0000
top_p_piece = topp__label2xt1
top_n_ohm = 0.5000
top_n_piece_ohm = 0.5000
top_n_piece = topn__label3xt0
top_side = p
top_ohm = 3.0000
top_res_high_125c_ohm = 4.3200
top_budget_ohm = 5
"""


# worst side and largest piece

def test_worse_side_n():
    results = figures("paths_n_worse")
    assert results["trunk"]["worst"] == "n" and results["top"]["worst"] == "n"
    assert close(results["trunk"]["sides"]["n"].ohm, 2.2) and close(results["trunk"]["sides"]["p"].ohm, 0.75)
    assert close(results["top"]["sides"]["n"].ohm, 3.0) and close(results["top"]["sides"]["p"].ohm, 0.5)


def test_largest_piece_in_the_other_order():
    results = figures("paths_piece_swapped")
    trunk = results["trunk"]["sides"]["p"]
    top = results["top"]["sides"]["p"]
    assert close(trunk.ohm, 2.2) and close(trunk.piece_ohm, 4.0) and trunk.piece == "inp__label0xt1"
    assert close(top.ohm, 3.0) and close(top.piece_ohm, 7.0) and top.piece == "topp__label2xt0"


@pytest.mark.parametrize("p, n, expected", [
    (Reading("measured", 2.0), Reading("measured", 1.0), "p"),
    (Reading("measured", 1.0), Reading("measured", 2.0), "n"),
    (Reading("measured", 1.0), Reading("measured", 1.0), "p"),
    (Reading("lumped"), Reading("measured", 9.0), "p"),
    (Reading("measured", 9.0), Reading("lumped"), "n"),
    (Reading("lumped"), Reading("open"), "n"),
    (Reading("open"), Reading("lumped"), "p"),
])
def test_worst_side_in_both_orders(p, n, expected):
    assert paths.worst({"p": p, "n": n}) == expected


# budgets

def test_trunk_just_past_its_budget_fails(capsys):
    code, out, err = call(capsys, CASES / "paths_trunk_over.spice", DESIGN)
    assert code == 1
    assert "trunk_res_high_125c_ohm = 5.0001\n" in out
    assert "top_res_high_125c_ohm = 5.0000\n" in out
    assert err == ("paths fail: trunk of side p is 5.0001 ohm at res_high and 125 C, over its budget "
                   "of 5 ohm\n")


def test_top_just_past_its_budget_fails(capsys):
    code, out, err = call(capsys, CASES / "paths_top_over.spice", DESIGN)
    assert code == 1
    assert "trunk_side = n\ntrunk_ohm = 3.4722\n" in out
    assert "top_side = n\ntop_ohm = 3.4723\n" in out
    assert err == ("paths fail: top of side n is 5.0001 ohm at res_high and 125 C, over its budget "
                   "of 5 ohm\n")


@pytest.mark.parametrize("case, failing", [("paths_trunk_over", "trunk"), ("paths_top_over", "top")])
def test_only_the_path_past_its_budget_fails(case, failing):
    results = figures(case)
    failures = paths.verdicts(results, {"trunk": BUDGET_OHM, "top": BUDGET_OHM})
    assert len(failures) == 1 and failures[0].startswith(f"{failing} of side")


# lumped and open paths

def test_lumped_net_fails_and_reads_no_figure(capsys):
    code, out, err = call(capsys, CASES / "paths_lumped.spice", DESIGN)
    assert code == 1
    assert "trunk_p_ohm = lumped\n" in out
    assert "trunk_side = p\ntrunk_ohm = lumped\ntrunk_res_high_125c_ohm = lumped\n" in out
    assert "paths fail: trunk of side p is lumped, both ends hold inp with no resistor between them" in err


def test_disconnected_sets_fail(capsys):
    code, out, err = call(capsys, CASES / "paths_disconnected.spice", DESIGN)
    assert code == 1
    assert "trunk_p_ohm = open\n" in out
    assert "trunk of side p is open, no resistor path from inp to inp__label0xt0" in err


# broken input

@pytest.mark.parametrize("case, message", [
    ("paths_garbled", r"paths_garbled\.spice line 11: '2,0' is not a number"),
    ("paths_no_device", "inn has no input switch"),
    ("paths_no_mim", "topn has no MIM top plate"),
    ("paths_bridge", "Rw6 joins inp__label0xt0 and bottom_p_b7, a piece of inp and another net"),
    ("paths_unknown_device", r"line 11: D0 is a device the reader does not know \(only MIM, MOS, C and R\)"),
    ("paths_missing_port", "sampler has no port topn"),
])
def test_broken_netlist_fails(case, message, capsys):
    code, out, err = call(capsys, CASES / f"{case}.spice", DESIGN)
    assert code == 2
    assert out == ""
    assert re.search(message, err), err


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "sampler.spice"
    result = run(missing, DESIGN)
    assert result.returncode == 2
    assert result.stderr == f"paths error: {missing}: no such file\n"


def test_missing_design_fails(tmp_path, capsys):
    code, out, err = call(capsys, CASES / "paths_ladder.spice", tmp_path / "sampler.json")
    assert code == 2
    assert "paths error" in err and "sampler.json" in err


NETLIST = """\
.subckt sampler inp inn topp topn
R0 inp inp__n1 {value}
.ends
"""


@pytest.mark.parametrize("word, ohms", [("1.2k", 1200.0), ("1.2K", 1200.0), ("4.7meg", 4.7e6), ("10m", 0.01),
                                        ("2ohm", 2.0), ("1kohm", 1000.0), (".5", 0.5), ("1e3", 1000.0),
                                        ("3.3e-2", 0.033), ("0", 0.0)])
def test_resistor_values_in_spice_forms(word, ohms):
    netlist = weights.parse(NETLIST.format(value=word), "case", paths.PORTS, transistors=True)
    assert close(netlist.resistors[0].ohms, ohms)


@pytest.mark.parametrize("word, message", [("1k2", "is not a number"), ("-1", "is negative"),
                                           ("1e999", "is not a finite number"), ("nan", "is not a finite number"),
                                           ("2,0", "is not a number")])
def test_unreadable_resistor_values_fail(word, message):
    with pytest.raises(weights.WeightsError, match=f"case line 2: '{re.escape(word)}' {message}"):
        weights.parse(NETLIST.format(value=word), "case", paths.PORTS, transistors=True)


def chain(count):
    """A chain of resistors from inp through count pieces."""
    return [weights.Resistor(f"R{index}", "inp" if index == 0 else f"inp__n{index}", f"inp__n{index + 1}", 1.0)
            for index in range(count)]


def test_net_at_the_node_limit_is_solved():
    reading = paths.measure(chain(paths.NODE_LIMIT - 1), ["inp"], [f"inp__n{paths.NODE_LIMIT - 1}"], "far")
    assert close(reading.ohm, paths.NODE_LIMIT - 1, 1e-6)


def test_net_just_past_the_node_limit_fails():
    with pytest.raises(paths.PathsError, match=f"has {paths.NODE_LIMIT + 1} pieces, over the reader's limit"):
        paths.measure(chain(paths.NODE_LIMIT), ["inp"], [f"inp__n{paths.NODE_LIMIT}"], "far")


# hand check on a wire drawn and extracted by Magic

def sheet_ohm(layers):
    """Sheet resistance in ohm per square of the default extraction style, from the kit's Magic tech file."""
    text = TECH.read_text()
    section = text[text.index("\nextract\n"):]
    section = section[:section.index("\nend\n")]
    assert "Resistances are in milliohms per square" in section
    found = []
    variants = ""
    for line in section.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = words[1]
        elif words[:2] == ["resist", layers] and "()" in variants.split(","):
            found.append(float(words[2]) / 1000)
    assert len(found) == 1, found
    return found[0]


def wire(folder, tap=False, far_label=False):
    """The wire's resistors and the reading from the port a to the unit at its east end."""
    environment = os.environ | {"WIRE_LENGTH_UM": str(LENGTH_UM), "WIRE_WIDTH_UM": str(WIDTH_UM),
                                "WIRE_TAP": str(int(tap)), "WIRE_FAR_LABEL": str(int(far_label))}
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(CASES / "paths_wire.tcl")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, timeout=120)
    spice = Path(folder) / "wire.spice"
    assert result.returncode == 0 and spice.is_file(), result.stdout[-2000:] + result.stderr
    netlist = paths.read(spice, ports=("a",))
    resistors = paths.network(netlist, "a")
    far = [mim.bottom for mim in netlist.mims if mim.top == "far"]
    assert len(far) == 1, netlist.mims
    return resistors, paths.measure(resistors, ["a"], far, "far")


def hand_ohm():
    return sheet_ohm("(allm3)/metal3") * LENGTH_UM / WIDTH_UM


def test_wire_matches_sheet_resistance(tmp_path):
    _, reading = wire(tmp_path)
    assert reading.state == "measured", reading.reason
    assert abs(reading.ohm / hand_ohm() - 1) < HAND_TOLERANCE, (reading.ohm, hand_ohm())


def test_wire_split_by_a_tap_adds_up(tmp_path):
    resistors, reading = wire(tmp_path, tap=True)

    # two resistors in series along the wire, and a stub to the tap
    assert len(resistors) >= 3, resistors
    assert reading.state == "measured", reading.reason
    assert abs(reading.ohm / hand_ohm() - 1) < HAND_TOLERANCE, (reading.ohm, hand_ohm())


@pytest.mark.xfail(strict=True, reason="listed miss: Magic joins every label of a net into its one port node, so a "
                   "second label a at the east end shorts the wire and the reading falls to 0.05 ohm against 4.7 ohm")
def test_wire_with_a_label_at_each_end_matches_sheet_resistance(tmp_path):
    _, reading = wire(tmp_path, far_label=True)
    assert reading.state == "measured", reading.reason
    assert abs(reading.ohm / hand_ohm() - 1) < HAND_TOLERANCE, (reading.ohm, hand_ohm())
