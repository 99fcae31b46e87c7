"""Post script of the sampler's track bench: the least bandwidth over the input levels."""

import argparse
import os
import sys
from pathlib import Path

from roavol import files

READINGS = ("bw_centre_mhz", "bw_plus_mhz", "bw_minus_mhz")


class TrackError(ValueError):
    pass


def readings(text) -> dict:
    """The bandwidth at each input level that the bench printed, once each."""
    found = files.stated(text, READINGS, TrackError)
    for name, value in found.items():
        if value <= 0:
            raise TrackError(f"the log states {name} = {value:g}, not a positive bandwidth")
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
        text = files.read_text(log, TrackError)
        result = least(text)
    except TrackError as error:
        print(f"track error: {error}", file=sys.stderr)
        return 2
    print(f"bw_mhz = {result['bw_mhz']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
