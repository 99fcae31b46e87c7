"""Post script of the sampler's track bench: the least bandwidth over the input levels."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

READINGS = ("bw_centre_mhz", "bw_plus_mhz", "bw_minus_mhz")
LINE = re.compile(r"^\s*(bw_\w+_mhz)\s*=\s*(\S+)\s*$", re.MULTILINE)


class TrackError(ValueError):
    pass


def readings(text) -> dict:
    """The bandwidth at each input level that the bench printed, once each."""
    found = {}
    for name, word in LINE.findall(text):
        if name not in READINGS:
            continue
        if name in found:
            raise TrackError(f"the log states {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise TrackError(f"the log states {name} = {word!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise TrackError(f"the log states {name} = {word}, not a positive bandwidth")
        found[name] = value
    missing = [name for name in READINGS if name not in found]
    if missing:
        raise TrackError(f"the log does not state {', '.join(missing)}")
    return found


def least(text) -> dict:
    values = readings(text)
    name = min(READINGS, key=lambda reading: values[reading])
    return {"bw_mhz": values[name], "level": name}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.track", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder, holding run.log (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("track error: the run's folder is needed (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    log = Path(args.folder) / "run.log"
    try:
        try:
            text = log.read_text()
        except OSError as error:
            raise TrackError(f"{log} cannot be read ({error.strerror})") from None
        result = least(text)
    except TrackError as error:
        print(f"track error: {error}", file=sys.stderr)
        return 2
    print(f"bw_mhz = {result['bw_mhz']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
