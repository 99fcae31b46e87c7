"""Runs of the phase-step bench of one switch into a capacitor."""

import os
import re
import subprocess
from pathlib import Path

from roavol import device, spectrum

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch.sp"
TIMEOUT_S = 900
ERROR = re.compile(
    r"^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|no such vector|^\s*undefined parameter|unable to open|"
    r"too (few|many) parameters for subcircuit|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)
END = re.compile(r"^\.end\s*$", re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    pass


def header(corner):
    """Models, temperature and supply of a signoff corner."""
    try:
        chosen = device.corner_named(corner)
        library, _ = device.models("sky130A", chosen.process)
    except device.DeviceError as error:
        raise RunError(str(error)) from None
    return f"* switch at {corner}\n.lib {library} {chosen.process}\n.temp {chosen.temp:g}\n.param vdd={chosen.vdd:g}\n"


def deck(params, corner="tt"):
    """The bench with the corner's header, and each given parameter set after the bench's defaults."""
    body = BENCH.read_text().split("\n", 1)[1]
    known = set(re.findall(r"^\.param\s+(\w+)\s*=", body, re.MULTILINE))
    for name in params:
        if name not in known:
            raise RunError(f"{name} is not a parameter of {BENCH.name} (known: {', '.join(sorted(known))})")
    ends = list(END.finditer(body))
    if not ends:
        raise RunError(f"{BENCH.name} has no .end line")

    # The last .param of a name wins in ngspice.
    settings = "".join(f".param {name} = {value!r}\n" if isinstance(value, float) else f".param {name} = {value}\n"
                       for name, value in params.items())
    return header(corner) + body[: ends[-1].start()] + settings + ".end\n"


def run_switch(params: dict, folder, corner="tt") -> dict:
    """Run the bench once at a corner and return the held record and its harmonics."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "switch.sp"
    path.write_text(deck(params, corner))

    # start-up file as signoff writes it for sky130
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}

    # simulation
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish {path} within {TIMEOUT_S} s") from None
    log = folder / "switch.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + "\n" + result.stderr).split("\n") if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise RunError(f"ngspice failed (exit code {result.returncode}) on {path}: {'; '.join(errors[:3]) or 'see ' + str(log)}")

    # record
    record = spectrum.parse_record(result.stdout)
    if "npoints" in params and len(record) != int(float(params["npoints"])):
        raise RunError(f"{log} holds {len(record)} points, not the {params['npoints']} asked")
    return {"record": record, "harmonics": spectrum.harmonics(record), "log": str(log)}
