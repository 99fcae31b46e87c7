import subprocess
from pathlib import Path

import pytest

from layout_tools import klayout_python

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "tools" / "centroid.py"
WRITER = ROOT / "tests" / "cases" / "centroid_layouts.py"
PLACEMENT = ROOT / "layout" / "cdac_placement.txt"
CDAC = ROOT / "build" / "gds" / "cdac.gds"
SAMPLER = ROOT / "build" / "gds" / "sampler.gds"

UNITS = {"b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "term": 1}

# Default pitches of the test layouts
PITCH_X = 4.44
PITCH_Y = 2.98

# Sites are (row, column) of the table, counted from its top left corner and
# its dummy ring, so row 1 is the top active row. The array centre lies
# between columns 8 and 9 and between rows 8 and 9, and a unit at one of the
# four centre sites is off by half a pitch in x and in y. The moved units are
# found in the committed table, since the placement may change.
CENTRE = [(8, 8), (8, 9), (9, 8), (9, 9)]

# A met3 plate without capm in each cell named
PLATES = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
for name in sys.argv[2:]:
    layout.create_cell(name).shapes(layout.layer(70, 20)).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[1])
"""


def placement():
    return [line.split() for line in PLACEMENT.read_text().splitlines() if line.strip() and not line.startswith("#")]


def first(rows, bit):
    sites = [(row, column) for row, names in enumerate(rows) for column, name in enumerate(names) if name == bit]
    assert sites, f"no {bit} in the placement"
    return sites[0]


def neighbour(rows, site, step_row, step_column, wanted=None):
    row, column = site[0] + step_row, site[1] + step_column
    name = rows[row][column]
    assert name not in ("dummy", rows[site[0]][site[1]]), f"site {row} {column} holds {name}"
    assert wanted is None or name == wanted, f"site {row} {column} holds {name}, not {wanted}"
    return (row, column), name


def movable(rows, bit, step_row, step_column, other=None):
    """The first unit of a bit whose neighbour one step away is active and of another bit, or of the bit named."""
    for row, names in enumerate(rows):
        for column, name in enumerate(names):
            if name != bit:
                continue
            there = rows[row + step_row][column + step_column] if 0 < row + step_row < len(rows) - 1 else "dummy"
            if there not in ("dummy", bit) and other in (None, there):
                return (row, column), ((row + step_row, column + step_column), there)
    pytest.fail(f"no {bit} unit in the placement has {other or 'another bit'} {step_row} {step_column} away")


def centre_sites(rows):
    """The sites of b0 and term and the bit of the pair on the other two centre sites."""
    by_name = {}
    for site in CENTRE:
        by_name.setdefault(rows[site[0]][site[1]], []).append(site)
    assert set(by_name) - {"b0", "term"} and len(by_name) == 3, f"the centre sites hold {by_name}"
    (pair,) = set(by_name) - {"b0", "term"}
    return by_name["b0"][0], by_name["term"][0], pair


def changed(rows, swaps=(), names=()):
    rows = [list(row) for row in rows]
    for (row_a, column_a), (row_b, column_b) in swaps:
        rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    for (row, column), name in names:
        rows[row][column] = name
    return rows


def layout(folder, rows, *options):
    table = folder / "table.txt"
    table.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    gds = folder / "cdac.gds"
    command = [klayout_python("run the centroid check"), str(WRITER), str(table), str(gds), *options]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


def run(gds, *arguments):
    command = [klayout_python("run the centroid check"), str(CHECK), str(gds), *arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def table(result):
    """The check's rows by bit: units, dx, dy, offset, limit in x and y, result."""
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[0] in UNITS:
            rows[fields[0]] = (int(fields[1]), *map(float, fields[2:7]), fields[7])
    return rows


def failing(result):
    last = result.stdout.splitlines()[-1]
    assert last.startswith("centroid: fail"), result.stdout + result.stderr
    return set(last.split()[2:])


def offsets(result, bit):
    units, dx, dy, *_ = table(result)[bit]
    return dx, dy


# placement as committed

