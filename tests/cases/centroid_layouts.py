"""Writes the centroid check's test layouts, one array of MIM units from a placement table."""

import argparse
import sys

import klayout.db as db

LAYERS = {
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "capm": (89, 44),
}
GRID = 0.005
DUMMY = "dummy"

# An active site named "-" is drawn without a label
UNLABELLED = "-"

# Unit shapes in um about the site's centre; the plate reaches right of the
# MIM so that a dummy's via3 can land on it outside the capm
PLATE = db.DBox(-0.40, -0.25, 0.80, 0.25)
CAPM = db.DBox(-0.25, -0.20, 0.25, 0.20)
CONTACT = db.DBox(-0.10, -0.10, 0.10, 0.10)
PATCH = db.DBox(-0.15, -0.15, 0.15, 0.15)
PLATE_VIA = db.DBox(0.45, -0.10, 0.65, 0.10)
BRIDGE = db.DBox(-0.15, -0.15, 0.70, 0.15)
LABEL_AT = db.DVector(-0.325, 0.0)
SPACE = 0.1


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def read_table(path):
    rows = [line.split() for line in open(path).read().splitlines() if line.strip() and not line.startswith("#")]
    count = len(rows)
    if count < 3 or any(len(row) != count for row in rows):
        raise ValueError(f"{path}: the table is not square")
    for index, row in enumerate(rows):
        for column, name in enumerate(row):
            edge = index in (0, count - 1) or column in (0, count - 1)
            if edge != (name == DUMMY):
                raise ValueError(f"{path}: dummies must fill the ring and only the ring")
    return rows


def unit_cell(layout):
    cell = layout.create_cell("unit")
    for name, box in (("met3", PLATE), ("capm", CAPM), ("via3", CONTACT), ("met4", PATCH)):
        cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    return cell


def array(rows, pitch_x, pitch_y, label_layer, dummy_label="vss"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac")
    unit = unit_cell(layout)
    shapes = {name: top.shapes(layout.layer(*LAYERS[name])) for name in LAYERS}
    last = len(rows) - 1

    # Units, row 0 of the table at the top
    for index, row in enumerate(rows):
        y = (last - index) * pitch_y
        for column, name in enumerate(row):
            x = column * pitch_x
            site = db.DVector(x, y)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(site)))
            if name == DUMMY:
                shapes["via3"].insert(PLATE_VIA.moved(site))
                shapes["met4"].insert(BRIDGE.moved(site))
                if dummy_label:
                    shapes[label_layer].insert(db.DText(dummy_label, db.DTrans(site + LABEL_AT)))
            elif name != UNLABELLED:
                shapes[label_layer].insert(db.DText(name, db.DTrans(site + LABEL_AT)))

    # Top plates, a met4 stripe down each active column and a strip along the top active row
    high = (last - 1) * pitch_y
    for column in range(1, last):
        x = column * pitch_x
        shapes["met4"].insert(db.DBox(x + PATCH.left, pitch_y + PATCH.bottom, x + PATCH.right, high + PATCH.top))
    shapes["met4"].insert(db.DBox(pitch_x + PATCH.left, high + PATCH.bottom, (last - 1) * pitch_x + PATCH.right, high + PATCH.top))
    shapes["met4_label"].insert(db.DText("top", db.DTrans(db.DVector(pitch_x, high))))
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("out")
    parser.add_argument("--pitch-x", type=float, default=4.44)
    parser.add_argument("--pitch-y", type=float, default=2.98)
    parser.add_argument("--pins", action="store_true", help="label the plates on met3 pins (70/16)")
    parser.add_argument("--dummy-label", default="vss", help="the dummies' net name, or empty for none")
    arguments = parser.parse_args()

    for name, pitch, least in (("x", arguments.pitch_x, PLATE.width()), ("y", arguments.pitch_y, PLATE.height())):
        if not on_grid(pitch) or pitch < least + SPACE:
            parser.error(f"the {name} pitch {pitch} um is off the {GRID} um grid or under {least + SPACE:.3f} um")
    try:
        rows = read_table(arguments.table)
    except (OSError, ValueError) as error:
        print(f"centroid layouts: {error}", file=sys.stderr)
        sys.exit(2)

    layout = array(rows, arguments.pitch_x, arguments.pitch_y, "met3_pin" if arguments.pins else "met3_label",
                   arguments.dummy_label)
    layout.write(arguments.out)


if __name__ == "__main__":
    main()
