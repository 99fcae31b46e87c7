"""Writes the floorplan picture's test layouts into the folder named on the command line."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "poly": (66, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "capm": (89, 44),
    "met4": (71, 20),
}

# Every figure in um
SWITCH_AT = [(-15.0, -10.0), (15.0, -10.0)]
CAPACITOR_AT = (5.0, 12.0)
CAPACITOR_PITCH = 10.0


def insert(layout, cell, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))


def floorplan():
    # Two named switches, one turned, and a pair of capacitors in an array, whose long name does not fit
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    switch = layout.create_cell("switch")
    insert(layout, switch, "diff", (-3.0, -1.0, 3.0, 1.0))
    insert(layout, switch, "poly", (-0.5, -2.0, 0.5, 2.0))
    insert(layout, switch, "met1", (-3.0, -4.0, 3.0, -2.0))
    capacitor = layout.create_cell("capacitor_unit_with_a_long_name")
    insert(layout, capacitor, "met3", (-4.0, -4.0, 4.0, 4.0))
    insert(layout, capacitor, "capm", (-3.5, -3.5, 3.5, 3.5))
    insert(layout, capacitor, "met4", (-3.0, -3.0, 3.0, 3.0))

    # placement
    top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DVector(*SWITCH_AT[0]))))
    top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DTrans.R180, db.DVector(*SWITCH_AT[1]))))
    top.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(db.DVector(*CAPACITOR_AT)),
                                 db.DVector(CAPACITOR_PITCH, 0), db.DVector(0, 0), 2, 1))
    insert(layout, top, "nwell", (-20.0, 10.0, -8.0, 20.0))
    insert(layout, top, "met2", (-20.0, -1.0, 20.0, 1.0))
    return layout


def two_tops():
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        insert(layout, layout.create_cell(name), "met1", (0.0, 0.0, 1.0, 1.0))
    return layout


def empty_top():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("empty")
    return layout


def no_cells():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, writer in (("floorplan", floorplan), ("two_tops", two_tops), ("empty_top", empty_top),
                         ("no_cells", no_cells)):
        writer().write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
