import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# post scripts that read only their run's run.log
SCRIPTS = ["roavol.track", "roavol.pedestal"]


def run(module, *arguments, environment=None):
    return subprocess.run([sys.executable, "-m", module, *arguments], capture_output=True, text=True, cwd=ROOT,
                          env=environment)


@pytest.mark.parametrize("module", SCRIPTS)
def test_missing_log_fails(module, tmp_path):
    result = run(module, "--folder", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "run.log: cannot be read" in result.stderr


@pytest.mark.parametrize("module", SCRIPTS)
def test_missing_folder_fails(module):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run(module, environment=environment)
    assert result.returncode == 2
    assert "the run's folder is needed" in result.stderr


@pytest.mark.parametrize("module", SCRIPTS)
def test_folder_from_the_environment(module, tmp_path):
    result = run(module, environment=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2
    assert f"{tmp_path / 'run.log'}: cannot be read" in result.stderr
