"""Post script of the sampler's pedestal bench: the pedestal of the level farthest from zero."""

import sys

from roavol import files

# readings in the order of the input levels, minus full scale to plus
READINGS = ("ped_fs_minus_mv", "ped_zero_mv", "ped_fs_plus_mv")


class PedestalError(ValueError):
    pass


def farthest(text) -> dict:
    """The signed pedestal of largest magnitude over the levels, a tie going to the lower level."""
    values = files.stated(text, READINGS, PedestalError)
    name = max(READINGS, key=lambda reading: abs(values[reading]))
    return {"ped_mv": values[name], "level": name}


def main(argv=None):
    return files.log_script("pedestal", __doc__, lambda text: {"ped_mv": f"{farthest(text)['ped_mv']:.6g}"},
                            PedestalError, argv)


if __name__ == "__main__":
    sys.exit(main())
