"""Placement and wiring of the whole sampler, written as the drawing that layout/sampler.tcl paints.

The two CDAC arrays sit mirror-imaged about a horizontal axis, p above and n
below, with their bottom-plate buses to the west and their top-plate
collectors to the east. The transistors stand in rows of kit devices, each
inside its own tap ring, with neighbouring rings merged. West of the arrays
each side has a row of switches and bit drivers and two rows of bit logic.
Between the arrays the clock generator's gates stand in one row, each gate's
nfets beside its pfets so that its wires stay short. The row's east end
holds the Vcm switches and the cross switch next to the collectors, and the
early edge's drivers beyond them, so that only the clock input crosses the
block.

Every terminal leaves its device upward on a met2 stub to a met3 track in the
channel above its row, one track a net where the nets overlap. A net that
spans channels joins them through a met4 riser. The bottom-plate tracks run
east on met4 over the buses to their own bus, and met4 straps join the top
plates' tracks to the collectors. Coordinates are Magic internal units of
5 nm.

The charge nets inp, inn, topp and topn carry the array's current. Each of
their strips has a via1 column under a met2 strap, and their stubs are as
wide as the neighbouring stubs allow, with a column of via2 across the
track. The inputs and topn take the lowest track of their channel and reach
their strips on met3 fingers. Above the topn stubs, the cross switch's topp
stubs merge into one plate. The top-plate straps cover the collectors' whole
length and go on over their tracks to the switches.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from roavol import sampler
from roavol.design import BIT_UNITS, DesignError, load

UNITS_PER_UM = 200

# Stacked contacts: each via's region and the metal pads around it
VIA1_HALF = 26
VIA1_PAD = (26, 32)
VIA2_HALF = 28
VIA2_PAD = (28, 37)
VIA3_HALF = 32
STUB_HALF = 26

# Tracks, risers and channels
TRACK_WIDTH = 80
TRACK_SPACE = 80
TRACK_END = 60
INTERVAL_GAP = 160
RISER_HALF = 40
RISER_PITCH = 180
RISER_CLEAR = 400
CHANNEL_MARGIN = 120
ROW_GAP = 100
GROUP_GAP = 240
GATE_OFFSET = 96

# Nets that carry the array's charge are drawn wide
WIDE_TRACKS = {"inp": 400, "inn": 400, "topp": 200, "topn": 200, "vrefp": 160, "vrefn": 160}
STRAP_HALF = 100

# Straps, stubs and fingers of the charge nets
CHARGE_NETS = ("inp", "inn", "topp", "topn")
CHARGE_STUB_HALF = 34
FINGER_HALF = 50
VIA_MARGIN = 20
MET2_SPACE = 28

# Met2 wider than 3 um needs twice the spacing, so a plate stays narrower
PLATE_WIDTH = 590

# Met4 of the top-plate straps east of the collectors
COLLECTOR_EAST = 400

# Space between the blocks of the floorplan
WEST_GAP = 600
EAST_GAP = 400
BAND_GAP = 300
RING_WIDTH = 200
RING_MARGIN = 300

GROUND = "vss"

# Gates of the early edge, drawn beside the switches that they drive
EAST_GATES = ("early_pre", "early_driver")

# Inner nets named in the top cell for the benches' probes
PROBES = ["gate_vcm", "gate_input", "hold"] + [f"bottom_{side}_{bit}" for side in sampler.SIDES for bit in BIT_UNITS]

ROWS = ["n_logic_p", "n_logic_n", "n_switch", "clock", "p_switch", "p_logic_n", "p_logic_p"]


class FloorplanError(ValueError):
    pass


# Magic files


def mag_layers(path):
    """The rectangles of a saved .mag file by layer, and its labels as (name, layer, rect)."""
    layers = {}
    labels = []
    layer = None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FloorplanError(f"{path}: cannot be read ({error.strerror})") from error
    for line in text.splitlines():
        words = line.split()
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
        elif words[:1] == ["rect"] and layer not in (None, "checkpaint"):
            layers.setdefault(layer, []).append(_corners(path, line, words[1:5]))
        elif words[:1] == ["rlabel"]:
            labels.append((words[-1], words[1], _corners(path, line, words[2:6])))
    return layers, labels


def _corners(path, line, words):
    if len(words) != 4 or not all(word.lstrip("-").isdigit() for word in words):
        raise FloorplanError(f"{path}: cannot read the line '{line}'")
    return tuple(int(word) for word in words)


def bounding(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


@dataclass
class Variant:
    """Geometry of one generated device about its own origin."""

    name: str
    kind: str
    nf: int
    strips: list
    gates_top: list
    gates_bottom: list
    ring: tuple
    ring_strip: int
    tap: tuple
    well: tuple = ()


def read_variant(name, kind, nf, path):
    layers, _ = mag_layers(path)
    contacts = layers.get("viali", [])
    strips = sorted((c for c in contacts if c[3] - c[1] > c[2] - c[0]), key=lambda c: c[0])
    gates = [c for c in contacts if c[3] - c[1] <= c[2] - c[0]]
    if len(strips) != nf + 1:
        raise FloorplanError(f"{path}: found {len(strips)} diffusion strips for {nf} fingers")

    # each strip's met1, which reaches the diffusion's edge
    metal = layers.get("metal1", [])
    extents = []
    for x1, y1, x2, y2 in strips:
        # Magic stores the met1 around a contact as pieces beside it
        over = [m for m in metal if m[0] >= x1 - 12 and m[2] <= x2 + 12 and m[1] <= y2 + 20 and m[3] >= y1 - 20]
        if not over:
            raise FloorplanError(f"{path}: a diffusion strip has no met1")
        extents.append(((x1 + x2) // 2, min(m[1] for m in over), max(m[3] for m in over)))

    # tap ring
    tap_layer = "psubdiffcont" if kind == "nfet_01v8" else "nsubdiffcont"
    diff_layer = "psubdiff" if kind == "nfet_01v8" else "nsubdiff"
    taps = layers.get(tap_layer, [])
    if not taps:
        raise FloorplanError(f"{path}: no {tap_layer} ring")
    left = min(taps, key=lambda r: r[0])
    top = sorted((c for c in gates if c[1] > 0), key=lambda c: c[0])
    if not top:
        raise FloorplanError(f"{path}: no gate contact above the diffusion")
    return Variant(
        name=name,
        kind=kind,
        nf=nf,
        strips=extents,
        gates_top=top,
        gates_bottom=sorted((c for c in gates if c[1] <= 0), key=lambda c: c[0]),
        ring=bounding(taps + layers.get(diff_layer, [])),
        ring_strip=left[2] - left[0],
        tap=left,
        well=bounding(layers["nwell"]) if "nwell" in layers else (),
    )


# Drawing


@dataclass
class Drawing:
    rects: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise FloorplanError(f"empty {layer} rectangle {x1} {y1} {x2} {y2}")
        self.rects.append((layer, int(x1), int(y1), int(x2), int(y2)))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.box("metal1", x, y, *VIA1_PAD)
        self.box("metal2", x, y, *VIA1_PAD)
        self.box("via1", x, y, VIA1_HALF, VIA1_HALF)

    def via2(self, x, y):
        self.box("metal2", x, y, *VIA2_PAD)
        self.box("via2", x, y, VIA2_HALF, VIA2_HALF)

    def via3(self, x, y):
        self.box("via3", x, y, VIA3_HALF, VIA3_HALF)

    def shifted(self, dy):
        """The drawing moved up by dy."""
        moved = Drawing()
        moved.rects = [(layer, x1, y1 + dy, x2, y2 + dy) for layer, x1, y1, x2, y2 in self.rects]
        moved.cells = [(cell, name, x, y + dy, flip) for cell, name, x, y, flip in self.cells]
        moved.labels = [(name, layer, x1, y1 + dy, x2, y2 + dy, port) for name, layer, x1, y1, x2, y2, port in self.labels]
        return moved

    def extend(self, other):
        self.rects += other.rects
        self.cells += other.cells
        self.labels += other.labels

    ring: tuple = ()

    def tcl(self, header):
        lines = [header]
        for cell, name, x, y, flip in self.cells:
            lines.append(f"place_cell {cell} {name} {x} {y} {flip}")
        for layer, x1, y1, x2, y2 in self.rects:
            lines.append(f"rect {layer} {x1} {y1} {x2} {y2}")
        for name, layer, x1, y1, x2, y2, port in self.labels:
            command = "pin" if port else "net_label"
            lines.append(f"{command} {{{name}}} {layer} {x1} {y1} {x2} {y2}")
        if self.ring:
            x1, y1, x2, y2 = self.ring
            lines.append(f"guard_ring {x1} {y1} {x2} {y2} {RING_WIDTH}")
            middle = (x1 + x2) // 2
            lines.append(f"pin vss metal1 {middle - 40} {y2} {middle + 40} {y2 + RING_WIDTH}")
        return "\n".join(lines) + "\n"


@dataclass
class Pin:
    net: str
    x: int
    y: int
    half: int = STUB_HALF
    low: int = 0
    device: str = ""


@dataclass
class Row:
    name: str
    groups: list
    drawing: Drawing = field(default_factory=Drawing)
    pins: list = field(default_factory=list)
    top: int = 0
    right: int = 0
    y: int = 0
    channel: int = 0
    height: int = 0
    tracks: dict = field(default_factory=dict)


def _key(device):
    return (device.kind, device.w, device.l, device.nf)


def variants(devices):
    """The distinct kit devices: kind, finger width, length and fingers."""
    seen = []
    for device in devices:
        if device.kind != "cap_mim_m3_1" and _key(device) not in seen:
            seen.append(_key(device))
    return seen


def place_group(row, group, table, x):
    """Devices side by side from x with their tap rings merged; returns the group's east edge."""
    previous = None
    wells = []
    for index, device in enumerate(group):
        variant = table[_key(device)]
        x1, y1, x2, y2 = variant.ring
        centre = x - x1 if previous is None else previous - x1 - variant.ring_strip
        y = -y1
        row.drawing.cells.append((variant.name, device.name, centre, y, 0))
        row.pins += _device_pins(device, variant, row.drawing, centre, y, index == 0)
        row.top = max(row.top, y + y2)
        previous = centre + x2
        if variant.well:
            w1, v1, w2, v2 = variant.well
            wells.append((centre + w1, y + v1, centre + w2, y + v2))

    # One well over the group's pfets, because wells of unequal height leave
    # notches narrower than the well spacing.
    if wells:
        row.drawing.rect("nwell", *bounding(wells))
    return previous


