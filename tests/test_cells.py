import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["unitcap", "input_switch_msb", "vcm_switch", "cross_switch", "cdac", "sampler"]


def netlist(cell, schdir, outdir, home, path=None):
    env = dict(os.environ, HOME=str(home))
    if path is not None:
        env["PATH"] = path
    command = ["bash", "tools/netlist.sh", cell, str(schdir), str(outdir)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)


def test_schematics_match_design(tmp_path):
    command = [sys.executable, "-m", "roavol.schematic", "design/sampler.json", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        expected = (ROOT / "cells" / f"{cell}.sch").read_text()
        assert (tmp_path / f"{cell}.sch").read_text() == expected, f"cells/{cell}.sch is stale: regenerate it"


@pytest.mark.parametrize("cell", ["input_switch_msb", "cdac", "sampler"])
def test_netlist_matches_committed(tmp_path, cell):
    result = netlist(cell, "cells", tmp_path, tmp_path / "home")
    assert result.returncode == 0, f"tools/netlist.sh failed: {result.stderr}"
    expected = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert (tmp_path / f"{cell}.spice").read_text() == expected


def test_netlist_without_xschem_fails(tmp_path):
    path = os.pathsep.join(d for d in os.environ["PATH"].split(os.pathsep) if not Path(d, "xschem").exists())
    result = netlist("unitcap", "cells", tmp_path, tmp_path, path=path)
    assert result.returncode != 0
    assert "xschem not found" in result.stderr


def test_netlist_without_output_fails(tmp_path):
    # A stand-in xschem that reports 3.4 and writes nothing.
    fake = tmp_path / "bin" / "xschem"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'XSCHEM V3.4.7'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    result = netlist("unitcap", "cells", tmp_path, tmp_path, path=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert "wrote no .subckt unitcap netlist" in result.stderr
    assert not (tmp_path / "unitcap.spice").exists()


def test_netlist_of_missing_cell_fails(tmp_path):
    result = netlist("nocell", "cells", tmp_path, tmp_path)
    assert result.returncode != 0
    assert "cells/nocell.sch not found" in result.stderr
