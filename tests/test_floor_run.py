import importlib.util
import math
import re
from pathlib import Path

import pytest

from roavol import device, model, phase_step

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("floor_run", ROOT / "tools" / "floor_run.py")
floor_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(floor_run)

NETLIST = (ROOT / "cells" / "sampler.spice").read_text()
VDD = 1.8


@pytest.fixture(scope="module")
def parts():
    return floor_run.switches()


@pytest.fixture(scope="module")
def levels():
    return floor_run.bench_levels()


def made_up_laws(parts):
    """A law of its own for each switch, so that a swapped law shows."""
    return {part.name: floor_run.Law(k=1e-3 * (index + 1), overdrive=0.5 + index / 1000, level=0.4)
            for index, part in enumerate(parts)}


def instance(statement):
    return statement[0].split()[0] if statement[0].split() else ""


def inserted(statement):
    """Whether a statement of the floor netlist was put there by the rewriting."""
    return re.match(r"^(\* floor switch of |\* Floor copy |B\w+_floor |XM\w+_gate_load )", statement[0]) is not None


def without(netlist, name):
    """The netlist without one instance and its continuation lines."""
    return "\n".join("\n".join(statement) for statement in floor_run.statements(netlist) if instance(statement) != name)


def test_every_switch_replaced_and_nothing_else_changed(parts, levels):
    laws = made_up_laws(parts)
    floor = floor_run.floor_netlist(NETLIST, parts, laws, levels)
    names = {f"XM{part.name}" for part in parts}
    assert len(parts) == 55

    # no switch left, each floor switch once on the switch's nets with its own law
    assert not [statement for statement in floor_run.statements(floor) if instance(statement) in names]
    for part in parts:
        law = laws[part.name]
        lines = [line for line in floor.split("\n") if line.startswith(f"B{part.name}_floor ")]
        assert lines == [f"B{part.name}_floor {part.pins['d']} {part.pins['s']} i = {law.k:.6g} * "
                         f"max({law.overdrive:.6g} - ({VDD:g} - v({part.pins['g']})), 0) * "
                         f"(v({part.pins['d']}) - v({part.pins['s']}))"]
        load = [line.split()[:5] for line in floor.split("\n") if line.startswith(f"XM{part.name}_gate_load ")]
        port = part.pins["s"] if part.role == "bit driver" else "vcm"
        assert load == [[f"XM{part.name}_gate_load", port, part.pins["g"], port, "vss"]]

    # every other statement as it was, in its order
    kept = [statement for statement in floor_run.statements(floor) if not inserted(statement)]
    assert kept == [statement for statement in floor_run.statements(NETLIST) if instance(statement) not in names]


def test_drivers_left_as_transistors(levels):
    parts = floor_run.switches(drivers=False)
    assert sorted({part.role for part in parts}) == ["cross switch", "input switch", "vcm switch"]
    assert len(parts) == 21
    floor = floor_run.floor_netlist(NETLIST, parts, made_up_laws(parts), levels)
    drivers = [line for line in NETLIST.split("\n") if re.match(r"^XM(up|down)_[pn]_(b\d|term) ", line)]
    assert len(drivers) == 34
    assert all(floor.split("\n").count(line) == 1 for line in drivers)
    assert len(re.findall(r"^B\w+_floor ", floor, re.MULTILINE)) == 21


@pytest.mark.parametrize("name", ["XMcross", "XMvcm_n", "XMinput_p_term", "XMdown_n_b0"])
def test_netlist_without_a_switch_fails(parts, levels, name):
    with pytest.raises(floor_run.FloorError, match=f"lacks 1 switches: {name}$"):
        floor_run.floor_netlist(without(NETLIST, name), parts, made_up_laws(parts), levels)


def test_netlist_without_any_switch_fails(parts, levels):
    with pytest.raises(floor_run.FloorError, match="lacks 55 switches"):
        floor_run.floor_netlist("* empty\n.end\n", parts, made_up_laws(parts), levels)


def test_switch_stated_twice_fails(parts, levels):
    line = next(line for line in NETLIST.split("\n") if line.startswith("XMvcm_p "))
    with pytest.raises(floor_run.FloorError, match="states XMvcm_p twice"):
        floor_run.floor_netlist(NETLIST + "\n" + line, parts, made_up_laws(parts), levels)


MSB = re.search(r"^XMinput_p_b7 bottom_p_b7 gate_input inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=(\S+) nf=(\d+) ",
                NETLIST, re.MULTILINE)


