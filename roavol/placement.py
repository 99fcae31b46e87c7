"""Common-centroid placement of one CDAC array, written as the table that layout/cdac.tcl reads.

The 256 active units of an array sit on a 16 by 16 grid of sites inside one
ring of dummy sites. Every bit of two or more units is point-symmetric about
the array centre, so its centroid lies there exactly. The bits are dealt out
by classes of sites that the symmetry keeps:

| bit | sites |
|---|---|
| b7 | one colour of the checkerboard |
| b6 | the other colour in rows 0 and 3 modulo 4 |
| b5 | the rest of that colour in columns 0 and 3 modulo 4 |
| b4 | the rest in rows 1 and 6 modulo 8 |
| b3 | the rest in columns 1 and 6 modulo 8 |

The last eight sites form four symmetric pairs. The pair nearest the centre
goes to b1, the pair in the same rows to b7 and the other two to b2. b7 gives
up its two sites at the centre to b0 and the terminating unit. Every bit of
four or more units then has a quarter of them in each quadrant, and no row
holds more than four bits, whose tracks run along the row under the plates.
"""

import argparse
import math
import sys
from pathlib import Path

from roavol.design import BIT_UNITS, DesignError, load

SIDE = 16
DUMMY = "dummy"
SINGLE = ["b0", "term"]
ROW_BITS_MAX = 4


def _class(row, column):
    """The bit of a site by its class, or None for the last eight sites."""
    if (row + column) % 2 == 0:
        return "b7"
    if row % 4 in (0, 3):
        return "b6"
    if column % 4 in (0, 3):
        return "b5"
    if row % 8 in (1, 6):
        return "b4"
    if column % 8 in (1, 6):
        return "b3"
    return None


def _quadrant(site):
    half = SIDE // 2
    return 2 * (site[0] >= half) + (site[1] >= half)


def mirror(site):
    row, column = site
    return SIDE - 1 - row, SIDE - 1 - column


def active() -> dict:
    """The bit of each active site, keyed by (row, column) with row 0 at the bottom."""
    grid = {(row, column): _class(row, column) for row in range(SIDE) for column in range(SIDE)}

    # last eight sites, by distance from the centre
    centre = (SIDE - 1) / 2
    left = sorted({min(site, mirror(site)) for site, bit in grid.items() if bit is None},
                  key=lambda site: (math.hypot(site[0] - centre, site[1] - centre), site))
    if len(left) != 4:
        raise ValueError(f"{2 * len(left)} sites left after b3, not 8")
    nearest = left[0]
    rows = {nearest[0], mirror(nearest)[0]}
    shared = [site for site in left[1:] if site[0] in rows]
    if len(shared) != 1:
        raise ValueError(f"{len(shared)} of the last pairs share the rows of b1, not one")
    for site in left:
        bit = "b1" if site == nearest else "b7" if site in shared else "b2"
        grid[site] = grid[mirror(site)] = bit

    # single units at the centre
    middle = SIDE // 2
    for site, bit in zip([(middle - 1, middle - 1), (middle, middle)], SINGLE):
        if grid[site] != "b7":
            raise ValueError(f"site {site} at the centre holds {grid[site]}, not b7")
        grid[site] = bit
    return grid


def sites() -> list:
    """All sites with the dummy ring, one list a row from the top."""
    grid = active()
    rows = []
    for row in range(SIDE, -2, -1):
        rows.append([grid.get((row, column), DUMMY) for column in range(-1, SIDE + 1)])
    return rows


def check(grid) -> None:
    """Unit counts, point symmetry, the spread over the quadrants and the bits a row holds."""
    counts = {bit: 0 for bit in BIT_UNITS}
    for bit in grid.values():
        counts[bit] += 1
    if counts != BIT_UNITS:
        raise ValueError(f"unit counts {counts} are not {BIT_UNITS}")
    for site, bit in grid.items():
        if BIT_UNITS[bit] > 1 and grid[mirror(site)] != bit:
            raise ValueError(f"{bit} at {site} has no mirror unit")
    for bit, units in BIT_UNITS.items():
        if units < 4:
            continue
        quadrants = [0, 0, 0, 0]
        for site, name in grid.items():
            if name == bit:
                quadrants[_quadrant(site)] += 1
        if len(set(quadrants)) != 1:
            raise ValueError(f"{bit} is not spread evenly over the quadrants: {quadrants}")
    for row in range(SIDE):
        held = {grid[(row, column)] for column in range(SIDE)}
        if len(held) > ROW_BITS_MAX:
            raise ValueError(f"row {row} holds {len(held)} bits, more than the {ROW_BITS_MAX} tracks under a row")


def table(design_path) -> str:
    design = load(design_path)
    check(active())
    unit = design.unit_cap
    lines = [
        f"# Generated from {design_path} by python -m roavol.placement. Do not edit.",
        f"# Sites of one CDAC array of {unit.w_um:g} by {unit.l_um:g} um units, one line a row from the top.",
    ]
    width = max(len(name) for name in [*BIT_UNITS, DUMMY])
    for row in sites():
        lines.append(" ".join(name.ljust(width) for name in row).rstrip())
    return "\n".join(lines) + "\n"


def read(path) -> dict:
    """The active sites of a placement table, keyed by (row, column) with row 0 at the bottom."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) != SIDE + 2 or any(len(row) != SIDE + 2 for row in rows):
        raise ValueError(f"{path}: the table is not {SIDE + 2} by {SIDE + 2} sites")
    grid = {}
    for index, row in enumerate(rows):
        for column, name in enumerate(row):
            if name not in BIT_UNITS and name != DUMMY:
                raise ValueError(f"{path}: unknown site name {name!r}")
            edge = index in (0, SIDE + 1) or column in (0, SIDE + 1)
            if edge != (name == DUMMY):
                raise ValueError(f"{path}: dummies must fill the ring and only the ring")
            if not edge:
                grid[(SIDE - index, column - 1)] = name
    return grid


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.placement", description=__doc__.splitlines()[0])
    parser.add_argument("design")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        text = table(arguments.design)
    except DesignError as error:
        print(f"design error: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