@pytest.mark.parametrize("options, pitch", [((), "4.440 by 2.980"), (("--pitch-x", "2.98", "--pitch-y", "4.44"), "2.980 by 4.440")])
def test_committed_placement_passes(tmp_path, options, pitch):
    result = run(layout(tmp_path, placement(), *options))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "centroid: pass"
    assert f"pitch {pitch} um" in result.stdout
    assert "units 256 active, 68 dummies" in result.stdout
    rows = table(result)
    assert list(rows) == list(UNITS)
    for bit in list(UNITS)[:7]:
        units, dx, dy, offset, limit_x, limit_y, verdict = rows[bit]
        assert (dx, dy, offset, limit_x, limit_y, verdict) == (0.0, 0.0, 0.0, 0.005, 0.005, "pass")
    assert {bit: rows[bit][0] for bit in UNITS} == UNITS


def test_pin_labels_name_the_bits(tmp_path):
    result = run(layout(tmp_path, placement(), "--pins"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "centroid: pass"


# moved units

# One b1 unit of two moved one site in x moves b1's centroid by half a pitch,
# 4.44 / 2 = 2.22 um. The unit it swaps with moves the other way, by a pitch
# over its bit's count: 4.44 / 128 = 0.0346875 um for b7.
@pytest.mark.parametrize("step", [1, -1])
def test_b1_moved_in_x_fails(tmp_path, step):
    rows = placement()
    b1, (other, bit) = movable(rows, "b1", 0, step)
    result = run(layout(tmp_path, changed(rows, swaps=[(b1, other)])))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(result) == {"b1", bit}
    assert offsets(result, "b1") == pytest.approx((step * PITCH_X / 2, 0.0), abs=1e-3)
    assert offsets(result, bit) == pytest.approx((-step * PITCH_X / UNITS[bit], 0.0), abs=1e-3)


# One b7 unit of 128 moved one row moves b7's centroid by 2.98 / 128 =
# 0.02328125 um, up for a step to a lower row of the table. The unit it swaps
# with moves the other way, by 2.98 / 64 = 0.0465625 um for b6 and
# 2.98 / 32 = 0.093125 um for b5.
@pytest.mark.parametrize("step", [-1, 1])
def test_b7_moved_in_y_fails(tmp_path, step):
    rows = placement()
    b7, (other, bit) = movable(rows, "b7", step, 0)
    result = run(layout(tmp_path, changed(rows, swaps=[(b7, other)])))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(result) == {"b7", bit}
    assert offsets(result, "b7") == pytest.approx((0.0, -step * PITCH_Y / 128), abs=1e-3)
    assert offsets(result, bit) == pytest.approx((0.0, step * PITCH_Y / UNITS[bit]), abs=1e-3)


# b0 swapped with the pair unit in the other centre row stays at a centre
# site, and a unit of the pair swapped with the b7 one row away keeps the
# pair centred. b7 alone moves, by pitch_y / 128, which at 0.640 um is 0.005
# um, the limit, and at 0.645 um is 0.00503906 um. The check prints five
# decimals. b0 is off by half a pitch, 2.22 and pitch_y / 2.
@pytest.mark.parametrize("pitch_y, code", [("0.640", 0), ("0.645", 1)])
def test_even_bit_at_the_limit(tmp_path, pitch_y, code):
    rows = placement()
    b0, _, pair = centre_sites(rows)
    step = 1 if b0[0] == 8 else -1
    across, _ = neighbour(rows, b0, step, 0, pair)
    partner, (b7, _) = movable(rows, pair, step, 0, "b7")
    rows = changed(rows, swaps=[(b0, across), (partner, b7)])
    result = run(layout(tmp_path, rows, "--pitch-y", pitch_y))
    assert result.returncode == code, result.stdout + result.stderr
    assert offsets(result, "b7") == pytest.approx((0.0, step * float(pitch_y) / 128), abs=5e-6)
    assert offsets(result, pair) == (0.0, 0.0)
    b0_dx = PITCH_X / 2 if b0[1] == 9 else -PITCH_X / 2
    assert offsets(result, "b0") == pytest.approx((b0_dx, -step * float(pitch_y) / 2), abs=5e-6)
    if code:
        assert failing(result) == {"b7"}


# b0 one site further from the centre in x is off by 1.5 pitches, 6.66 um,
# over the 2.225 um limit. The unit it swaps with moves by 4.44 over its
# bit's count.
def test_b0_away_from_the_centre_fails(tmp_path):
    rows = placement()
    b0, _, _ = centre_sites(rows)
    step = -1 if b0[1] == 8 else 1
    other, bit = neighbour(rows, b0, 0, step)
    result = run(layout(tmp_path, changed(rows, swaps=[(b0, other)])))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(result) == {"b0", bit}
    b0_dy = PITCH_Y / 2 if b0[0] == 8 else -PITCH_Y / 2
    assert offsets(result, "b0") == pytest.approx((step * 1.5 * PITCH_X, b0_dy), abs=1e-3)
    assert offsets(result, bit) == pytest.approx((-step * PITCH_X / UNITS[bit], 0.0), abs=1e-3)


# Half a pitch is 2.22 and 1.49 um, inside the limits of 2.225 and 1.495 um.
# The pair at the centre takes the diagonal that b0 and term leave.
@pytest.mark.parametrize("b0, b0_offset", [
    ((9, 8), (-2.22, -1.49)),
    ((8, 9), (2.22, 1.49)),
    ((9, 9), (2.22, -1.49)),
    ((8, 8), (-2.22, 1.49)),
])
def test_b0_at_each_centre_site_passes(tmp_path, b0, b0_offset):
    rows = placement()
    _, _, pair = centre_sites(rows)
    term = (17 - b0[0], 17 - b0[1])
    names = [(site, pair) for site in CENTRE] + [(b0, "b0"), (term, "term")]
    result = run(layout(tmp_path, changed(rows, names=names)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert offsets(result, "b0") == pytest.approx(b0_offset, abs=1e-3)
    assert offsets(result, "term") == pytest.approx((-b0_offset[0], -b0_offset[1]), abs=1e-3)
    assert table(result)["b0"][4:6] == (2.225, 1.495)


# counts and names

def test_unit_count_fails(tmp_path):
    rows = placement()
    result = run(layout(tmp_path, changed(rows, names=[(first(rows, "b6"), "b5")])))
    assert result.returncode == 1, result.stdout + result.stderr
    assert failing(result) == {"b6", "b5"}
    assert "b6: 63 units, not 64" in result.stdout
    assert "b5: 33 units, not 32" in result.stdout


def test_missing_bit_fails(tmp_path):
    rows = placement()
    result = run(layout(tmp_path, changed(rows, names=[(first(rows, "term"), "b0")])))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "term: no units" in result.stdout
    assert failing(result) == {"b0", "term"}


@pytest.mark.parametrize("name, net", [("-", "an unnamed net"), ("vdd", "net vdd")])
def test_unit_off_every_bit_fails(tmp_path, name, net):
    rows = placement()
    result = run(layout(tmp_path, changed(rows, names=[(first(rows, "b7"), name)])))
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"has its bottom plate on {net}" in result.stdout
    assert failing(result) == {"unassigned", "b7"}
    assert table(result)["b7"][0] == 127


# inputs

def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nBGNLIB\nthis is not a GDS stream\n")
    result = run(garbled)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_layout_fails(tmp_path):
    gds = layout(tmp_path, placement())
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[:400])
    result = run(truncated)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no file" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run(layout(tmp_path, placement()), "--cell", "sampler")
    assert result.returncode == 2
    assert "no cell sampler" in result.stderr


def test_bad_arguments_fail(tmp_path):
    result = run(layout(tmp_path, placement()), "--pitch", "4.44")
    assert result.returncode == 2


def plates(folder, *cells):
    gds = folder / "plates.gds"
    command = [klayout_python("run the centroid check"), "-c", PLATES, str(gds), *cells]
    written = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert written.returncode == 0, written.stderr
    return gds


def test_layout_without_capm_fails(tmp_path):
    result = run(plates(tmp_path, "cdac"))
    assert result.returncode == 2
    assert "no capm in cell cdac" in result.stderr


def test_several_top_cells_need_a_cell(tmp_path):
    result = run(plates(tmp_path, "cdac", "spare"))
    assert result.returncode == 2
    assert "2 top cells" in result.stderr


# the array alone and as the sampler's GDS holds it
@pytest.mark.parametrize("gds, cell", [(CDAC, "cdac"), (SAMPLER, "cdac")])
def test_built_cell_passes(gds, cell):
    if not gds.is_file():
        pytest.fail(f"no {gds.relative_to(ROOT)}; run make build first")
    result = run(gds, "--cell", cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "centroid: pass"


# dummies

@pytest.mark.parametrize("label, named", [("", "an unnamed net"), ("vdd", "vdd")])
def test_dummies_off_vss_fail(tmp_path, label, named):
    # LVS drops shorted dummies on any net, so a lost tie to vss is caught here.
    result = run(layout(tmp_path, placement(), "--dummy-label", label))
    assert result.returncode == 1
    assert "dummies" in failing(result)
    assert f"68 dummy units are on {named}, not vss" in result.stdout