def _device_pins(device, variant, drawing, cx, cy, tap):
    """Via1 pads on the strips, the gate bars and spine, and a tap strap on the first device of a group."""
    pins = []
    terminals = [device.pins["s"], device.pins["d"]]
    for index, (x, low, top) in enumerate(variant.strips):
        y = top - VIA1_PAD[1]
        net = terminals[index % 2]
        if net in CHARGE_NETS:
            half = _charge_half(variant.strips, index, [terminal in CHARGE_NETS for terminal in terminals])
            _strap(drawing, cx + x, cy + low, cy + top, half)
            pins.append(Pin(net, cx + x, cy + y, half, cy + low, device.name))
        else:
            drawing.via1(cx + x, cy + y)
            pins.append(Pin(net, cx + x, cy + y, device=device.name))

    # gate contacts joined on met1 to a spine east of the last strip
    spine = variant.strips[-1][0] + GATE_OFFSET
    bars = []
    for contacts in (variant.gates_top, variant.gates_bottom):
        if not contacts:
            continue
        y1 = contacts[0][1] - 6
        y2 = contacts[0][3] + 6
        drawing.rect("metal1", cx + contacts[0][0] - 12, cy + y1, cx + spine + 23, cy + y2)
        bars.append((y1, y2))
    if len(bars) > 1:
        drawing.rect("metal1", cx + spine - 23, cy + min(b[0] for b in bars), cx + spine + 23, cy + max(b[1] for b in bars))
    top_bar = (variant.gates_top[0][1] + variant.gates_top[0][3]) // 2
    drawing.via1(cx + spine, cy + top_bar)
    pins.append(Pin(device.pins["g"], cx + spine, cy + top_bar))

    # tap strap
    if tap:
        x1, y1, x2, y2 = variant.tap
        x = (x1 + x2) // 2
        drawing.box("viali", cx + x, cy, 17, 17)
        drawing.box("metal1", cx + x, cy, 23, 32)
        drawing.via1(cx + x, cy)
        pins.append(Pin(device.pins["b"], cx + x, cy))
    return pins


