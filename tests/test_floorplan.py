import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from roavol import floorplan, sampler
from roavol.design import BIT_UNITS, load
from roavol.floorplan import (CHARGE_STUB_HALF, INTERVAL_GAP, MET2_SPACE, PLATE_WIDTH, RISER_PITCH, TRACK_WIDTH, VIA2_HALF,
                              WIDE_TRACKS, FloorplanError, Pin, Row, allocate_risers, assign_tracks)

from layout_tools import draw, klayout_python

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sampler.json"

# Keys of two variants, as variants lists them
NFET = ("nfet_01v8", 1.0, 0.15, 2)
PFET = ("pfet_01v8", 2.0, 0.15, 2)

# Strips of the hand-made devices, 88 units apart
STRIPS = (-88, 0, 88)


def write_mag(path, layers, labels=()):
    """A .mag file of the given rectangles by layer and labels as (name, layer, rect)."""
    lines = ["magic", "tech sky130A", "magscale 1 2"]
    for layer, rects in layers.items():
        lines.append(f"<< {layer} >>")
        lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects]
    if labels:
        lines.append("<< labels >>")
        lines += [f"rlabel {layer} {x1} {y1} {x2} {y2} 0 {name}" for name, layer, (x1, y1, x2, y2) in labels]
    lines.append("<< end >>")
    path.write_text("\n".join(lines) + "\n")
    return path


def device_layers(kind="nfet_01v8", strips=STRIPS):
    """A two-finger device in its tap ring, in the form that Magic saves a generated one."""
    tap, diff = ("psubdiffcont", "psubdiff") if kind == "nfet_01v8" else ("nsubdiffcont", "nsubdiff")
    contacts = [(x - 17, -56, x + 17, 56) for x in strips]
    contacts += [(x - 17, y, x + 17, y + 34) for x in (-44, 44) for y in (106, -140)]

    # met1 around each strip contact in four pieces
    metal = []
    for x in strips:
        metal += [(x - 23, 56, x + 23, 68), (x - 23, -56, x - 17, 56), (x + 17, -56, x + 23, 56),
                  (x - 23, -68, x + 23, -56)]
    metal.append((-67, 100, 67, 146))
    layers = {
        "checkpaint": [(-400, -400, 400, 400)],
        diff: [(-220, 208, -100, 242), (100, 208, 220, 242), (186, -208, 220, 208), (-220, -242, -100, -208),
               (100, -242, 220, -208)],
        tap: [(-220, -146, -186, 146), (-100, 208, 100, 242), (-100, -242, 100, -208)],
        "viali": contacts,
        "metal1": metal,
    }
    if kind == "pfet_01v8":
        layers["nwell"] = [(-260, -280, 260, 280)]
    return layers


# Buses of the hand-made array, one a bit from x -1000 westward
def bus_x(index):
    return -1000 - 200 * index


def cdac_layers():
    """Met3 buses in pieces with via2 between them, and a met4 collector with via3 on it."""
    metal3 = []
    vias = []
    for index, _ in enumerate(BIT_UNITS):
        x = bus_x(index)
        metal3 += [(x, -2000, x + 100, -30), (x, 30, x + 100, 2000)]
        vias.append((x, -30, x + 100, 30))
    return {
        "checkpaint": [(-9000, -9000, 9000, 9000)],
        "metal3": metal3,
        "via2": vias,
        "metal4": [(5000, -1500, 5200, 200), (5000, 260, 5200, 1500)],
        "via3": [(5000, 200, 5200, 260)],
    }


def cdac_labels():
    labels = [(bit, "metal3", (bus_x(index), -20, bus_x(index) + 100, 20)) for index, bit in enumerate(BIT_UNITS)]
    return labels + [("top", "metal4", (5000, -40, 5200, 40)), ("vss", "metal1", (0, 3000, 80, 3200))]


