"""Magic and KLayout's Python as the layout tests run them."""

import os
import subprocess
from pathlib import Path

import pytest

MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def draw(root, cell):
    """Magic on layout/CELL.tcl in a copy of the project."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"layout/{cell}.tcl"]
    return subprocess.run(command, capture_output=True, text=True, cwd=root, stdin=subprocess.DEVNULL, timeout=120)


def klayout_python(purpose, module="klayout.db"):
    """PYTHON_EXE, which must import KLayout's module; a test fails rather than skips without it."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail(f"PYTHON_EXE is not set, so KLayout's Python cannot {purpose}")
    probe = subprocess.run([python, "-c", f"import {module}"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"PYTHON_EXE ({python}) has no klayout module: {probe.stderr.strip()[-300:]}")
    return python
