import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from roavol import design, phase_step, sampler

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = design.load(ROOT / "design" / "sampler.json")

# The plan's starting sizes, whose device widths the tests below state
PLAN = design.load(ROOT / "tests" / "cases" / "design_plan.json")
NETLIST = ROOT / "cells" / "sampler.spice"


def by_role(devices, role):
    return [device for device in devices if device.role == role]


def test_arrays_hold_256_units_a_side_grouped_by_bit():
    units = by_role(sampler.devices(PLAN), "array")
    assert len(units) == 512
    for side, top in (("p", "topp"), ("n", "topn")):
        for group, count in design.BIT_UNITS.items():
            found = [unit for unit in units if unit.pins == {"c0": top, "c1": f"bottom_{side}_{group}"}]
            assert len(found) == count, (side, group)
    assert {(unit.w, unit.l) for unit in units} == {(1.8, 1.8)}


def test_input_switches_scale_with_bit_weight():
    switches = by_role(sampler.devices(PLAN), "input switch")
    assert len(switches) == 18
    widths = {switch.name: switch.w for switch in switches}
    assert widths["input_p_b7"] == widths["input_n_b7"] == 30.0
    assert widths["input_p_b4"] == 3.75
    assert widths["input_p_b0"] == widths["input_n_term"] == 0.42
    assert min(widths.values()) >= design.NFET_W_MIN_UM
    assert {switch.pins["g"] for switch in switches} == {sampler.GATE_INPUT}
    assert {switch.pins["s"] for switch in switches} == {"inp", "inn"}


def test_quarter_width_keeps_the_floor():
    quarter = dataclasses.replace(SHIPPED, input_switch=design.Size(w_um=10.0, l_um=0.15))
    widths = {switch.name: switch.w for switch in by_role(sampler.devices(quarter), "input switch")}
    assert widths["input_p_b7"] == 5.0
    assert widths["input_p_b3"] == widths["input_p_term"] == 0.42


def test_vcm_and_cross_switches_open_on_the_early_edge():
    devices = sampler.devices(SHIPPED)
    switches = by_role(devices, "vcm switch") + by_role(devices, "cross switch")
    assert {switch.pins["g"] for switch in switches} == {sampler.GATE_VCM}
    pins = sorted((switch.pins["d"], switch.pins["s"]) for switch in switches)
    assert pins == [("topn", "vcm"), ("topp", "topn"), ("topp", "vcm")]


def test_each_bit_has_a_driver_to_each_reference():
    drivers = by_role(sampler.devices(SHIPPED), "bit driver")
    for side in sampler.SIDES:
        for group in design.BIT_UNITS:
            references = sorted(driver.pins["s"] for driver in drivers if driver.pins["d"] == f"bottom_{side}_{group}")
            assert references == (["vrefn"] if group == "term" else ["vrefn", "vrefp"]), (side, group)


def test_netlist_has_the_plan_ports_and_kit_devices_only():
    text = NETLIST.read_text().replace("\n+", " ")
    header = re.search(r"^\.subckt sampler (.*)$", text, re.MULTILINE)[1].split()
    bits = [f"{name}[{index}]" for name in ("dp", "dn") for index in range(7, -1, -1)]
    assert header == ["inp", "inn", "vcm", "vrefp", "vrefn", "topp", "topn", "clk", *bits, "vdd", "vss"]
    instances = [line.split() for line in text.split("\n") if line.startswith("X")]
    assert len(instances) == len(sampler.devices(SHIPPED))
    models = {next(word for word in line if word.startswith("sky130_fd_pr__")) for line in instances}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
    assert all("m=1" in line for line in instances)


def test_drivers_stay_off_while_tracking_and_follow_the_bits_in_hold(tmp_path):
    # Operating points with clk high and low, every bit of dp at 1 and of dn at 0
    bits = " ".join(["vdd"] * 8 + ["0"] * 8)
    deck = phase_step.header("tt") + NETLIST.read_text() + f"""
xdut in in vcm vrefp vrefn topp topn clk {bits} vdd 0 sampler
vdd vdd 0 1.8
vin in 0 0.4
vcm vcm 0 0.4
vrefp vrefp 0 0.6
vrefn vrefn 0 0.2
vclk clk 0 1.8
.control
set num_threads=1
op
print v(xdut.up_p_b7) v(xdut.down_p_b7) v(xdut.up_n_b0) v(xdut.down_n_b0) v(xdut.hold)
alter vclk dc = 0
op
print v(xdut.up_p_b7) v(xdut.down_p_b7) v(xdut.up_n_b0) v(xdut.down_n_b0) v(xdut.hold)
.endc
.end
"""
    stdout, _ = phase_step.simulate(deck, tmp_path, "drivers")
    values = [float(value) for value in re.findall(r"^v\(xdut\.\w+\) = (\S+)", stdout, re.MULTILINE)]
    assert len(values) == 10, stdout
    tracking, holding = values[:5], values[5:]
    assert max(tracking) < 0.05
    assert holding[0] > 1.75 and holding[1] < 0.05
    assert holding[2] < 0.05 and holding[3] > 1.75
    assert holding[4] > 1.75
