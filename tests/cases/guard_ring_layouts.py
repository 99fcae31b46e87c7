"""Writes the guard-ring check's test layouts into the folder named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "tap": (65, 44),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "nwell": (64, 20),
    "capm": (89, 44),
    "met3": (70, 20),
}

# Every figure in um on the 0.005 um grid
OUTER = 5.0
INNER = 3.0
WIDTH = 0.5
CUT = 0.17
PITCH = 0.5
IMPLANT = 0.125
GAP = 0.005
GAP_AT = 0.25

RING_LAYERS = ("tap", "li1", "met1", "licon1", "mcon")


def mim(layout):
    cell = layout.create_cell("mim")
    cell.shapes(layout.layer(*LAYERS["capm"])).insert(db.DBox(-1.0, -1.0, 1.0, 1.0))
    cell.shapes(layout.layer(*LAYERS["met3"])).insert(db.DBox(-1.14, -1.14, 1.14, 1.14))
    return cell


def mos(layout):
    cell = layout.create_cell("mos")
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.DBox(-0.5, -0.5, 0.5, 0.5))
    cell.shapes(layout.layer(*LAYERS["nsdm"])).insert(db.DBox(-0.625, -0.625, 0.625, 0.625))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.DBox(-0.075, -0.7, 0.075, 0.7))
    return cell


def sides(half, widths, gap):
    # Widths run left, bottom, right, top; the gap cuts across the right side
    left, bottom, right, top = widths
    boxes = [
        db.DBox(-half, -half, -half + left, half),
        db.DBox(-half + left, -half, half - right, -half + bottom),
        db.DBox(-half + left, half - top, half - right, half),
    ]
    if gap:
        boxes += [db.DBox(half - right, -half, half, GAP_AT), db.DBox(half - right, GAP_AT + GAP, half, half)]
    else:
        boxes.append(db.DBox(half - right, -half, half, half))
    return boxes


def cuts(half, widths):
    # Cut centres on each side's centre line, a pitch apart and clear of the corners and the gap
    left, bottom, right, top = widths
    steps = range(-int((half - 1.0) / PITCH), int((half - 1.0) / PITCH) + 1)
    centres = []
    for step in steps:
        along = step * PITCH
        centres += [(-half + left / 2, along), (half - right / 2, along), (along, -half + bottom / 2), (along, half - top / 2)]
    return [db.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2) for x, y in centres]


def ring(layout, cell, half, widths=(WIDTH,) * 4, layers=RING_LAYERS, gap=(), implant="psdm", label="vss",
         label_layer="met1_label"):
    for name in ("tap", "li1", "met1"):
        if name in layers:
            for box in sides(half, widths, name in gap):
                cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    for box in sides(half + IMPLANT, [width + 2 * IMPLANT for width in widths], False):
        cell.shapes(layout.layer(*LAYERS[implant])).insert(box)
    for name in ("licon1", "mcon"):
        if name in layers:
            for box in cuts(half, widths):
                cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    if label:
        text = db.DText(label, db.DTrans(db.DVector(-half + widths[0] / 2, GAP_AT)))
        cell.shapes(layout.layer(*LAYERS[label_layer])).insert(text)


def place(cell, device, x=0.0, y=0.0):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))


def layout_of(name, device="mim", rings=(OUTER,), devices=((0.0, 0.0),), **options):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if devices:
        child = mim(layout) if device == "mim" else mos(layout)
        for x, y in devices:
            place(top, child, x, y)
    for half in rings:
        ring(layout, top, half, **options)
    return layout, top


def without(*names):
    return tuple(name for name in RING_LAYERS if name not in names)


def cases():
    simple = {
        "closed": {"widths": (0.45, 0.5, 0.5, 0.5)},
        "closed_mos": {"device": "mos", "widths": (0.5, 0.5, 0.5, 0.45)},
        "nested": {"rings": (OUTER, INNER)},
        "nested_inner_first": {"rings": (INNER, OUTER)},
        "pin_label": {"label_layer": "met1_pin"},
        "device_at_edge": {"devices": ((-OUTER + WIDTH + 1.0, 0.0),)},
        "gap": {"gap": ("tap", "li1", "met1")},
        "li1_gap": {"gap": ("li1",)},
        "met1_gap": {"gap": ("met1",)},
        "no_li": {"layers": without("li1")},
        "no_met1": {"layers": without("met1")},
        "ntap": {"implant": "nsdm"},
        "device_over_edge": {"devices": ((-OUTER + WIDTH + 1.0 - GAP, 0.0),)},
        "device_outside": {"devices": ((0.0, 0.0), (OUTER + 2.5, 0.0))},
        "no_licon": {"layers": without("licon1")},
        "no_mcon": {"layers": without("mcon")},
        "no_vss": {"label": "vdd"},
        "no_device": {"devices": ()},
    }
    for name, options in simple.items():
        yield name, layout_of(name, **options)[0]

    # p+ tap inside an nwell
    layout, top = layout_of("nwell")
    top.shapes(layout.layer(*LAYERS["nwell"])).insert(db.DBox(-OUTER - 1.0, -OUTER - 1.0, OUTER + 1.0, OUTER + 1.0))
    yield "nwell", layout

    # vss on a met1 patch off the ring
    layout, top = layout_of("vss_off_ring", label=None)
    top.shapes(layout.layer(*LAYERS["met1"])).insert(db.DBox(OUTER + 1.5, -0.5, OUTER + 2.5, 0.5))
    top.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.DText("vss", db.DTrans(db.DVector(OUTER + 2.0, 0.0))))
    yield "vss_off_ring", layout

    # A second top cell beside the ringed one
    layout, top = layout_of("two_tops")
    spare = layout.create_cell("spare")
    spare.shapes(layout.layer(*LAYERS["met1"])).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    yield "two_tops", layout


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, layout in cases():
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