def write_table(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def nets(tracks):
    return [track["nets"] for track in tracks]


def reversed_dict(values):
    return dict(reversed(list(values.items())))


# assign_tracks

def test_overlapping_intervals_take_two_tracks():
    assert nets(assign_tracks({"a": (0, 500), "b": (400, 900)}, {})) == [["a"], ["b"]]


def test_disjoint_intervals_share_a_track():
    tracks = assign_tracks({"a": (0, 500), "b": (500 + INTERVAL_GAP + 100, 1500)}, {})
    assert tracks == [{"nets": ["a", "b"], "right": 1500, "width": TRACK_WIDTH}]


@pytest.mark.parametrize("gap, expected", [(INTERVAL_GAP, [["a"], ["b"]]), (INTERVAL_GAP + 1, [["a", "b"]])])
def test_interval_gap_limit(gap, expected):
    assert nets(assign_tracks({"a": (0, 500), "b": (500 + gap, 1500)}, {})) == expected


def test_wide_net_has_a_track_of_its_own():
    intervals = {"a": (0, 100), "inp": (1000, 1100), "b": (2000, 2100)}
    tracks = assign_tracks(intervals, WIDE_TRACKS)
    assert nets(tracks) == [["a", "b"], ["inp"]]
    assert [track["width"] for track in tracks] == [TRACK_WIDTH, WIDE_TRACKS["inp"]]


def test_narrow_net_never_joins_a_wide_track():
    tracks = assign_tracks({"inp": (0, 100), "a": (1000, 1100)}, WIDE_TRACKS)
    assert nets(tracks) == [["inp"], ["a"]]


def test_wide_net_at_the_normal_width_keeps_its_track():
    tracks = assign_tracks({"wide": (0, 100), "a": (1000, 1100)}, {"wide": TRACK_WIDTH})
    assert nets(tracks) == [["wide"], ["a"]]


@pytest.mark.parametrize("order", [dict, reversed_dict])
def test_first_and_last_nets_take_the_end_tracks(order):
    intervals = order({"topp": (0, 3000), "a": (100, 200), "topn": (2000, 2100), "b": (150, 900)})
    tracks = assign_tracks(intervals, WIDE_TRACKS, first=("topn", "absent"), last=("topp",))
    assert nets(tracks) == [["topn"], ["a"], ["b"], ["topp"]]
    assert [track["width"] for track in tracks] == [WIDE_TRACKS["topn"], TRACK_WIDTH, TRACK_WIDTH, WIDE_TRACKS["topp"]]


# Two tracks are free for c, the lower one ending later in one case and earlier in the other
@pytest.mark.parametrize("a, b", [((0, 300), (100, 200)), ((0, 200), (100, 300))])
@pytest.mark.parametrize("order", [dict, reversed_dict])
def test_lowest_free_track_is_taken(a, b, order):
    intervals = order({"a": a, "b": b, "c": (1000, 1200)})
    assert nets(assign_tracks(intervals, {})) == [["a", "c"], ["b"]]


@pytest.mark.parametrize("order", [dict, reversed_dict])
def test_equal_left_edges_go_by_name(order):
    intervals = order({"b": (0, 100), "a": (0, 200)})
    assert nets(assign_tracks(intervals, {})) == [["a"], ["b"]]


# allocate_risers

LIMIT = 10 * RISER_PITCH
HOME = 5 * RISER_PITCH


@pytest.mark.parametrize("order", [dict, reversed_dict])
def test_overlapping_risers_take_different_slots(order):
    risers = allocate_risers(order({"a": (0, 2), "b": (1, 3)}), {"a": HOME, "b": HOME}, LIMIT)
    assert risers == {"a": HOME, "b": HOME + RISER_PITCH}


@pytest.mark.parametrize("order", [dict, reversed_dict])
def test_longer_span_keeps_its_slot(order):
    spans = order({"a_short": (1, 2), "b_long": (0, 4)})
    risers = allocate_risers(spans, {"a_short": HOME, "b_long": HOME}, LIMIT)
    assert risers == {"b_long": HOME, "a_short": HOME + RISER_PITCH}


def test_third_riser_goes_west():
    spans = {"a": (0, 3), "b": (0, 3), "c": (0, 3)}
    risers = allocate_risers(spans, dict.fromkeys(spans, HOME), LIMIT)
    assert risers == {"a": HOME, "b": HOME + RISER_PITCH, "c": HOME - RISER_PITCH}


# Spans that share a channel overlap, and spans one channel apart do not
@pytest.mark.parametrize("second, shared", [((2, 3), True), ((1, 3), False)])
def test_disjoint_risers_share_a_slot(second, shared):
    risers = allocate_risers({"a": (0, 1), "b": second}, {"a": HOME, "b": HOME}, LIMIT)
    assert (risers["a"] == risers["b"]) == shared


@pytest.mark.parametrize("limit", [LIMIT, LIMIT + RISER_PITCH - 1])
@pytest.mark.parametrize("preferred", [-5 * RISER_PITCH, 0, 100 * RISER_PITCH])
def test_risers_stay_inside_the_limit(limit, preferred):
    spans = {name: (0, 2) for name in "abc"}
    risers = allocate_risers(spans, dict.fromkeys(spans, preferred), limit)
    slots = sorted(x // RISER_PITCH for x in risers.values())
    assert all(x % RISER_PITCH == 0 for x in risers.values())
    assert slots == ([1, 2, 3] if preferred <= 0 else [8, 9, 10])


@pytest.mark.parametrize("count, fits", [(3, True), (4, False)])
def test_riser_slots_run_out(count, fits):
    spans = {f"net{index}": (0, 2) for index in range(count)}
    preferred = dict.fromkeys(spans, RISER_PITCH)
    if fits:
        assert sorted(allocate_risers(spans, preferred, 3 * RISER_PITCH).values()) == [180, 360, 540]
    else:
        with pytest.raises(FloorplanError, match="no room for the riser of net3"):
            allocate_risers(spans, preferred, 3 * RISER_PITCH)


def test_limit_under_one_pitch_has_no_room():
    with pytest.raises(FloorplanError, match="no room for the riser of a"):
        allocate_risers({"a": (0, 1)}, {"a": 0}, RISER_PITCH - 1)


# charge nets

def strips(*xs):
    return [(x, -400, 400) for x in xs]


@pytest.mark.parametrize("charge, pitch, half", [(False, 96, CHARGE_STUB_HALF), (False, 88, 88 - MET2_SPACE - VIA2_HALF),
                                                 (True, 96, (96 - MET2_SPACE) // 2), (True, 90, (90 - MET2_SPACE) // 2)])
def test_charge_stub_leaves_room_for_its_neighbours(charge, pitch, half):
    assert floorplan._charge_half(strips(0, pitch, 2 * pitch), 1, [charge, True]) == half


# The nearer neighbour sets the width, on the west in one order and on the east in the other
@pytest.mark.parametrize("xs", [(0, 88, 184), (0, 96, 184)])
def test_nearer_neighbour_sets_the_charge_stub(xs):
    assert floorplan._charge_half(strips(*xs), 1, [False, True]) == 88 - MET2_SPACE - VIA2_HALF


def test_edge_strip_has_one_neighbour():
    assert floorplan._charge_half(strips(0, 88), 0, [True, False]) == 88 - MET2_SPACE - VIA2_HALF


# A stub as wide as a via2 fits, and one unit less does not
@pytest.mark.parametrize("pitch, fits", [(2 * VIA2_HALF + MET2_SPACE, True), (2 * VIA2_HALF + MET2_SPACE - 1, False)])
def test_charge_stub_needs_room_for_a_via2_column(pitch, fits):
    if fits:
        assert floorplan._charge_half(strips(0, pitch), 0, [True, False]) == VIA2_HALF
    else:
        with pytest.raises(FloorplanError, match="no room for a via2 column"):
            floorplan._charge_half(strips(0, pitch), 0, [True, False])


def cross_row(extra=()):
    """A row with a cross switch's strips, topn on the lowest track and topp on the highest."""
    row = Row("clock", [], channel=1000, tracks={"topn": (220, 200, (0, 900)), "vss": (600, 80, (0, 900)),
                                                  "clk": (900, 80, (0, 900)), "topp": (1300, 200, (0, 900))})
    nets = ["topn", "topp", "topn", "topp", "topn"]
    row.pins = [Pin(net, 96 * index, 500, 34, 0, "cross") for index, net in enumerate(nets)]
    row.pins += [Pin(net, x, 500, device="other") for net, x in extra]
    return row


def test_topp_stubs_merge_above_the_topn_fingers():
    row = cross_row()
    assert floorplan._has_finger(row, row.pins[0]) and not floorplan._has_finger(row, row.pins[1])
    left, bottom, right, top, low, high = floorplan._plate(row, row.pins[1:4:2])
    assert (left, right) == (-34, 4 * 96 + 34)
    assert bottom == 500 + 32 + MET2_SPACE
    assert (low, high) == (1000 + 1300 - 80, 1000 + 1300 + 80)
    assert top > high


def test_plate_stays_narrower_than_wide_metal():
    row = cross_row()
    row.pins += [Pin("topn", 96 * index, 500, 34, 0, "cross") for index in range(5, 12)]
    left, _, right, *_ = floorplan._plate(row, row.pins[1:4:2])
    assert right - left <= PLATE_WIDTH


# The higher of two stubs beneath the plate sets its bottom, whichever pin comes first
@pytest.mark.parametrize("ahead", [False, True])
def test_plate_starts_above_the_highest_stub_beneath_it(ahead):
    row = cross_row([("vss", -34 - MET2_SPACE - VIA2_HALF + 1)])
    if ahead:
        row.pins.insert(0, row.pins.pop())
    _, bottom, *_ = floorplan._plate(row, [pin for pin in row.pins if pin.net == "topp"])
    assert bottom == 1000 + 600 + 37 + MET2_SPACE


# A stub up to a track above the plate's track leaves no plate, and one just clear of it does not count
@pytest.mark.parametrize("x, plate", [(4 * 96 + 34 + MET2_SPACE + VIA2_HALF - 1, False),
                                      (4 * 96 + 34 + MET2_SPACE + VIA2_HALF, True)])
def test_stub_through_the_plate_leaves_no_plate(x, plate):
    row = cross_row([("clk", x)])
    row.tracks["clk"] = (1600, 80, (0, 900))
    assert (floorplan._plate(row, row.pins[1:4:2]) is not None) == plate


# Magic files

def test_missing_mag_fails(tmp_path):
    with pytest.raises(FloorplanError, match="absent.mag: cannot be read"):
        floorplan.mag_layers(tmp_path / "absent.mag")


def test_mag_layers_skip_the_checkpaint(tmp_path):
    path = write_mag(tmp_path / "cell.mag", {"checkpaint": [(-9, -9, 9, 9)], "metal1": [(0, 0, 4, 2)]},
                     [("vss", "metal1", (0, 0, 4, 2))])
    assert floorplan.mag_layers(path) == ({"metal1": [(0, 0, 4, 2)]}, [("vss", "metal1", (0, 0, 4, 2))])


def test_garbled_mag_line_fails(tmp_path):
    path = tmp_path / "garbled.mag"
    path.write_text("magic\n<< metal1 >>\nrect 0 0 ten 10\n<< end >>\n")
    with pytest.raises(FloorplanError, match="garbled.mag"):
        floorplan.mag_layers(path)


def test_short_mag_line_fails(tmp_path):
    path = tmp_path / "short.mag"
    path.write_text("magic\n<< metal1 >>\nrect 0 0 10\n<< end >>\n")
    with pytest.raises(FloorplanError, match="short.mag"):
        floorplan.mag_layers(path)


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_variant_is_read(tmp_path, kind):
    path = write_mag(tmp_path / "device.mag", device_layers(kind))
    variant = floorplan.read_variant("device", kind, 2, path)
    assert variant.strips == [(x, -68, 68) for x in STRIPS]
    assert variant.gates_top == [(-61, 106, -27, 140), (27, 106, 61, 140)]
    assert variant.gates_bottom == [(-61, -140, -27, -106), (27, -140, 61, -106)]
    assert variant.ring == (-220, -242, 220, 242)
    assert variant.tap == (-220, -146, -186, 146)
    assert variant.ring_strip == 34
    assert variant.well == ((-260, -280, 260, 280) if kind == "pfet_01v8" else ())


def without(layers, layer, test):
    changed = dict(layers)
    changed[layer] = [rect for rect in layers[layer] if not test(rect)]
    return changed


@pytest.mark.parametrize("case, message", [
    ("strip", "found 2 diffusion strips for 2 fingers"),
    ("met1", "a diffusion strip has no met1"),
    ("tap", "no psubdiffcont ring"),
    ("gate", "no gate contact above the diffusion"),
])
def test_broken_variant_fails(tmp_path, case, message):
    layers = device_layers()
    if case == "strip":
        layers = without(layers, "viali", lambda r: r[0] == 71)
    elif case == "met1":
        layers = without(layers, "metal1", lambda r: r[0] >= 65 and r[3] <= 68)
    elif case == "tap":
        layers = without(layers, "psubdiffcont", lambda r: True)
    else:
        layers = without(layers, "viali", lambda r: r[1] == 106)
    path = write_mag(tmp_path / "device.mag", layers)
    with pytest.raises(FloorplanError, match=f"device.mag: {message}"):
        floorplan.read_variant("device", "nfet_01v8", 2, path)


def test_pfet_variant_needs_an_n_tap_ring(tmp_path):
    path = write_mag(tmp_path / "device.mag", device_layers("nfet_01v8"))
    with pytest.raises(FloorplanError, match="no nsubdiffcont ring"):
        floorplan.read_variant("device", "pfet_01v8", 2, path)


def test_table_is_read(tmp_path):
    nfet = write_mag(tmp_path / "nfet.mag", device_layers("nfet_01v8"))
    pfet = write_mag(tmp_path / "pfet.mag", device_layers("pfet_01v8"))
    table = floorplan.read_table(write_table(tmp_path / "table.txt", [f"1 cell_p {pfet}", f"0 cell_n {nfet}"]),
                                 [NFET, PFET])
    assert {key: variant.name for key, variant in table.items()} == {NFET: "cell_n", PFET: "cell_p"}
    assert table[PFET].well and not table[NFET].well


@pytest.mark.parametrize("line", ["0 cell_n", "0 cell_n nfet.mag extra", "first cell_n nfet.mag",
                                  "-1 cell_n nfet.mag", "2 cell_n nfet.mag", ""])
def test_garbled_table_line_fails(tmp_path, line):
    nfet = write_mag(tmp_path / "nfet.mag", device_layers("nfet_01v8"))
    path = write_table(tmp_path / "table.txt", [f"0 cell_n {nfet}", line])
    with pytest.raises(FloorplanError, match=f"table.txt: cannot read the line '{line}'"):
        floorplan.read_table(path, [NFET, PFET])


def test_table_missing_a_variant_fails(tmp_path):
    nfet = write_mag(tmp_path / "nfet.mag", device_layers("nfet_01v8"))
    path = write_table(tmp_path / "table.txt", [f"0 cell_n {nfet}"])
    with pytest.raises(FloorplanError, match=r"table.txt: no device generated for \('pfet_01v8', 2.0, 0.15, 2\)"):
        floorplan.read_table(path, [NFET, PFET])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FloorplanError, match="absent.txt: cannot be read"):
        floorplan.read_table(tmp_path / "absent.txt", [NFET])


def test_table_naming_a_missing_device_fails(tmp_path):
    path = write_table(tmp_path / "table.txt", [f"0 cell_n {tmp_path / 'absent.mag'}"])
    with pytest.raises(FloorplanError, match="absent.mag: cannot be read"):
        floorplan.read_table(path, [NFET])


def test_cdac_is_read(tmp_path):
    path = write_mag(tmp_path / "cdac.mag", cdac_layers(), cdac_labels())
    cdac = floorplan.read_cdac(path)
    assert cdac["box"] == (bus_x(len(BIT_UNITS) - 1), -2000, 5200, 2000)
    buses = {bit: (bus_x(index), -2000, bus_x(index) + 100, 2000) for index, bit in enumerate(BIT_UNITS)}
    assert cdac["buses"] == buses
    assert cdac["collector"] == (5000, -1500, 5200, 1500)


@pytest.mark.parametrize("case, message", [
    ("no_b3", "no port b3"),
    ("no_top", "no port top"),
    ("b7_off_bus", "port b7 is not on a met3 bus"),
    ("top_off_met4", "port top is not on met4"),
    ("empty", "no geometry"),
])
def test_broken_cdac_fails(tmp_path, case, message):
    layers = cdac_layers()
    labels = cdac_labels()
    if case.startswith("no_"):
        labels = [label for label in labels if label[0] != case[3:]]
    elif case == "b7_off_bus":
        labels = [("b7", "metal3", (0, -20, 100, 20)) if label[0] == "b7" else label for label in labels]
    elif case == "top_off_met4":
        layers["metal4"] = [(5000, -1500, 5200, -100)]
    else:
        layers = {}
    path = write_mag(tmp_path / "cdac.mag", layers, labels)
    with pytest.raises(FloorplanError, match=f"cdac.mag: {message}"):
        floorplan.read_cdac(path)


def test_missing_cdac_fails(tmp_path):
    with pytest.raises(FloorplanError, match="cdac.mag: cannot be read"):
        floorplan.read_cdac(tmp_path / "cdac.mag")


# _column

# A bus in two runs with a via between the pieces of the first, and a second bus east of it
PIECES = {
    "metal3": [(0, 0, 100, 500), (0, 560, 100, 1000), (0, 1400, 100, 2000), (300, 0, 400, 2000)],
    "via2": [(0, 500, 100, 560)],
}


@pytest.mark.parametrize("label, expected", [
    ((0, 700, 100, 780), (0, 0, 100, 1000)),
    ((0, 0, 100, 40), (0, 0, 100, 1000)),
    ((0, 1600, 100, 1680), (0, 1400, 100, 2000)),
    ((0, 1100, 100, 1180), None),
    ((0, 960, 100, 1040), None),
    ((150, 700, 250, 780), None),
])
def test_column_under_a_label(label, expected):
    assert floorplan._column(PIECES, ("metal3", "via2"), label) == expected


def test_column_needs_its_vias():
    assert floorplan._column(PIECES, ("metal3",), (0, 700, 100, 780)) == (0, 560, 100, 1000)


# command

def test_variants_are_listed(capsys):
    assert floorplan.main(["variants", str(DESIGN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    keys = floorplan.variants(sampler.devices(load(DESIGN)))
    assert len(lines) == len(keys)
    for index, (line, (kind, w, l, nf)) in enumerate(zip(lines, keys)):
        assert line.split() == [str(index), kind, str(round(w / nf, 4)), str(l), str(nf)]


def test_draw_with_a_missing_table_fails(tmp_path, capsys):
    code = floorplan.main(["draw", str(DESIGN), str(tmp_path / "absent.txt"), str(tmp_path / "cdac.mag"),
                           str(tmp_path / "drawing.tcl")])
    assert code == 2
    assert "floorplan error: " in capsys.readouterr().err
    assert not (tmp_path / "drawing.tcl").exists()


# whole layout with Magic


def copy_sampler(tmp_path):
    """The layout scripts, design file and guard-ring check in a copy, with the project's venv and design dict."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    for folder, name in [("design", "sampler.json"), ("tools", "guard_ring.py")]:
        (tmp_path / folder).mkdir()
        shutil.copy(ROOT / folder / name, tmp_path / folder / name)
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    command = [sys.executable, "-m", "roavol.design", "design/sampler.json", "--tcl", "build/design/sampler.tcl"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    return tmp_path


def test_sampler_is_drawn_inside_its_guard_ring(tmp_path):
    root = copy_sampler(tmp_path)
    cdac = draw(root, "cdac")
    assert cdac.returncode == 0, cdac.stdout + cdac.stderr
    result = draw(root, "sampler")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (root / "build" / "gds" / "sampler.gds").stat().st_size > 0
    drawing = (root / "build" / "layout" / "sampler_drawing.tcl").read_text()
    assert drawing.startswith("# Generated from ") and "roavol.floorplan. Do not edit." in drawing.splitlines()[0]

    ring = subprocess.run([klayout_python("run the guard-ring check"), "tools/guard_ring.py", "build/gds/sampler.gds"], capture_output=True,
                          text=True, cwd=root, timeout=300)
    assert ring.returncode == 0, ring.stdout + ring.stderr
    assert ring.stdout.splitlines()[0] == "cell sampler"
    assert ring.stdout.splitlines()[-1] == "guard ring: pass"


def test_sampler_without_the_array_fails(tmp_path):
    root = copy_sampler(tmp_path)
    result = draw(root, "sampler")
    assert result.returncode == 1
    assert "no CDAC array at " in result.stderr
    assert "draw layout/cdac.tcl first" in result.stderr
    assert not (root / "build" / "gds" / "sampler.gds").exists()
