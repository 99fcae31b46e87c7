"""Check that a cell's devices sit inside a closed p+ substrate ring strapped on met1 and labelled vss."""

import argparse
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
    "nwell": (64, 20),
    "capm": (89, 44),
}
NET = "vss"


class Failure(Exception):
    pass


def error(message):
    print(f"guard ring: {message}", file=sys.stderr)
    sys.exit(2)


def top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            error(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        error(f"the layout has {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def flat_shapes(layout, cell):
    # Flat through the hierarchy, since Magic draws the devices in subcells
    regions, labels = {}, db.Texts()
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
            continue
        regions[name] = db.Region(cell.begin_shapes_rec(index))
        if name in ("met1_label", "met1_pin"):
            labels += db.Texts(cell.begin_shapes_rec(index))
    return regions, labels


def enclosing_rings(stage, devices):
    rings = []
    for polygon in stage.each_merged():
        if polygon.holes() == 0:
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        holes = db.Region(hull) - db.Region(polygon)
        if (devices - holes).is_empty():
            rings.append((hull.area(), polygon))
    return rings


def smallest_width(ring):
    # The limit is the ring's size so that every side is paired; the least pair distance is the width
    box = ring.bbox()
    pairs = ring.width_check(max(box.width(), box.height()), False, db.Metrics.Projection)
    if pairs.is_empty():
        raise Failure("the ring's width could not be measured")
    return min(pair.distance() for pair in pairs.each())


def check(regions, labels):
    # Devices
    devices = regions["capm"] + (regions["poly"] & regions["diff"])
    count = devices.merged().count()
    if count == 0:
        raise Failure("no device (capm or MOS gate) in the cell")

    # Ring stages
    tap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    stages = [
        ("the p+ tap ring is open or missing", tap),
        ("li1 does not close over the tap ring", tap & regions["li1"]),
        ("met1 does not close over the ring", tap & regions["li1"] & regions["met1"]),
    ]
    for message, stage in stages:
        rings = enclosing_rings(stage, devices)
        if not rings:
            raise Failure(message)

    # The innermost enclosing ring is the one judged
    ring = db.Region(min(rings, key=lambda entry: entry[0])[1])

    # Cuts on the ring
    licon = (regions["licon1"] & tap & regions["li1"]).overlapping(ring)
    mcon = (regions["mcon"] & regions["li1"] & regions["met1"]).overlapping(ring)
    if licon.is_empty():
        raise Failure("no licon1 cuts join the ring's tap to li1")
    if mcon.is_empty():
        raise Failure("no mcon cuts join the ring's li1 to met1")

    # Label
    strap = regions["met1"].merged().overlapping(ring)
    named = [text for text in labels.interacting(strap).each() if text.string == NET]
    if not named:
        raise Failure(f"the ring's met1 is not labelled {NET}")

    return {"ring": ring, "width": smallest_width(ring), "devices": count, "licon": licon.count(), "mcon": mcon.count()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="the cell to check; the single top cell by default")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        error(f"no file {arguments.gds}")
    layout = db.Layout()
    try:
        layout.read(str(arguments.gds))
    except RuntimeError as exception:
        error(f"cannot read {arguments.gds}: {exception}")
    cell = top_cell(layout, arguments.cell)

    regions, labels = flat_shapes(layout, cell)
    try:
        result = check(regions, labels)
    except Failure as failure:
        print(f"cell {cell.name}")
        print(f"guard ring: {failure}")
        sys.exit(1)

    unit = layout.dbu
    box = result["ring"].bbox().to_dtype(unit)
    print(f"cell {cell.name}")
    print(f"ring box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")
    print(f"smallest ring width {result['width'] * unit:.3f} um")
    print(f"devices {result['devices']}")
    print(f"cuts on the ring: licon1 {result['licon']}, mcon {result['mcon']}")
    print("guard ring: pass")


if __name__ == "__main__":
    main()
