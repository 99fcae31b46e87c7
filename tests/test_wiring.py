import json
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import design, wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILT = ROOT / "build" / "extracted" / "sampler.spice"

# The committed table may drift this far from the built layout's before the
# clock generator must be sized again
DRIFT = 0.05


def test_coupling_counts_on_both_nets():
    table = wiring.read(CASES / "wiring_small.spice", ["hold", "hold_bar"])
    assert table == {"hold": 3.5, "hold_bar": 5.5}


def test_nets_keep_the_asked_order():
    assert list(wiring.read(CASES / "wiring_small.spice", ["hold_bar", "hold"])) == ["hold_bar", "hold"]


def test_net_without_capacitance_fails():
    with pytest.raises(wiring.WiringError, match="no wiring capacitance on early_bar"):
        wiring.read(CASES / "wiring_small.spice", ["hold", "early_bar"])


def test_garbled_capacitor_fails():
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.read(CASES / "wiring_garbled.spice", ["hold"])


def test_other_cell_fails():
    with pytest.raises(wiring.WiringError, match="not sampler"):
        wiring.read(CASES / "wiring_other_cell.spice", ["hold"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such file"):
        wiring.read(tmp_path / "absent.spice", ["hold"])


def test_table_loads():
    assert wiring.load(CASES / "wiring_table.json") == {"hold": 3.5, "hold_bar": 5.5}


@pytest.mark.parametrize("value, accepted", [(0, False), (-0.01, False), (0.01, True)])
def test_capacitance_just_past_zero(tmp_path, value, accepted):
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps({"nets": {"hold": value}}))
    if accepted:
        assert wiring.load(path) == {"hold": value}
    else:
        with pytest.raises(wiring.WiringError, match="not a positive number"):
            wiring.load(path)


@pytest.mark.parametrize("case, message", [("wiring_zero.json", "not a positive number"),
                                           ("wiring_no_nets.json", "not a wiring table"),
                                           ("wiring_small.spice", "not a wiring table"),
                                           ("absent.json", "no such file")])
def test_bad_table_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.load(CASES / case)


def test_annotation_lands_inside_the_subcircuit():
    text = wiring.annotate((CASES / "wiring_netlist.spice").read_text(), {"hold": 3.5})
    lines = text.splitlines()
    assert lines[lines.index("cwire_0 hold vss 3.5f") + 1] == ".ends"


def test_annotation_of_an_absent_net_fails():
    with pytest.raises(wiring.WiringError, match="no net hold_bar"):
        wiring.annotate((CASES / "wiring_netlist.spice").read_text(), {"hold": 3.5, "hold_bar": 5.5})


def test_annotation_without_the_subcircuit_fails():
    text = (CASES / "wiring_netlist.spice").read_text().replace(".subckt sampler", ".subckt other")
    with pytest.raises(wiring.WiringError, match="0 subcircuits named sampler"):
        wiring.annotate(text, {"hold": 3.5})


def test_annotation_without_ends_fails():
    text = (CASES / "wiring_netlist.spice").read_text().replace(".ends", "")
    with pytest.raises(wiring.WiringError, match="no .ends"):
        wiring.annotate(text, {"hold": 3.5})


def test_inner_nets_leave_out_the_ports():
    nets = wiring.inner_nets(design.load(ROOT / "design" / "sampler.json"))
    assert "hold_bar" in nets and "bottom_n_term" in nets
    assert not {"clk", "inp", "topp", "vdd", "vss", "dp[7]"} & set(nets)


def test_command_fails_on_a_garbled_netlist():
    result = subprocess.run([sys.executable, "-m", "roavol.wiring", str(CASES / "wiring_garbled.spice"),
                             "design/sampler.json"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "wiring error" in result.stderr


def test_committed_table_holds_every_inner_net():
    table = wiring.load(ROOT / "design" / "wiring.json")
    assert list(table) == wiring.inner_nets(design.load(ROOT / "design" / "sampler.json"))


def test_committed_table_matches_the_built_layout():
    # The build extracts the sampler in "c" before the tests run.
    nets = wiring.inner_nets(design.load(ROOT / "design" / "sampler.json"))
    built = wiring.read(BUILT, nets)
    committed = wiring.load(ROOT / "design" / "wiring.json")
    drifted = {net: (committed[net], built[net]) for net in nets
               if abs(built[net] - committed[net]) > DRIFT * committed[net]}
    assert not drifted, f"wiring of the built layout off the committed table by over {DRIFT:.0%}: {drifted}"