def _charge_half(strips, index, charge):
    """Half the width of a charge net's strap and stub, as the neighbouring strips' stubs leave room for.

    A neighbour of a charge net gets half the space between them, and any
    other neighbour keeps its via2 pad.
    """
    half = CHARGE_STUB_HALF
    for other in (index - 1, index + 1):
        if 0 <= other < len(strips):
            pitch = abs(strips[other][0] - strips[index][0])
            room = (pitch - MET2_SPACE) // 2 if charge[other % 2] else pitch - MET2_SPACE - VIA2_HALF
            half = min(half, room)
    if half < VIA2_HALF:
        raise FloorplanError(f"strips {strips[index][0]} units apart leave no room for a via2 column")
    return half


def _strap(drawing, x, low, top, half):
    """A via1 column along a strip's met1 under a met2 strap as wide as its stub."""
    drawing.rect("metal1", x - VIA1_PAD[0], low, x + VIA1_PAD[0], top)
    drawing.rect("via1", x - VIA1_HALF, low + VIA1_PAD[1] - VIA1_HALF, x + VIA1_HALF, top - VIA1_PAD[1] + VIA1_HALF)
    drawing.rect("metal2", x - half, low, x + half, top)


def assign_tracks(intervals, wide, first=(), last=()):
    """Tracks from the bottom by the left-edge rule, each wide net on a track of its own.

    The nets of first take the lowest tracks and those of last the highest,
    in the order given.
    """
    tracks = []
    order = sorted(intervals.items(), key=lambda item: (item[1][0], item[0]))
    for net, (left, right) in order:
        if net in first or net in last:
            continue
        if net in wide:
            tracks.append({"nets": [net], "right": right, "width": wide[net], "wide": True})
            continue
        for track in tracks:
            if not track.get("wide") and track["right"] + INTERVAL_GAP < left:
                track["nets"].append(net)
                track["right"] = right
                break
        else:
            tracks.append({"nets": [net], "right": right, "width": TRACK_WIDTH})
    head = [{"nets": [net], "width": wide.get(net, TRACK_WIDTH)} for net in first if net in intervals]
    tail = [{"nets": [net], "width": wide.get(net, TRACK_WIDTH)} for net in last if net in intervals]
    return head + tracks + tail


