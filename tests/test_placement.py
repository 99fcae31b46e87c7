import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from roavol import placement
from roavol.design import BIT_UNITS

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "cdac_placement.txt"


def generate(tmp_path, design="design/sampler.json"):
    out = tmp_path / "cdac_placement.txt"
    command = [sys.executable, "-m", "roavol.placement", design, str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT), out


def test_committed_table_matches_design(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == TABLE.read_text(), "layout/cdac_placement.txt is stale: regenerate it"


def test_table_reads_back_as_the_placement():
    assert placement.read(TABLE) == placement.active()


def test_placement_keeps_its_rules():
    grid = placement.active()
    placement.check(grid)
    assert Counter(grid.values()) == Counter(BIT_UNITS)


def test_single_units_sit_at_the_centre():
    grid = placement.active()
    middle = placement.SIDE // 2
    centre = {(row, column) for row in (middle - 1, middle) for column in (middle - 1, middle)}
    assert {site for site, bit in grid.items() if bit in placement.SINGLE} <= centre


def test_every_bit_of_two_or_more_is_centred():
    grid = placement.active()
    centre = (placement.SIDE - 1) / 2
    for bit, units in BIT_UNITS.items():
        sites = [site for site, name in grid.items() if name == bit]
        if units > 1:
            assert sum(row for row, _ in sites) / units == centre
            assert sum(column for _, column in sites) / units == centre


def swapped(grid, first, second):
    grid = dict(grid)
    grid[first], grid[second] = grid[second], grid[first]
    return grid


def test_unit_without_its_mirror_fails():
    grid = placement.active()
    b1 = min(site for site, bit in grid.items() if bit == "b1")
    right = (b1[0], b1[1] + 1)
    with pytest.raises(ValueError, match="has no mirror unit"):
        placement.check(swapped(grid, b1, right))


def test_wrong_count_fails():
    grid = placement.active()
    site = next(site for site, bit in grid.items() if bit == "b6")
    grid[site] = "b5"
    with pytest.raises(ValueError, match="unit counts"):
        placement.check(grid)


def test_bit_in_two_quadrants_only_fails():
    # One pair of b2 trades quadrants with a pair of b7.
    grid = placement.active()
    half = placement.SIDE // 2
    sites = sorted(site for site, bit in grid.items() if bit == "b2")
    quadrant = [(row >= half, column >= half) for row, column in sites]
    assert len(set(quadrant)) == 4
    target = next(site for site, bit in grid.items() if bit == "b7" and site[0] < half and site[1] < half
                  and placement.mirror(site) not in sites)
    moved = next(site for site in sites if site[0] < half and site[1] >= half)
    grid = swapped(grid, moved, target)
    grid = swapped(grid, placement.mirror(moved), placement.mirror(target))
    with pytest.raises(ValueError, match="is not spread evenly over the quadrants"):
        placement.check(grid)


def test_row_of_five_bits_fails():
    # A row of four bits passes, and one more bit in it is just past the limit.
    grid = placement.active()
    row = next(row for row in range(placement.SIDE)
               if len({grid[(row, column)] for column in range(placement.SIDE)}) == placement.ROW_BITS_MAX)
    held = {grid[(row, column)] for column in range(placement.SIDE)}
    outside = next(site for site, bit in grid.items() if bit not in held and site[0] != row
                   and placement.mirror(site)[0] != row and BIT_UNITS[bit] > 1)
    inside = next((row, column) for column in range(placement.SIDE) if grid[(row, column)] == "b7"
                  and placement.mirror((row, column))[0] != outside[0])
    grid = swapped(grid, inside, outside)
    grid = swapped(grid, placement.mirror(inside), placement.mirror(outside))
    with pytest.raises(ValueError, match=f"row {row} holds 5 bits"):
        placement.check(grid)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:-1], "not 18 by 18 sites"),
    (lambda rows: [rows[0] + " dummy"] + rows[1:], "not 18 by 18 sites"),
    (lambda rows: [rows[0]] + [rows[1].replace("b6", "b8", 1)] + rows[2:], "unknown site name 'b8'"),
    (lambda rows: [rows[0]] + [rows[1].replace("b6", "dummy", 1)] + rows[2:], "dummies must fill the ring"),
    (lambda rows: [rows[0].replace("dummy", "b7", 1)] + rows[1:], "dummies must fill the ring"),
])
def test_broken_table_fails(tmp_path, edit, message):
    lines = TABLE.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    rows = [line for line in lines if not line.startswith("#")]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(header + edit(rows)) + "\n")
    with pytest.raises(ValueError, match=message):
        placement.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        placement.read(tmp_path / "none.txt")


def test_bad_design_fails(tmp_path):
    result, out = generate(tmp_path, "tests/cases/design_garbled.json")
    assert result.returncode == 2
    assert "design error" in result.stderr
    assert not out.exists()
