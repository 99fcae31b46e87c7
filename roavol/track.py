"""Post script of the sampler's track bench: the least bandwidth over the input levels."""

import sys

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
    return files.log_script("track", __doc__, lambda text: {"bw_mhz": f"{least(text)['bw_mhz']:.4f}"}, TrackError, argv)


if __name__ == "__main__":
    sys.exit(main())