@pytest.mark.parametrize("old, new, message", [
    # the cross switch with drain and source swapped, and on the late edge
    ("XMcross topp gate_vcm topn vss", "XMcross topn gate_vcm topp vss", "is topn gate_vcm topp vss"),
    ("XMcross topp gate_vcm topn vss", "XMcross topp gate_input topn vss", "is topp gate_input topn vss"),
    ("XMvcm_p topp gate_vcm vcm vss sky130_fd_pr__nfet_01v8", "XMvcm_p topp gate_vcm vcm vss sky130_fd_pr__pfet_01v8",
     "sky130_fd_pr__pfet_01v8, not"),
    (MSB[0], MSB[0].replace(f"W={MSB[1]}", f"W={float(MSB[1]) + 0.001:g}"), f"W = {float(MSB[1]) + 0.001:g}, not"),
    (MSB[0], MSB[0].replace(f"W={MSB[1]}", "W=x"), "W = x, not a number"),
    (MSB[0], MSB[0].replace(f" nf={MSB[2]} ", " "), "has no nf"),
])
def test_switch_unlike_the_design_fails(parts, levels, old, new, message):
    assert NETLIST.count(old) == 1
    with pytest.raises(floor_run.FloorError, match=re.escape(message)):
        floor_run.floor_netlist(NETLIST.replace(old, new), parts, made_up_laws(parts), levels)


def test_switch_without_a_law_fails(parts, levels):
    laws = made_up_laws(parts)
    del laws["cross"]
    with pytest.raises(floor_run.FloorError, match="no law for 1 switches: cross"):
        floor_run.floor_netlist(NETLIST, parts, laws, levels)


def operating_point(parts, law, vhigh=VDD, bend=0.02):
    """Printed currents of the law deck for switches of one linear law, their secants bending with the drive."""
    lines = []
    for slot in range(len(parts)):
        for gate, level in enumerate((vhigh - floor_run.GATE_STEP_V, vhigh, vhigh + floor_run.GATE_STEP_V)):
            conductance = law.k * (law.overdrive - (vhigh - level))
            for drive_index, drive in enumerate(floor_run.DRIVES_V):
                current = conductance * (1 - bend * drive / 0.001) * drive
                lines += [f"i(vp_{slot}_{gate}_{drive_index}) = {-current!r}",
                          f"i(vm_{slot}_{gate}_{drive_index}) = {-current!r}"]
    return "\n".join(lines) + "\n"


def test_law_matches_hand_calculation(parts, levels):
    law = floor_run.Law(k=0.0115, overdrive=0.95, level=0.4)
    result = floor_run.laws(operating_point(parts[:3], law), parts[:3], levels)
    for part in parts[:3]:
        assert result[part.name].k == pytest.approx(0.0115, rel=1e-9)
        assert result[part.name].overdrive == pytest.approx(0.95, rel=1e-9)
        assert result[part.name].resistance == pytest.approx(1 / (0.0115 * 0.95), rel=1e-9)


def test_law_takes_each_switch_its_channel_level(parts, levels):
    law = floor_run.Law(k=0.01, overdrive=1.0, level=0.4)
    result = floor_run.laws(operating_point(parts, law), parts, levels)
    assert result["input_p_b7"].level == levels["common"]
    assert result["cross"].level == levels["vcm_level"]
    assert result["up_n_b3"].level == levels["vref_high"]
    assert result["down_p_term"].level == levels["vref_low"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("i(vm_1_2_1) = ", "i(vx_1_2_1) = "), "does not print i\\(vm_1_2_1\\) of XMvcm_n"),
    (lambda text: text + "i(vp_0_0_0) = -1e-05\n", "prints i\\(vp_0_0_0\\) twice"),
    (lambda text: re.sub(r"i\(vp_2_1_0\) = \S+", "i(vp_2_1_0) = x", text), "not a number"),
    (lambda text: re.sub(r"i\(vp_2_1_0\) = \S+", "i(vp_2_1_0) = nan", text), "not a finite number"),
    (lambda text: "", "does not print i\\(vp_0_0_0\\)"),
])
def test_missing_or_garbled_operating_point_fails(parts, levels, change, message):
    text = change(operating_point(parts[:3], floor_run.Law(k=0.01, overdrive=1.0, level=0.4)))
    with pytest.raises(floor_run.FloorError, match=message):
        floor_run.laws(text, parts[:3], levels)


