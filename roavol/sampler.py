"""Devices and nets of the differential bottom-plate sampler, from the design file.

Each side holds 256 unit capacitors grouped by bit, one input switch a bit, and
a driver to vrefp and one to vrefn a bit. The Vcm switches and the cross switch
open on the early edge and the input switches on the late one. The clock
generator and the bit-driver logic are inverters and NOR gates of kit devices.
"""

from dataclasses import dataclass, field

from roavol.design import BIT_UNITS, NFET_W_MIN_UM, fingers, input_switch_widths, on_grid, scaled_widths

PORTS = ["inp", "inn", "vcm", "vrefp", "vrefn", "topp", "topn", "clk", "dp[7:0]", "dn[7:0]", "vdd", "vss"]
INPUT_PORTS = {"inp", "inn", "vcm", "vrefp", "vrefn", "clk", "dp[7:0]", "dn[7:0]"}
SIDES = {"p": {"input": "inp", "top": "topp", "bits": "dp"}, "n": {"input": "inn", "top": "topn", "bits": "dn"}}
BITS = [name for name in BIT_UNITS if name != "term"]
CDAC_PORTS = ["top", *BIT_UNITS, "vss"]

# switch gates, named by the switches they drive
GATE_VCM = "gate_vcm"
GATE_INPUT = "gate_input"

# Pre-drivers are half their final driver, and every p device twice its n device.
TAPER = 2
P_TO_N = 2

# The delay stages, the gates that start the hold, the hold NOR and the hold
# line's driver carry the layout's wiring as well as their gates, so they are
# drawn at these multiples of the logic's sizes.
DELAY = 8
START = 6
HOLD_NOR = 16
HOLD = 32

# The bit logic's series pfets turn the bit drivers on, so they are drawn at
# this multiple.
DRIVE = 4

# Each bottom plate carries 35 to 120 fF of the array's wiring besides its
# units, so no bit driver is drawn narrower than this.
DRIVER_MIN_UM = 4.0

# A driver to vrefp has its source at 0.6 V, where the body effect leaves it a
# third to a half of the overdrive of a driver to vrefn, so it is drawn this
# much wider.
UP = 3


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    pins: dict
    w: float
    l: float
    nf: int = 1
    role: str = field(default="", compare=False)


class Builder:
    def __init__(self, design):
        self.design = design
        self.devices = []

    def transistor(self, kind, name, drain, gate, source, w, l, role):
        count, width = fingers(on_grid(w), self.design)
        body = "vss" if kind == "nfet_01v8" else "vdd"
        pins = {"d": drain, "g": gate, "s": source, "b": body}
        self.devices.append(Device(name, kind, pins, round(count * width, 3), l, count, role))

    def inverter(self, name, source, out, wn, wp, l, role):
        self.transistor("nfet_01v8", f"{name}_n", out, source, "vss", wn, l, role)
        self.transistor("pfet_01v8", f"{name}_p", out, source, "vdd", wp, l, role)

    def nor(self, name, inputs, out, wn, wp, l, role):
        """A NOR gate: its n devices in parallel, its p devices in series from vdd, the first input at vdd."""
        above = "vdd"
        for index, source in enumerate(inputs):
            letter = "abc"[index]
            self.transistor("nfet_01v8", f"{name}_n{letter}", out, source, "vss", wn, l, role)
            below = out if index == len(inputs) - 1 else f"{name}_stack_{letter}"
            self.transistor("pfet_01v8", f"{name}_p{letter}", below, source, above, wp, l, role)
            above = below

    def capacitor(self, name, top, bottom, w, l, role):
        self.devices.append(Device(name, "cap_mim_m3_1", {"c0": top, "c1": bottom}, w, l, 1, role))


