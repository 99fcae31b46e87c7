"""Runs of the phase-step bench of one switch into a capacitor."""

import os
import re
import subprocess
from pathlib import Path

from roavol import design, device, spectrum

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
SAMPLER_PARAMETERS = "$ROOT/build/design/sampler.spice"
MIM = re.compile(r"^mim_f\s*=\s*(\S+)\s*$", re.MULTILINE)

# Subcircuits of the bench for each choice of switch and load
SWITCHES = {"transistor": "switch_transistor", "linear": "switch_linear"}
LOADS = {"mim": "load_mim", "ideal": "load_ideal"}


class RunError(RuntimeError):
    pass


def header(corner, seed=None):
    """Models, temperature and supply of a signoff corner, its resistor and capacitor corners included.

    The corner is a name of the locked table or a device.Corner of its own. A
    seed, when given, fixes ngspice's random sources.
    """
    try:
        chosen = corner if isinstance(corner, device.Corner) else device.corner_named(corner)
        if chosen.res == chosen.cap == "nom":
            library, _ = device.models("sky130A", chosen.process)
            models = f".lib {library} {chosen.process}\n"
        else:
            models = device.section("sky130A", chosen)
    except device.DeviceError as error:
        raise RunError(str(error)) from None
    seeding = f".option seed={seed}\n" if seed is not None else ""
    return f"* run at {chosen.name}\n{models}{seeding}.temp {chosen.temp:g}\n.param vdd={chosen.vdd:g}\n"


def _choose(body, instance, choices, chosen):
    """The bench with the subcircuit of one instance line swapped for the chosen one."""
    if chosen not in choices:
        raise RunError(f"{instance} is {chosen!r}, not one of {', '.join(choices)}")
    pattern = re.compile(rf"^({instance}\s.*\s)({'|'.join(choices.values())})\s*$", re.MULTILINE)
    lines = pattern.findall(body)
    if len(lines) != 1:
        raise RunError(f"{BENCH.name} has {len(lines)} {instance} lines ending in a known subcircuit, not one")
    return pattern.sub(lambda match: match[1] + choices[chosen], body)


def deck(params, corner="tt", switch="transistor", load="mim"):
    """The bench with the corner's header, the chosen switch and load, and each given parameter after the bench's defaults."""
    body = BENCH.read_text().split("\n", 1)[1]
    body = _choose(body, "xswitch", SWITCHES, switch)
    body = _choose(body, "xload", LOADS, load)
    known = set(re.findall(r"^\.param\s+(\w+)\s*=", body, re.MULTILINE))
    for name in params:
        if name not in known:
            raise RunError(f"{name} is not a parameter of {BENCH.name} (known: {', '.join(sorted(known))})")
    return header(corner) + with_parameters(body, params, BENCH.name)


def with_parameters(body, params, name):
    """A bench body with each given parameter set after its defaults, where the last .param of a name wins."""
    ends = list(END.finditer(body))
    if not ends:
        raise RunError(f"{name} has no .end line")
    settings = "".join(f".param {key} = {value!r}\n" if isinstance(value, float) else f".param {key} = {value}\n"
                       for key, value in params.items())
    return body[: ends[-1].start()] + settings + ".end\n"


def sampler_deck(bench, netlist, corner, parameters, folder, seed=None):
    """A sampler bench with the corner's header, the sampler's netlist and its parameters set after the defaults.

    The bench's include of the bench parameters is pointed at a copy written
    from the design file into the run's folder.
    """
    body = Path(bench).read_text().split("\n", 1)[1]
    if SAMPLER_PARAMETERS in body:
        included = Path(folder) / "sampler_parameters.spice"
        included.parent.mkdir(parents=True, exist_ok=True)
        design.write_spice(ROOT / "design" / "sampler.json", included)
        body = body.replace(SAMPLER_PARAMETERS, str(included))
    return header(corner, seed) + netlist + with_parameters(body, parameters, Path(bench).name)


def simulate(text, folder, name):
    """Run one deck in its own folder with ngspice and return its standard output and log path.

    A missing ngspice, a time-out, a non-zero exit and an error line in the output all fail.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)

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
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + "\n" + result.stderr).split("\n") if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise RunError(f"ngspice failed (exit code {result.returncode}) on {path}: {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return result.stdout, log


def run_switch(params: dict, folder, corner="tt", switch="transistor", load="mim") -> dict:
    """Run the bench once at a corner and return the held record and the MIM's capacitance.

    A record of one tone also carries its harmonics.
    """
    stdout, log = simulate(deck(params, corner, switch, load), folder, "switch")

    # record
    record = spectrum.parse_record(stdout)
    if "npoints" in params and len(record) != int(float(params["npoints"])):
        raise RunError(f"{log} holds {len(record)} points, not the {params['npoints']} asked")
    capacitance = MIM.findall(stdout)
    if len(capacitance) != 1:
        raise RunError(f"{log} states the MIM capacitance {len(capacitance)} times, not once (mim_f = C)")
    try:
        mim = float(capacitance[0])
    except ValueError:
        raise RunError(f"{log}: mim_f is {capacitance[0]!r}, not a number") from None
    if not 0 < mim < 1e-9:
        raise RunError(f"{log}: mim_f is {mim:g} F, not a capacitance of this bench")
    run = {"record": record, "mim_f": mim, "log": str(log)}
    if float(params.get("amp2", 0)) == 0:
        run["harmonics"] = spectrum.harmonics(record, tone_bin=int(params.get("tone_bin", 1)))
    return run