@pytest.mark.parametrize("law, message", [
    # off at vdd, falling with its gate, and an overdrive just past vdd
    (floor_run.Law(k=0.01, overdrive=-0.1, level=0.4), "not a switch that is on"),
    (floor_run.Law(k=-0.01, overdrive=-1.0, level=0.4), "not a switch that is on"),
    (floor_run.Law(k=0.01, overdrive=1.8001, level=0.4), "not under vdd"),
])
def test_switch_that_is_not_on_fails(parts, levels, law, message):
    with pytest.raises(floor_run.FloorError, match=message):
        floor_run.laws(operating_point(parts[:1], law), parts[:1], levels)


def test_overdrive_just_under_vdd_passes(parts, levels):
    law = floor_run.Law(k=0.01, overdrive=1.7999, level=0.4)
    assert floor_run.laws(operating_point(parts[:1], law), parts[:1], levels)["vcm_p"].overdrive < VDD


@pytest.mark.parametrize("floor_db, transistor_db, holds", [
    (91.67, 71.67, True), (91.66, 71.67, False), (71.67, 91.67, False), (124.04, 71.67, True),
])
def test_margin_of_twenty_db(floor_db, transistor_db, holds):
    margin, verdict = floor_run.verdict(floor_db, transistor_db)
    assert margin == pytest.approx(floor_db - transistor_db)
    assert verdict is holds


@pytest.mark.parametrize("floor_db, transistor_db", [(math.nan, 71.67), (124.0, math.inf)])
def test_margin_of_a_figure_that_is_not_finite_fails(floor_db, transistor_db):
    with pytest.raises(floor_run.FloorError, match="not a finite number"):
        floor_run.verdict(floor_db, transistor_db)


@pytest.mark.parametrize("text, message", [
    (".param common = 0.4\n.param vcm_level = 0.4\n.param vref_high = 0.6\n", "vref_low 0 times"),
    (".param common = 0.4\n.param vcm_level = 0.4\n.param vref_high = 0.6\n.param vref_low = 0.2\n"
     ".param vref_low = 0.3\n", "vref_low 2 times"),
    (".param common = 0.4\n.param vcm_level = x\n.param vref_high = 0.6\n.param vref_low = 0.2\n", "not a number"),
])
def test_bench_without_its_levels_fails(tmp_path, text, message):
    bench = tmp_path / "tone.sp"
    bench.write_text("* bench\n" + text)
    with pytest.raises(floor_run.FloorError, match=message):
        floor_run.bench_levels(bench)


def test_law_of_the_msb_switch_against_the_device_table(tmp_path, parts, levels):
    # A second measurement of the on-resistance: the 10 um table scaled to the
    # switch's width. The three fingers share their inner diffusions, so the
    # two differ by a few percent.
    chosen = [part for part in parts if part.name == "input_p_b7"]
    law = floor_run.measure(NETLIST, chosen, levels, tmp_path)["input_p_b7"]
    table = model.bias(device.load("tt", 10e-6, 0.15e-6), VDD, levels["common"], 0.0)
    scale = chosen[0].w / 10
    assert law.resistance == pytest.approx(table.resistance / scale, rel=0.05)
    assert law.k == pytest.approx(table.switch.k * scale, rel=0.05)
    assert law.overdrive == pytest.approx(table.switch.overdrive, rel=0.08)


def test_floor_switch_follows_its_law_in_ngspice(tmp_path, parts, levels):
    # The floor switch of the MSB input switch, alone between two sources, at
    # three gate levels: on, half way to its cut-off, and past the cut-off.
    law = floor_run.Law(k=0.0115, overdrive=0.95, level=0.4)
    chosen = [part for part in parts if part.name == "input_p_b7"]
    floor = floor_run.floor_netlist(NETLIST, chosen, {"input_p_b7": law}, levels)
    element = next(line for line in floor.split("\n") if line.startswith("Binput_p_b7_floor "))
    deck = "\n".join([
        "* floor switch alone", element,
        "vbottom bottom_p_b7 0 0.401", "vinput inp 0 0.4", "vgate gate_input 0 1.8",
        ".control", "set num_threads=1", "set numdgt=12",
        *[f"alter vgate = {level!r}\nop\nlet current_{index} = -i(vbottom)\nprint current_{index}"
          for index, level in enumerate((1.8, 1.8 - 0.95 / 2, 1.8 - 0.95 - 0.01))],
        ".endc", ".end"])
    stdout, _ = phase_step.simulate(deck + "\n", tmp_path, "floor_switch")
    currents = [float(value) for value in re.findall(r"^current_\d+ = (\S+)$", stdout, re.MULTILINE)]
    assert currents[0] == pytest.approx(0.001 / law.resistance, rel=1e-6)
    assert currents[1] == pytest.approx(0.0005 / law.resistance, rel=1e-6)
    assert currents[2] == 0
