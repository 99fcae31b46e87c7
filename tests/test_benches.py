import math
import os
import re
import subprocess
from pathlib import Path

from roavol import design

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(tmp_path, name, cell, body):
    header = f"""* run at tt
.lib {MODELS} tt
.param vdd = 1.8
.temp 27
.include {ROOT / "cells" / f"{cell}.spice"}
"""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(header + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert figures, result.stdout
    return {key: float(value) for key, value in figures.items()}


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]


def test_ron_matches_finite_difference(tmp_path):
    # The bench's AC reading against two DC points 20 uA apart
    ac = simulate(tmp_path, "ron", "input_switch_msb", bench("ron"))["ron_400mv_ohm"]
    dc = simulate(tmp_path, "difference", "input_switch_msb", """
xswitch in out gate 0 input_switch_msb
vgate gate 0 {vdd}
vin in 0 0.4
itest 0 out 10u
.control
set num_threads=1
op
alter itest dc = -10u
op
let ron = (op1.v(out) - op2.v(out)) / 20u
echo "ron = $&ron"
.endc
.end
""")
    assert abs(ac / dc["ron"] - 1) < 0.01, (ac, dc["ron"])


def test_unit_matches_model_formula(tmp_path):
    # 2 fF/um2 over sides widened by 0.15 um, at nominal capacitance
    size = design.cells(design.load(ROOT / "design" / "sampler.json"))["unitcap"]
    unit = simulate(tmp_path, "unitcap", "unitcap", bench("unitcap"))["unit_ff"]
    expected = 2.0 * (size["w"] + 0.15) * (size["l"] + 0.15)
    assert abs(unit / expected - 1) < 0.005, (unit, expected)


def test_bandwidth_matches_hand_calculation(tmp_path):
    # At the common mode, one side's loop: the input switches in parallel, half of the top-plate
    # branch (the cross switch beside two Vcm switches in series), and the
    # bench's series resistance, into 256 units. Every switch's resistance is
    # scaled by width from the MSB input switch's ron at 0.4 V.
    loaded = design.load(ROOT / "design" / "sampler.json")
    msb = design.input_switch_widths(loaded)["b7"]
    ron = simulate(tmp_path, "ron", "input_switch_msb", bench("ron"))["ron_400mv_ohm"]
    unit = simulate(tmp_path, "unitcap", "unitcap", bench("unitcap"))["unit_ff"] * 1e-15
    inputs = ron * msb / sum(design.input_switch_widths(loaded).values())
    cross = ron * msb / loaded.cross_switch.w_um
    vcm = 2 * ron * msb / loaded.vcm_switch.w_um
    series = design.contact_ohm(loaded) + loaded.paths.trunk_ohm + loaded.paths.top_ohm
    resistance = inputs + 0.5 * cross * vcm / (cross + vcm) + series
    expected = 1 / (2 * math.pi * resistance * 256 * unit) / 1e6

    parameters = tmp_path / "sampler_parameters.spice"
    design.write_spice(ROOT / "design" / "sampler.json", parameters)
    body = bench("track").replace("$ROOT/build/design/sampler.spice", str(parameters))
    measured = simulate(tmp_path, "track", "sampler", body)["bw_centre_mhz"]
    assert abs(measured / expected - 1) < 0.10, (measured, expected)