def _clock(build):
    """The early edge for the Vcm and cross switches, the late edge for the input switches."""
    design = build.design
    logic = design.logic
    generator = design.clock_generator

    # early edge
    early = generator.early_wn_um
    build.inverter("early_pre", "clk", "early_bar", max(early / TAPER, NFET_W_MIN_UM),
                   max(P_TO_N * early / TAPER, NFET_W_MIN_UM), logic.l_um, "clock")
    build.inverter("early_driver", "early_bar", GATE_VCM, early, P_TO_N * early, generator.early_l_um, "clock")

    # The first delay stage's length sets the skew. The second stays at the
    # logic's length, which halves the skew's step on the 10 nm grid.
    late = generator.late_wn_um
    build.inverter("delay_1", "clk", "delay_bar", DELAY * logic.wn_um, DELAY * logic.wp_um, generator.delay_l_um, "clock")
    build.inverter("delay_2", "delay_bar", "delayed", DELAY * logic.wn_um, DELAY * logic.wp_um, logic.l_um, "clock")
    build.inverter("late_pre", "delayed", "late_bar", max(late / TAPER, NFET_W_MIN_UM),
                   max(P_TO_N * late / TAPER, NFET_W_MIN_UM), logic.l_um, "clock")
    build.inverter("late_driver", "late_bar", GATE_INPUT, late, P_TO_N * late, generator.late_l_um, "clock")

    # Hold starts two gate delays after the later of the two edges and ends as soon as clk rises.
    build.inverter("hold_input_1", GATE_INPUT, "hold_input_bar", START * logic.wn_um, START * logic.wp_um,
                   logic.l_um, "logic")
    build.inverter("hold_input_2", "hold_input_bar", "hold_input", START * logic.wn_um, START * logic.wp_um,
                   logic.l_um, "logic")
    build.inverter("hold_vcm_1", GATE_VCM, "hold_vcm_bar", START * logic.wn_um, START * logic.wp_um,
                   logic.l_um, "logic")
    build.inverter("hold_vcm_2", "hold_vcm_bar", "hold_vcm", START * logic.wn_um, START * logic.wp_um,
                   logic.l_um, "logic")
    build.nor("hold", ["clk", "hold_input", "hold_vcm"], "hold", HOLD_NOR * logic.wn_um,
              HOLD_NOR * 3 * logic.wp_um, logic.l_um, "logic")
    build.inverter("hold_bar", "hold", "hold_bar", HOLD * logic.wn_um, HOLD * logic.wp_um, logic.l_um, "logic")


def _side(build, side):
    design = build.design
    logic = design.logic
    nets = SIDES[side]
    top = nets["top"]
    inputs = input_switch_widths(design)
    drivers = {bit: max(width, DRIVER_MIN_UM) for bit, width in scaled_widths(design.bit_driver.w_um).items()}
    unit = design.unit_cap

    for group, units in BIT_UNITS.items():
        bottom = f"bottom_{side}_{group}"

        # unit capacitors, top plate first
        for index in range(units):
            build.capacitor(f"unit_{side}_{group}_{index}", top, bottom, unit.w_um, unit.l_um, "array")

        # input switch, source on the input
        build.transistor("nfet_01v8", f"input_{side}_{group}", bottom, GATE_INPUT, nets["input"],
                         inputs[group], design.input_switch.l_um, "input switch")

        # bit drivers
        if group == "term":
            build.transistor("nfet_01v8", f"down_{side}_{group}", bottom, "hold", "vrefn",
                             drivers[group], design.bit_driver.l_um, "bit driver")
            continue
        bit = f"{nets['bits']}[{group[1:]}]"
        inverse = f"{nets['bits']}_bar_{group[1:]}"
        build.inverter(f"{nets['bits']}_bar_{group[1:]}", bit, inverse, logic.wn_um, logic.wp_um, logic.l_um, "logic")
        build.nor(f"up_{side}_{group}", ["hold_bar", inverse], f"up_{side}_{group}",
                  logic.wn_um, DRIVE * P_TO_N * logic.wp_um, logic.l_um, "logic")
        build.nor(f"down_{side}_{group}", ["hold_bar", bit], f"down_{side}_{group}",
                  logic.wn_um, DRIVE * P_TO_N * logic.wp_um, logic.l_um, "logic")
        build.transistor("nfet_01v8", f"up_{side}_{group}", bottom, f"up_{side}_{group}", "vrefp",
                         UP * drivers[group], design.bit_driver.l_um, "bit driver")
        build.transistor("nfet_01v8", f"down_{side}_{group}", bottom, f"down_{side}_{group}", "vrefn",
                         drivers[group], design.bit_driver.l_um, "bit driver")


def cdac_devices(design) -> list:
    """The active units of one CDAC array, top plate first, named by bit."""
    build = Builder(design)
    unit = design.unit_cap
    for group, units in BIT_UNITS.items():
        for index in range(units):
            build.capacitor(f"unit_{group}_{index}", "top", group, unit.w_um, unit.l_um, "array")
    return build.devices


def devices(design) -> list:
    """Every device of the sampler, in schematic order."""
    build = Builder(design)
    _clock(build)

    # Vcm switches and the cross switch, on the early edge
    build.transistor("nfet_01v8", "vcm_p", "topp", GATE_VCM, "vcm", design.vcm_switch.w_um,
                     design.vcm_switch.l_um, "vcm switch")
    build.transistor("nfet_01v8", "vcm_n", "topn", GATE_VCM, "vcm", design.vcm_switch.w_um,
                     design.vcm_switch.l_um, "vcm switch")
    build.transistor("nfet_01v8", "cross", "topp", GATE_VCM, "topn", design.cross_switch.w_um,
                     design.cross_switch.l_um, "cross switch")

    for side in SIDES:
        _side(build, side)
    names = [device.name for device in build.devices]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"device names used twice: {', '.join(duplicates)}")
    return build.devices
