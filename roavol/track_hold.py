"""Runs of the continuous track-and-hold bench, the second simulation of the phase-step bench."""

import math
import re

from roavol import spectrum
from roavol.phase_step import ROOT, RunError, header, simulate, with_parameters

BENCH = ROOT / "benches" / "track_hold.sp"
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.MULTILINE)


def plan(params):
    """Point count and tone bin of the record, from the given parameters and the bench's defaults."""
    defaults = dict(PARAM.findall(BENCH.read_text()))
    unknown = [name for name in params if name not in defaults]
    if unknown:
        raise RunError(f"{', '.join(unknown)} is not a parameter of {BENCH.name} (known: {', '.join(sorted(defaults))})")
    chosen = defaults | params
    try:
        points, tone_bin = (float(chosen[name]) for name in ("npoints", "cycles"))
    except (TypeError, ValueError):
        points = tone_bin = math.nan
    if not (points.is_integer() and tone_bin.is_integer() and points > 0 and tone_bin > 0):
        raise RunError(f"npoints {chosen['npoints']!r} and cycles {chosen['cycles']!r} are not both whole numbers above zero")
    points, tone_bin = int(points), int(tone_bin)

    # A common factor repeats input phases within the record.
    if math.gcd(points, tone_bin) != 1:
        raise RunError(f"cycles {tone_bin} and npoints {points} have a common factor, so the record is not coherent")
    return points, tone_bin


def deck(params, corner="tt"):
    """The bench with the corner's header, and each given parameter after the bench's defaults."""
    plan(params)
    return header(corner) + with_parameters(BENCH.read_text().split("\n", 1)[1], params, BENCH.name)


def run(params: dict, folder, corner="tt") -> dict:
    """Run the bench once at a corner and return the held record and its harmonics on the tone's bin."""
    points, tone_bin = plan(params)
    stdout, log = simulate(deck(params, corner), folder, "track_hold")

    # record
    record = spectrum.parse_record(stdout)
    if len(record) != points:
        raise RunError(f"{log} holds {len(record)} points, not the {points} asked")
    return {"record": record, "harmonics": spectrum.harmonics(record, tone_bin=tone_bin), "log": str(log)}
