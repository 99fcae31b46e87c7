"""The roavol command: roavol model, roavol device and roavol size."""

import argparse
import json
import sys

from roavol import device, model
from roavol.units import quantity

FIGURES = ("hd2_db", "hd3_db", "im2_db", "im3_db")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def model_parser():
    parser = Parser(prog="roavol model", description="Distortion of nfet_01v8 switches sampling onto capacitors, "
                    "after the paper on track-and-hold distortion (Yu, Sen and Leung).")
    parser.add_argument("--corner", default="tt", help="signoff corner (default tt)")
    parser.add_argument("--w", type=quantity, required=True, help="input switch width, for example 10u")
    parser.add_argument("--l", type=quantity, required=True, help="input switch length, for example 0.15u")
    parser.add_argument("--cap", type=quantity, required=True, help="sampling capacitance, for example 200f")
    parser.add_argument("--bias", type=quantity, required=True, help="input level in volts")
    parser.add_argument("--amp", type=quantity, required=True, help="tone amplitude in volts")
    parser.add_argument("--fin", type=quantity, required=True, help="input frequency in Hz")
    parser.add_argument("--fall", type=quantity, required=True, help="gate fall time from --vg to 0 V")
    parser.add_argument("--vg", type=quantity, help="gate level while tracking (default the corner's vdd)")
    parser.add_argument("--fin2", type=quantity, default=0.0, help="second tone of IM2 and IM3 (default 1.001 fin)")
    parser.add_argument("--amp2", type=quantity, default=0.0, help="amplitude of each of the two tones (default --amp)")
    parser.add_argument("--contact", type=quantity, default=0.0,
                        help="series resistance of a layout's contacts times the switch width, in ohm m "
                             "(about 250e-6 in our cells; default 0, the schematic)")
    parser.add_argument("--topology", choices=("single", "bottom-plate"), default="single")
    parser.add_argument("--vcm-w", type=quantity, help="Vcm switch width (bottom-plate)")
    parser.add_argument("--vcm-l", type=quantity, help="Vcm switch length (bottom-plate)")
    parser.add_argument("--vcm", type=quantity, help="top-plate level in volts (bottom-plate, default --bias)")
    parser.add_argument("--cp-bottom", type=quantity, default=0.0,
                        help="bottom-plate capacitance to ground besides the input switch's own (bottom-plate)")
    parser.add_argument("--cp-top", type=quantity, default=0.0,
                        help="top-plate capacitance to ground besides the Vcm switch's own (bottom-plate)")
    parser.add_argument("--readout", choices=("driven", "hold"), default="driven",
                        help="driven: the bottom plate goes to a reference after sampling (the SAR); "
                             "hold: both plates float, as in the paper")
    parser.add_argument("--skew", type=quantity, default=0.0, help="delay of the input edge after the Vcm edge")
    parser.add_argument("--differential", action="store_true", help="the pair of sides driven in opposite sense")
    parser.add_argument("--mismatch", type=quantity, default=0.01,
                        help="relative k mismatch between the sides, which sets the even orders (default 0.01)")
    parser.add_argument("--json", action="store_true", help="print JSON")
    return parser


def evaluate(args):
    corner = device.corner_named(args.corner)
    vg = args.vg if args.vg is not None else corner.vdd
    tones = model.Tones(amplitude=args.amp, frequency=args.fin, frequency2=args.fin2, amplitude2=args.amp2)
    if args.cap <= 0:
        raise model.ModelError(f"--cap is {args.cap}, not a positive capacitance")
    inputs = model.bias(device.load(args.corner, args.w, args.l), vg, args.bias, args.fall, args.contact / args.w)
    report = {"corner": args.corner, "topology": args.topology, "differential": args.differential,
              "input_switch": inputs.as_dict()}

    if args.topology == "single":
        capacitance = args.cap + inputs.load
        report["load_f"] = capacitance
        if args.differential:
            result = model.single_differential(inputs.switch, capacitance, tones, args.mismatch)
        else:
            result = model.single(inputs.switch, capacitance, tones)
    else:
        if args.vcm_w is None or args.vcm_l is None:
            raise model.ModelError("the bottom-plate topology needs --vcm-w and --vcm-l")
        level = args.vcm if args.vcm is not None else args.bias
        vcm = model.bias(device.load(args.corner, args.vcm_w, args.vcm_l), vg, level, args.fall,
                         args.contact / args.vcm_w)
        report["vcm_switch"] = vcm.as_dict()
        bottom = args.cp_bottom + inputs.load
        top = args.cp_top + vcm.load
        report.update(bottom_f=bottom, top_f=top, readout=args.readout)
        common = (inputs.switch, vcm.switch, args.cap, bottom, top, tones)
        if args.differential:
            result = model.bottom_plate_differential(*common, args.mismatch, readout=args.readout, skew=args.skew)
        else:
            result = model.bottom_plate(*common, readout=args.readout, skew=args.skew)
    report.update(result.as_dict())
    return report


def text(report):
    lines = [f"{report['topology']} at {report['corner']}" + (", differential" if report["differential"] else "")]
    lines.append(f"{'part':<14}" + "".join(f"{name:>10}" for name in FIGURES))
    for part in ("total",) + model.PARTS:
        values = report if part == "total" else report[part]
        cells = "".join(f"{'absent' if values[name] is None else format(values[name], '.1f'):>10}" for name in FIGURES)
        lines.append(f"{part:<14}{cells}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("model", "device", "size"):
        print("usage: roavol model ... | roavol device ... | roavol size ... (see roavol model --help)", file=sys.stderr)
        return 2
    if argv[0] == "device":
        return device.main(argv[1:])
    if argv[0] == "size":
        from roavol import size

        return size.main(argv[1:])
    args = model_parser().parse_args(argv[1:])
    try:
        report = evaluate(args)
    except (device.DeviceError, model.ModelError) as error:
        print(f"roavol model: {error}", file=sys.stderr)
        return 2
    print(json.dumps(report, indent=2) if args.json else text(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
