"""Check that each bit of a CDAC array has its units centred on the array."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

BIT_UNITS = {"b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "term": 1}
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
CUTS = {"mcon": ((67, 44), "li1", "met1"), "via1": ((68, 44), "met1", "met2"), "via2": ((69, 44), "met2", "met3")}
VIA3 = (70, 44)
CAPM = (89, 44)

# One grid step of Magic
GRID_UM = 0.005
DUMMY_NET = "vss"


def error(message):
    print(f"centroid: {message}", file=sys.stderr)
    sys.exit(2)


def read(path, name):
    if not path.is_file():
        error(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exception:
        error(f"cannot read {path}: {exception}")
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            error(f"no cell {name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            error(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]

    # Flat, so that every net and every unit is in the one cell
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, (layer, datatype) in METALS.items():
        regions[name] = l2n.make_layer(layout.layer(layer, datatype), name)
        l2n.connect(regions[name])
        for purpose in (5, 16):
            l2n.connect(regions[name], l2n.make_text_layer(layout.layer(layer, purpose), f"{name}.{purpose}"))
    for name, (layer, lower, upper) in CUTS.items():
        cut = l2n.make_layer(layout.layer(*layer), name)
        l2n.connect(cut, regions[lower])
        l2n.connect(cut, regions[upper])

    # via3 on capm is the MIM contact; elsewhere it joins met3 to met4
    capm = l2n.make_layer(layout.layer(*CAPM), "capm")
    via3 = l2n.make_layer(layout.layer(*VIA3), "via3")
    contact = via3 & capm
    plate_via = via3 - capm
    l2n.register(contact, "via3_capm")
    l2n.register(plate_via, "via3_met3")
    l2n.connect(capm)
    l2n.connect(contact, capm)
    l2n.connect(contact, regions["met4"])
    l2n.connect(plate_via, regions["met3"])
    l2n.connect(plate_via, regions["met4"])

    l2n.extract_netlist()
    return l2n, regions["met3"], capm


def units(layout, cell, l2n, met3, capm):
    """Doubled centres in database units of the active units by the name of their bottom-plate net, and the dummies' nets."""
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*CAPM)))
    if shapes.is_empty():
        error(f"no capm in cell {cell.name}")
    active = {}
    dummies = []
    for polygon in shapes.each_merged():
        box = polygon.bbox()
        point = box.center()
        bottom = l2n.probe_net(met3, point)
        top = l2n.probe_net(capm, point)

        # A dummy's plates are one net
        if bottom is not None and top is not None and bottom.cluster_id == top.cluster_id:
            dummies.append(bottom.name or "")
            continue
        name = bottom.name if bottom is not None and bottom.name else ""
        active.setdefault(name, []).append((box.left + box.right, box.bottom + box.top))
    return active, dummies


def smallest_step(values):
    steps = [b - a for a, b in zip(values, values[1:])]
    return min(steps) if steps else 0


def check(active, dummies, unit):
    # Array centre and pitches
    centres = [centre for name in active for centre in active[name]]
    xs = sorted({x for x, _ in centres}) or [0]
    ys = sorted({y for _, y in centres}) or [0]
    centre_x = (xs[0] + xs[-1]) / 2
    centre_y = (ys[0] + ys[-1]) / 2
    pitch_x = smallest_step(xs) / 2 * unit
    pitch_y = smallest_step(ys) / 2 * unit

    # units on no bit
    failures = []
    for name, centres in active.items():
        if name not in BIT_UNITS:
            net = f"net {name}" if name else "an unnamed net"
            for x, y in centres:
                failures.append(("unassigned", f"unit at {x / 2 * unit:.3f} {y / 2 * unit:.3f} um has its bottom plate on {net}"))

    # LVS drops a dummy whose plates are shorted on any net, so its net is checked here.
    loose = [name for name in dummies if name != DUMMY_NET]
    if loose:
        names = sorted({name or "an unnamed net" for name in loose})
        failures.append(("dummies", f"{len(loose)} dummy units are on {', '.join(names)}, not {DUMMY_NET}"))

    # Bits
    rows = []
    for bit, expected in BIT_UNITS.items():
        centres = active.get(bit, [])
        if not centres:
            failures.append((bit, "no units"))
            continue
        dx = (sum(x for x, _ in centres) / len(centres) - centre_x) / 2 * unit
        dy = (sum(y for _, y in centres) / len(centres) - centre_y) / 2 * unit
        if expected == 1:
            limit_x, limit_y = pitch_x / 2 + GRID_UM, pitch_y / 2 + GRID_UM
        else:
            limit_x, limit_y = GRID_UM, GRID_UM

        # A small slack keeps a figure at the limit from failing on rounding
        within = abs(dx) <= limit_x + 1e-9 and abs(dy) <= limit_y + 1e-9
        result = "pass" if within and len(centres) == expected else "fail"
        rows.append((bit, len(centres), dx, dy, limit_x, limit_y, result))
        if len(centres) != expected:
            failures.append((bit, f"{len(centres)} units, not {expected}"))
        if not within:
            failures.append((bit, f"centroid off by {dx:.5f} {dy:.5f} um, over the limit"))
    return (centre_x / 2 * unit, centre_y / 2 * unit, pitch_x, pitch_y), rows, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="the array's cell; the single top cell by default")
    arguments = parser.parse_args()

    layout, cell = read(arguments.gds, arguments.cell)
    l2n, met3, capm = extract(layout, cell)
    active, dummies = units(layout, cell, l2n, met3, capm)
    (centre_x, centre_y, pitch_x, pitch_y), rows, failures = check(active, dummies, layout.dbu)

    print(f"cell {cell.name}")
    print(f"units {sum(len(centres) for centres in active.values())} active, {len(dummies)} dummies")
    print(f"array centre {centre_x:.3f} {centre_y:.3f} um, pitch {pitch_x:.3f} by {pitch_y:.3f} um")
    print(f"{'bit':<5} {'units':>5} {'dx_um':>9} {'dy_um':>9} {'offset_um':>9} {'limit_x_um':>10} {'limit_y_um':>10}  result")
    for bit, count, dx, dy, limit_x, limit_y, result in rows:
        offset = (dx * dx + dy * dy) ** 0.5
        print(f"{bit:<5} {count:>5} {dx:>9.5f} {dy:>9.5f} {offset:>9.5f} {limit_x:>10.5f} {limit_y:>10.5f}  {result}")
    if failures:
        for subject, message in failures:
            print(f"{subject}: {message}")
        subjects = list(dict.fromkeys(subject for subject, _ in failures))
        print(f"centroid: fail {' '.join(subjects)}")
        sys.exit(1)
    print("centroid: pass")


if __name__ == "__main__":
    main()
