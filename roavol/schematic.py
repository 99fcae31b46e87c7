"""Writes the xschem schematics of the sampler cells from the design file."""

import sys
from pathlib import Path

from roavol import sampler
from roavol.design import DesignError, cells, load

XSCHEM_VERSION = "3.4.7"

# device terminal positions in the kit symbols
NFET_TERMINALS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_TERMINALS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
CAP_TERMINALS = {"c0": (0, -30), "c1": (0, 30)}
SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", NFET_TERMINALS),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", PFET_TERMINALS),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", CAP_TERMINALS),
}

# sampler drawing: one column a role, one cell of the grid a device
COLUMNS = ["clock", "logic", "vcm switch", "cross switch", "input switch", "bit driver", "array"]
PITCH_X = 240
PITCH_Y = 160
ROWS = 32
STUB = 30

# cell: ports in pin order, each with its device terminal
PORTS = {
    "unitcap": [("top", "c0"), ("bot", "c1")],
    "input_switch_msb": [("in", "s"), ("out", "d"), ("gate", "g"), ("vss", "b")],
    "vcm_switch": [("top", "d"), ("vcm", "s"), ("gate", "g"), ("vss", "b")],
    "cross_switch": [("topp", "d"), ("topn", "s"), ("gate", "g"), ("vss", "b")],
}


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device(cell, values):
    if cell == "unitcap":
        attributes = f"name=C1 model=cap_mim_m3_1 W={number(values['w'])} L={number(values['l'])} MF=1 spiceprefix=X"
        return "sky130_fd_pr/cap_mim_m3_1.sym", attributes, CAP_TERMINALS
    attributes = (
        f"name=M1 L={number(values['l'])} W={number(values['w'])} nf={values['nf']} mult=1 model=nfet_01v8 spiceprefix=X"
    )
    return "sky130_fd_pr/nfet_01v8.sym", attributes, NFET_TERMINALS


def schematic(cell, values, design_path):
    symbol, attributes, terminals = device(cell, values)
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{Generated from {design_path} by roavol.schematic. Do not edit.}} -160 -140 0 0 0.3 0.3 {{}}",
        f"C {{{symbol}}} 0 0 0 0 {{{attributes}}}",
    ]

    # one wire and one pin a port, gates to the left
    for index, (port, terminal) in enumerate(PORTS[cell], start=1):
        x, y = terminals[terminal]
        pin_x = x - 60 if terminal == "g" else x + 60
        pin = "ipin.sym" if terminal == "g" else "iopin.sym"
        lines.append(f"N {x} {y} {pin_x} {y} {{lab={port}}}")
        lines.append(f"C {{{pin}}} {pin_x} {y} 0 0 {{name=p{index} lab={port} sim_pinnumber={index}}}")
    return "\n".join(lines) + "\n"


def _terminal_stub(x, y, dx, dy):
    """The far end of a short wire leaving a terminal away from its device."""
    if dx < 0:
        return x - STUB, y
    if dy < 0 and dx == 0:
        return x, y - STUB
    if dy > 0 and dx == 0:
        return x, y + STUB
    return x + STUB, y


def _header(design_path, ports, input_ports):
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{Generated from {design_path} by roavol.schematic. Do not edit.}} -160 -300 0 0 0.3 0.3 {{}}",
    ]

    # ports in pin order
    for index, port in enumerate(ports, start=1):
        y = -200 + 40 * index
        # Kit devices have no output pins, so an output pin would read as undriven.
        pin = "ipin.sym" if port in input_ports else "iopin.sym"
        lines.append(f"N -400 {y} -340 {y} {{lab={port}}}")
        lines.append(f"C {{{pin}}} -400 {y} 0 0 {{name=p{index} lab={port} sim_pinnumber={index}}}")
    return lines


def _devices(devices, columns):
    """Devices by role in columns of the grid, each terminal on a wire with a label."""
    lines = []
    first = {}
    start = 0
    for role in columns:
        first[role] = start
        start += -(-sum(device.role == role for device in devices) // ROWS)
    placed = {role: 0 for role in columns}
    labels = 0
    for device in devices:
        symbol, terminals = SYMBOLS[device.kind]
        slot = placed[device.role]
        placed[device.role] += 1
        x = (first[device.role] + slot // ROWS) * PITCH_X
        y = (slot % ROWS) * PITCH_Y
        if device.kind == "cap_mim_m3_1":
            attributes = (f"name=C{device.name} model=cap_mim_m3_1 W={number(device.w)} L={number(device.l)} "
                          "MF=1 spiceprefix=X")
        else:
            attributes = (f"name=M{device.name} L={number(device.l)} W={number(device.w)} nf={device.nf} mult=1 "
                          f"model={device.kind} spiceprefix=X")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for terminal, net in device.pins.items():
            dx, dy = terminals[terminal]
            end_x, end_y = _terminal_stub(dx, dy, dx, dy)
            labels += 1
            lines.append(f"N {x + dx} {y + dy} {x + end_x} {y + end_y} {{lab={net}}}")
            lines.append(f"C {{lab_pin.sym}} {x + end_x} {y + end_y} 0 {1 if dx >= 0 else 0} "
                         f"{{name=l{labels} sig_type=std_logic lab={net}}}")
    return lines


def sampler_schematic(design, design_path):
    """The sampler as kit devices, each terminal named by a label, with the ports of the plan."""
    lines = _header(design_path, sampler.PORTS, sampler.INPUT_PORTS)
    lines += _devices(sampler.devices(design), COLUMNS)
    return "\n".join(lines) + "\n"


def cdac_schematic(design, design_path):
    """One CDAC array: its units by bit between the top plate and each bit's bottom plate.

    The dummy units of the layout have both plates on vss, and LVS drops them
    as shorted devices, so the schematic holds only the active units and vss
    is a port with nothing on it.
    """
    lines = _header(design_path, sampler.CDAC_PORTS, set())
    lines += _devices(sampler.cdac_devices(design), ["array"])
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m roavol.schematic DESIGN OUTDIR", file=sys.stderr)
        return 2
    design_path, outdir = argv
    try:
        table = cells(load(design_path))
    except DesignError as error:
        print(f"design error: {error}", file=sys.stderr)
        return 2
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for cell in PORTS:
        (outdir / f"{cell}.sch").write_text(schematic(cell, table[cell], design_path))
    (outdir / "sampler.sch").write_text(sampler_schematic(load(design_path), design_path))
    (outdir / "cdac.sch").write_text(cdac_schematic(load(design_path), design_path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