def allocate_risers(spans, preferred, limit):
    """A riser x for each net, the free slot nearest its preferred x among risers whose channel spans overlap."""
    slots = {}
    chosen = {}
    for net in sorted(spans, key=lambda n: (-(spans[n][1] - spans[n][0]), n)):
        low, high = spans[net]
        home = max(1, min(limit // RISER_PITCH, round(preferred[net] / RISER_PITCH)))
        for step in range(0, 2 * (limit // RISER_PITCH) + 2):
            slot = home + (step + 1) // 2 * (1 if step % 2 else -1)
            if slot < 1 or slot > limit // RISER_PITCH:
                continue
            if all(high < a or low > b for a, b in slots.get(slot, [])):
                slots.setdefault(slot, []).append((low, high))
                chosen[net] = slot * RISER_PITCH
                break
        else:
            raise FloorplanError(f"no room for the riser of {net}")
    return chosen


class Floorplan:
    def __init__(self, design, table, cdac_mag):
        self.design = design
        self.table = table
        self.devices = sampler.devices(design)
        self.cdac = read_cdac(cdac_mag)
        self.drawing = Drawing()

    def _pick(self, test):
        return [device for device in self.devices if test(device)]

    def _switches(self, side):
        names = [f"{prefix}_{side}_{bit}" for bit in BIT_UNITS for prefix in ("input", "up", "down")]
        found = {device.name: device for device in self.devices}
        return [found[name] for name in names if name in found]

    def _logic(self, side, kind):
        bits = sampler.SIDES[side]["bits"]
        chosen = []
        for bit in sampler.BITS:
            index = bit[1:]
            prefixes = (f"{bits}_bar_{index}_", f"up_{side}_{bit}_", f"down_{side}_{bit}_")
            chosen += self._pick(lambda d: d.kind == kind and d.role == "logic" and d.name.startswith(prefixes))
        return chosen

    def _rows(self):
        shared = [d for d in self.devices if d.role in ("clock", "logic") and _side(d) == ""]
        rows = {}
        for side in ("n", "p"):
            rows[f"{side}_switch"] = [self._switches(side)]
            rows[f"{side}_logic_n"] = [self._logic(side, "nfet_01v8")]
            rows[f"{side}_logic_p"] = [self._logic(side, "pfet_01v8")]
        rows["clock"] = []
        east = []
        for gate in dict.fromkeys(d.name.rsplit("_", 1)[0] for d in shared):
            for kind in ("nfet_01v8", "pfet_01v8"):
                group = [d for d in shared if d.name.rsplit("_", 1)[0] == gate and d.kind == kind]
                (east if gate in EAST_GATES else rows["clock"]).append(group)
        switches = [d for d in self.devices if d.role in ("vcm switch", "cross switch")]
        switches.sort(key=lambda d: ["vcm_p", "cross", "vcm_n"].index(d.name))
        east.insert(0, switches)
        placed = sum(len(group) for groups in list(rows.values()) + [east] for group in groups)
        if placed != len([d for d in self.devices if d.kind != "cap_mim_m3_1"]):
            raise FloorplanError("a transistor of the sampler has no row")
        return [Row(name, rows[name]) for name in ROWS], east

    def build(self):
        rows, east = self._rows()
        by_name = {row.name: row for row in rows}

        # west rows, then the arrays east of them, then the east group
        west = 0
        for row in rows:
            x = 0
            for group in row.groups:
                row.right = place_group(row, group, self.table, x)
                x = row.right + GROUP_GAP
            west = max(west, row.right)
        cx1, cy1, cx2, cy2 = self.cdac["box"]
        array_x = west + WEST_GAP - cx1
        collector = self.cdac["collector"]
        collector_x = array_x + (collector[0] + collector[2]) // 2
        x = array_x + cx2 + EAST_GAP
        for group in east:
            x = place_group(by_name["clock"], group, self.table, x) + GROUP_GAP

        # channels each net touches, and where
        touches = {}
        for index, row in enumerate(rows):
            for pin in row.pins:
                touches.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
        clock = ROWS.index("clock")
        for net in ("topp", "topn"):
            touches[net].setdefault(clock, []).append(collector_x - STRAP_HALF + TRACK_END)
        bottom_end = west - 100
        for side in sampler.SIDES:
            channel = ROWS.index(f"{side}_switch")
            for bit in BIT_UNITS:
                touches[f"bottom_{side}_{bit}"][channel].append(bottom_end)

        # risers
        spans = {net: (min(c), max(c)) for net, c in touches.items() if len(c) > 1}

        # vss's riser also reaches down to the guard ring
        spans[GROUND] = (-1, max(touches[GROUND]))
        preferred = {}
        for net in spans:
            xs = sorted(x for c in touches[net].values() for x in c if x < west)
            preferred[net] = xs[len(xs) // 2] if xs else west // 2
        risers = allocate_risers(spans, preferred, west - RISER_CLEAR)
        for net, x in risers.items():
            for channel in touches[net]:
                touches[net][channel].append(x)

        # tracks and channel heights
        for index, row in enumerate(rows):
            intervals = {}
            for net, channels in touches.items():
                if index in channels:
                    xs = channels[index]
                    intervals[net] = (min(xs) - TRACK_END, max(xs) + TRACK_END)
            first, last = (("topn",), ("topp",)) if row.name == "clock" else (("inp", "inn"), ())
            tracks = assign_tracks(intervals, WIDE_TRACKS, first, last)
            y = CHANNEL_MARGIN
            for track in tracks:
                centre = y + track["width"] // 2
                for net in track["nets"]:
                    row.tracks[net] = (centre, track["width"], intervals[net])
                y += track["width"] + TRACK_SPACE
            row.height = y - TRACK_SPACE + CHANNEL_MARGIN

        # Rows and channels stacked, with space around the clock band where
        # a switch row's bottom-plate tracks would miss the buses' span.
        bus_low = min(bus[1] for bus in self.cdac["buses"].values())
        bus_high = max(bus[3] for bus in self.cdac["buses"].values())
        space = {"clock": 0, "p_switch": 0}
        for attempt in range(2):
            y = 0
            for row in rows:
                y += space.get(row.name, 0)
                row.y = y
                row.channel = y + row.top
                y = row.channel + row.height + ROW_GAP
            band_bottom = by_name["clock"].y
            band_top = by_name["clock"].channel + by_name["clock"].height
            arrays = {"p": (array_x, band_top + BAND_GAP - cy1, 0), "n": (array_x, band_bottom - BAND_GAP + cy1, 1)}
            highest_n = max(self._bottom_tracks(by_name["n_switch"], "n"))
            lowest_p = min(self._bottom_tracks(by_name["p_switch"], "p"))
            space["clock"] += max(0, highest_n - (arrays["n"][1] - bus_low - 100))
            space["p_switch"] += max(0, arrays["p"][1] + bus_low + 100 - lowest_p)
        top = y - ROW_GAP
        return rows, risers, arrays, (collector_x, west, top), touches

    @staticmethod
    def _bottom_tracks(row, side):
        return [row.channel + row.tracks[f"bottom_{side}_{bit}"][0] for bit in BIT_UNITS]

    def draw(self):
        rows, risers, arrays, (collector_x, west, top), touches = self.build()
        drawing = self.drawing
        for row in rows:
            drawing.extend(row.drawing.shifted(row.y))

        # Above the other nets' stubs between them, a charge net's stubs of
        # one device merge into a plate with via2 across its track. The
        # fingers of that device leave their met2 stubs out to make room.
        plates = {}
        for row in rows:
            groups = {}
            for pin in row.pins:
                if pin.net in CHARGE_NETS and not _has_finger(row, pin):
                    groups.setdefault((pin.device, pin.net), []).append(pin)
            for (device, _), pins in groups.items():
                plate = _plate(row, pins) if len(pins) > 1 else None
                if plate:
                    plates[device] = plate
        for left, bottom, right, top, low, high in plates.values():
            drawing.rect("metal2", left, bottom, right, top)
            drawing.rect("via2", left, low, right, high)

        # stubs up to the tracks
        for row in rows:
            for pin in row.pins:
                centre, width, _ = row.tracks[pin.net]
                track_y = row.channel + centre
                if _has_finger(row, pin):
                    _finger(drawing, pin, row.y, track_y - width // 2)
                if pin.net in CHARGE_NETS:
                    if pin.device not in plates or not _has_finger(row, pin):
                        _charge_stub(drawing, pin, row.y + pin.y, track_y, width)
                    continue
                drawing.rect("metal2", pin.x - STUB_HALF, row.y + pin.y, pin.x + STUB_HALF, track_y)
                drawing.via2(pin.x, track_y)

        # tracks
        for row in rows:
            for net, (centre, width, (left, right)) in row.tracks.items():
                y = row.channel + centre
                drawing.rect("metal3", left, y - width // 2, right, y + width // 2)

        # risers
        for net, x in risers.items():
            ys = [row.channel + row.tracks[net][0] for row in rows if net in row.tracks]
            drawing.rect("metal4", x - RISER_HALF, min(ys) - RISER_HALF, x + RISER_HALF, max(ys) + RISER_HALF)
            for y in ys:
                drawing.via3(x, y)

        # arrays
        for side, (x, y, flip) in arrays.items():
            drawing.cells.append(("cdac", f"array_{side}", x, y, flip))

        # bottom plates east on met4 to their buses
        for side, (x, y, flip) in arrays.items():
            row = rows[ROWS.index(f"{side}_switch")]
            for bit in BIT_UNITS:
                net = f"bottom_{side}_{bit}"
                track_y = row.channel + row.tracks[net][0]
                bx1, by1, bx2, by2 = self.cdac["buses"][bit]
                low, high = (y - by2, y - by1) if flip else (y + by1, y + by2)
                if not low + 100 <= track_y <= high - 100:
                    raise FloorplanError(f"the track of {net} at y {track_y} misses its bus from {low} to {high}")
                bus_x = x + (bx1 + bx2) // 2
                start = west - 100
                drawing.via3(start, track_y)
                drawing.rect("metal4", start - RISER_HALF, track_y - RISER_HALF, bus_x + RISER_HALF, track_y + RISER_HALF)
                drawing.via3(bus_x, track_y)

        # Top plates: met4 straps from the tracks over the collectors'
        # whole length, widened east of them, and on over each track to
        # the switches with via3 all along it.
        clock = rows[ROWS.index("clock")]
        cl = self.cdac["collector"]
        for side, (x, y, flip) in arrays.items():
            net = sampler.SIDES[side]["top"]
            centre, width, (left, right) = clock.tracks[net]
            track_y = clock.channel + centre
            end = y - cl[3] if flip else y + cl[3]
            low, high = min(track_y - width // 2, end), max(track_y + width // 2, end)
            east = collector_x + STRAP_HALF + COLLECTOR_EAST
            drawing.rect("metal4", collector_x - STRAP_HALF, low, east, high)
            drawing.rect("metal4", collector_x - STRAP_HALF, track_y - width // 2, right, track_y + width // 2)
            drawing.rect("via3", max(left, collector_x - STRAP_HALF) + VIA_MARGIN, track_y - width // 2 + VIA_MARGIN,
                         right - VIA_MARGIN, track_y + width // 2 - VIA_MARGIN)
            label_y = y + (cl[1] + cl[3]) // 2 * (-1 if flip else 1)
            drawing.labels.append((net, "metal4", x + cl[0], label_y - 40, x + cl[2], label_y + 40, True))

        # ports and probes named on their tracks
        ports = [p for p in sampler.PORTS if p not in ("topp", "topn", "vss")]
        names = []
        for port in ports:
            if port.endswith("[7:0]"):
                names += [(f"{port[:-5]}[{index}]", True) for index in range(7, -1, -1)]
            else:
                names.append((port, True))
        names += [(probe, False) for probe in PROBES]
        for name, port in names:
            for row in rows:
                if name in row.tracks:
                    centre, width, (left, right) = row.tracks[name]
                    y = row.channel + centre
                    drawing.labels.append((name, "metal3", left, y - width // 2, left + 80, y + width // 2, port))
                    break
            else:
                raise FloorplanError(f"net {name} has no track to be named on")

        # guard ring around the rows and both arrays
        cx1, cy1, cx2, cy2 = self.cdac["box"]
        xs = [r[1] for r in drawing.rects] + [r[3] for r in drawing.rects]
        ys = [r[2] for r in drawing.rects] + [r[4] for r in drawing.rects]
        for x, y, flip in arrays.values():
            xs += [x + cx1, x + cx2]
            ys += [y - cy2, y - cy1] if flip else [y + cy1, y + cy2]
        for row in rows:
            xs += [0, row.right]
            ys += [row.y, row.channel + row.height]
        inner = (min(xs) - RING_MARGIN, min(ys) - RING_MARGIN, max(xs) + RING_MARGIN, max(ys) + RING_MARGIN)
        drawing.ring = inner

        # vss's riser down to the ring's met1, through a stair of vias
        x = risers[GROUND]
        lowest = min(row.channel + row.tracks[GROUND][0] for row in rows if GROUND in row.tracks)
        ring_y = inner[1] - RING_WIDTH // 2
        drawing.rect("metal4", x - RISER_HALF, ring_y - RISER_HALF, x + RISER_HALF, lowest)
        drawing.via3(x, ring_y)
        drawing.rect("metal3", x - RISER_HALF, ring_y - RISER_HALF, x + 120 + RISER_HALF, ring_y + RISER_HALF)
        drawing.box("via2", x + 120, ring_y, VIA2_HALF, VIA2_HALF)
        drawing.rect("metal2", x + 120 - VIA2_PAD[0], ring_y - VIA2_PAD[1], x + 240 + VIA1_PAD[0], ring_y + VIA2_PAD[1])
        drawing.via1(x + 240, ring_y)
        return drawing


def _charge_stub(drawing, pin, y, track_y, width):
    """A wide met2 stub from a strap up to a track, with a column of via2 across the track."""
    high = track_y + width // 2 - VIA_MARGIN
    low = track_y - width // 2 + VIA_MARGIN
    drawing.rect("metal2", pin.x - pin.half, y, pin.x + pin.half, high + VIA2_PAD[1] - VIA2_HALF)
    drawing.rect("via2", pin.x - VIA2_HALF, low, pin.x + VIA2_HALF, high)


def _has_finger(row, pin):
    """A charge net on its channel's lowest track reaches its strips on met3 in place of a met2 stub."""
    return pin.net in CHARGE_NETS and row.tracks[pin.net][0] == min(track[0] for track in row.tracks.values())


def _stub_top(row, pin):
    """The top of a pin's met2 stub."""
    centre, width, _ = row.tracks[pin.net]
    if _has_finger(row, pin):
        return row.y + pin.y + VIA1_PAD[1]
    if pin.net in CHARGE_NETS:
        return row.channel + centre + width // 2 - VIA_MARGIN + VIA2_PAD[1] - VIA2_HALF
    return row.channel + centre + VIA2_PAD[1]


def _plate(row, pins):
    """A met2 plate across a device's strips, from above the other nets' stubs up to the track of pins' net.

    The plate is returned as its rectangle and the span of its via2 on the
    track, or None where the other nets' stubs reach the track.
    """
    half = min(pin.half for pin in pins)
    strips = [pin.x for pin in row.pins if pin.device == pins[0].device]
    middle = (min(pin.x for pin in pins) + max(pin.x for pin in pins)) // 2
    left = max(min(strips) - half, middle - PLATE_WIDTH // 2)
    right = min(max(strips) + half, middle + PLATE_WIDTH // 2)
    below = [_stub_top(row, pin) for pin in row.pins if pin.net != pins[0].net
             and left - MET2_SPACE - VIA2_HALF < pin.x < right + MET2_SPACE + VIA2_HALF]
    centre, width, _ = row.tracks[pins[0].net]
    low = row.channel + centre - width // 2 + VIA_MARGIN
    high = row.channel + centre + width // 2 - VIA_MARGIN
    bottom = max(below, default=row.channel) + MET2_SPACE
    if bottom >= low:
        return None
    return left, bottom, right, high + VIA2_PAD[1] - VIA2_HALF, low, high


def _finger(drawing, pin, row_y, track_low):
    """A met3 finger from a track down over a strip, joined to its strap by a column of via2."""
    low = row_y + pin.low + VIA2_PAD[1]
    high = row_y + pin.y + VIA1_PAD[1] - VIA2_PAD[1]
    drawing.rect("via2", pin.x - VIA2_HALF, low - VIA2_HALF, pin.x + VIA2_HALF, high + VIA2_HALF)
    drawing.rect("metal3", pin.x - FINGER_HALF, row_y + pin.low, pin.x + FINGER_HALF, track_low + VIA_MARGIN)


def read_cdac(path):
    """The array's outline, bottom-plate buses and top-plate collector from its saved .mag file."""
    layers, labels = mag_layers(path)
    everything = [r for rects in layers.values() for r in rects]
    if not everything:
        raise FloorplanError(f"{path}: no geometry")
    names = {name: rect for name, layer, rect in labels}
    buses = {}
    for bit in BIT_UNITS:
        if bit not in names:
            raise FloorplanError(f"{path}: no port {bit}")
        buses[bit] = _column(layers, ("metal3", "via2", "via3"), names[bit])
        if buses[bit] is None:
            raise FloorplanError(f"{path}: port {bit} is not on a met3 bus")
    if "top" not in names:
        raise FloorplanError(f"{path}: no port top")
    collector = _column(layers, ("metal4", "via3"), names["top"])
    if collector is None:
        raise FloorplanError(f"{path}: port top is not on met4")
    return {"box": bounding(everything), "buses": buses, "collector": collector}


def _column(layers, kinds, label):
    """The unbroken vertical run of metal under a label, as wide as the label.

    Magic stores a shape as horizontal strips and a via as a layer of its
    own, so a bus with vias on it is saved in pieces.
    """
    x1, y1, x2, y2 = label
    pieces = sorted((r for kind in kinds for r in layers.get(kind, []) if r[0] < x2 and r[2] > x1), key=lambda r: r[1])
    low = high = None
    for piece in pieces:
        if high is not None and piece[1] <= high:
            high = max(high, piece[3])
            continue
        if low is not None and low <= y1 and high >= y2:
            break
        low, high = piece[1], piece[3]
    if low is None or not (low <= y1 and high >= y2):
        return None
    return (x1, low, x2, high)


def _side(device):
    """p or n for the devices of one side, empty for the shared ones."""
    for side, nets in sampler.SIDES.items():
        if f"_{side}_" in device.name or device.name.startswith(f"{nets['bits']}_bar_"):
            return side
    return ""


def read_table(path, keys):
    """Generated devices by variant: the index that variants printed, then the cell's name and file."""
    table = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FloorplanError(f"{path}: cannot be read ({error.strerror})") from error
    for line in lines:
        words = line.split()
        if len(words) != 3 or not words[0].isdigit() or int(words[0]) >= len(keys):
            raise FloorplanError(f"{path}: cannot read the line '{line}'")
        key = keys[int(words[0])]
        table[key] = read_variant(words[1], key[0], key[3], words[2])
    missing = [key for key in keys if key not in table]
    if missing:
        raise FloorplanError(f"{path}: no device generated for {missing[0]}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.floorplan", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("variants", help="print the kit devices to generate, one a line")
    listing.add_argument("design")
    drawing = commands.add_parser("draw", help="write the Tcl drawing of the sampler")
    drawing.add_argument("design")
    drawing.add_argument("table", help="the generated devices, one line a variant")
    drawing.add_argument("cdac", help="the saved .mag file of the CDAC array")
    drawing.add_argument("out")
    args = parser.parse_args(argv)
    try:
        design = load(args.design)
        keys = variants(sampler.devices(design))
        if args.command == "variants":
            for index, (kind, w, l, nf) in enumerate(keys):
                print(index, kind, round(w / nf, 4), l, nf)
            return 0
        table = read_table(args.table, keys)
        text = Floorplan(design, table, args.cdac).draw().tcl(f"# Generated from {args.design} by roavol.floorplan. Do not edit.")
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    except (DesignError, FloorplanError) as error:
        print(f"floorplan error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
