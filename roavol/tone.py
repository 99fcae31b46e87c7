"""Post script of the tone and clock benches of the sampler.

The tone bench prints the differential record held_<n> (topp minus topn) and
the records side_p_<n> and side_n_<n> of each top plate, one value a phase
step, and writes the two switch-gate waveforms of its first run to edges.txt.
This script prints sfdr_db, hd2_db, hd3_db, hd2_side_db, gain_db (the
sampled fundamental against the differential input peak) and edge_gap_ps. The
clock bench writes only edges.txt, from which the script prints the fall time
of each gate, the skew and edge_gap_ps. The two-tone bench prints its record
held_<n> and the bins of its two tones, from which the script prints im3_dbc,
the worse IM3 product against the weaker tone, and each product alone.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from roavol import device, files, spectrum

# edge levels: 90 % to 10 % for the fall, half the supply for the skew
FALL_HIGH = 0.9
FALL_LOW = 0.1
SKEW_LEVEL = 0.5

# the table of the switch device that gives the thresholds
TABLE_W = 10e-6
TABLE_L = 0.15e-6

# The two-tone bench drives its tones equal, so a wider spread means a lost or halved tone.
TONE_SPREAD_DB = 3.0


class ToneError(ValueError):
    pass


def spurs(record, tone_bin) -> dict:
    """Fundamental and every other bin but DC, in dBc, of a coherent record with one tone."""
    values = spectrum._values(record)
    points = values.size
    if isinstance(tone_bin, bool) or int(tone_bin) != tone_bin or not 0 < tone_bin < points / 2:
        raise ToneError(f"tone bin {tone_bin} is not a whole number between 0 and N/2 = {points / 2:g}")
    transform = numpy.fft.rfft(values) / points

    # Bin N/2 is real and is not doubled.
    amplitude = numpy.abs(transform) * 2
    if points % 2 == 0:
        amplitude[-1] /= 2
    fundamental = float(amplitude[int(tone_bin)])
    if fundamental <= spectrum.ROUNDING * numpy.max(numpy.abs(values)):
        raise ToneError(f"bin {tone_bin} holds no tone above rounding (amplitude {fundamental:.3g})")
    levels = {}
    for place in range(1, amplitude.size):
        if place == tone_bin:
            continue
        ratio = amplitude[place] / fundamental
        levels[place] = max(20 * math.log10(ratio), spectrum.FLOOR_DB) if ratio > 0 else spectrum.FLOOR_DB
    return {"fundamental": fundamental, "levels": levels}


def sfdr(record, tone_bin) -> dict:
    """SFDR in dB against the largest spur, with that spur's bin."""
    levels = spurs(record, tone_bin)["levels"]
    if not levels:
        raise ToneError("the record has no bin besides DC and the tone")
    worst = max(levels, key=lambda place: (levels[place], -place))
    return {"sfdr_db": -levels[worst], "spur_bin": worst, "empty": levels[worst] <= spectrum.FLOOR_DB}


def worst_side(records, tone_bin) -> dict:
    """The larger HD2 of the two single-ended records."""
    sides = {name: spectrum.harmonics(record, tone_bin=tone_bin) for name, record in records.items()}
    name = max(sides, key=lambda side: sides[side]["hd2_db"])
    return {"hd2_side_db": sides[name]["hd2_db"], "side": name, "empty": sides[name]["empty"][2]}


def read_edges(path) -> dict:
    """Time and the two gate waveforms that ngspice's wrdata wrote as time-value pairs."""
    data = files.columns(path, ("time", "gate_vcm", "time", "gate_input"), ToneError)
    for number, row in enumerate(data, 1):
        if row[0] != row[2]:
            raise ToneError(f"{path}, row {number}: the two time columns differ")
    if len(data) < 2:
        raise ToneError(f"{path} holds {len(data)} rows, too few for an edge")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ToneError(f"{path}: the time column does not rise")
    return {"time": data[:, 0], "gate_vcm": data[:, 1], "gate_input": data[:, 3]}


def falling_crossing(time, values, level, what):
    """The first time a falling waveform passes under a level, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    above = values > level
    for index in range(1, values.size):
        if above[index - 1] and not above[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise ToneError(f"{what} never falls through {level:.4g} V")


def threshold(corner, level):
    """Threshold of nfet_01v8 at the corner's supply on the gate and the channel at level, from the device table."""
    try:
        chosen = device.corner_named(corner)
        table = device.load(chosen.name, TABLE_W, TABLE_L)
        return table.threshold(chosen.vdd, level), chosen.vdd
    except device.DeviceError as error:
        raise ToneError(str(error)) from None


def edge_gap(edges, corner, vcm, swing_top) -> float:
    """Time in ps from the Vcm switch turning off at vcm to the input switch turning off at the top of the swing.

    Each switch turns off where its gate crosses its channel level plus the
    threshold there. A reversed clock order reads negative.
    """
    vt_vcm, _ = threshold(corner, vcm)
    vt_input, _ = threshold(corner, swing_top)
    early = falling_crossing(edges["time"], edges["gate_vcm"], vcm + vt_vcm, "gate_vcm")
    late = falling_crossing(edges["time"], edges["gate_input"], swing_top + vt_input, "gate_input")
    return (late - early) * 1e12


def clock_figures(edges, vdd) -> dict:
    """Fall time of each gate, 90 % to 10 % of the supply, and the skew at half the supply, in ps."""
    figures = {}
    for name in ("gate_vcm", "gate_input"):
        high = falling_crossing(edges["time"], edges[name], FALL_HIGH * vdd, name)
        low = falling_crossing(edges["time"], edges[name], FALL_LOW * vdd, name)
        figures[f"fall_{name.removeprefix('gate_')}_ps"] = (low - high) * 1e12
    middle = {name: falling_crossing(edges["time"], edges[name], SKEW_LEVEL * vdd, name)
              for name in ("gate_vcm", "gate_input")}
    figures["skew_ps"] = (middle["gate_input"] - middle["gate_vcm"]) * 1e12
    return figures


def tone_figures(text, edges, corner) -> dict:
    """Every figure of the tone bench from its log and its edge file."""
    levels = files.stated(text, ("vcm_v", "swing_top_v", "tone_bin", "input_peak_v"), ToneError)
    tone_bin = levels["tone_bin"]
    try:
        differential = spectrum.parse_record(text, "held")
        sides = {side: spectrum.parse_record(text, f"side_{side}") for side in ("p", "n")}
        harmonics = spectrum.harmonics(differential, tone_bin=tone_bin)
        figures = {"sfdr_db": sfdr(differential, tone_bin)["sfdr_db"], "hd2_db": harmonics["hd2_db"],
                   "hd3_db": harmonics["hd3_db"], "hd2_side_db": worst_side(sides, tone_bin)["hd2_side_db"],
                   "gain_db": 20 * math.log10(harmonics["fundamental"] / levels["input_peak_v"])}
    except spectrum.SpectrumError as error:
        raise ToneError(str(error)) from None
    figures["edge_gap_ps"] = edge_gap(edges, corner, levels["vcm_v"], levels["swing_top_v"])
    return figures


def clock_bench_figures(text, edges, corner) -> dict:
    levels = files.stated(text, ("vcm_v", "swing_top_v", "vdd_v"), ToneError)
    figures = clock_figures(edges, levels["vdd_v"])
    figures["edge_gap_ps"] = edge_gap(edges, corner, levels["vcm_v"], levels["swing_top_v"])
    return figures


def twotone_figures(text) -> dict:
    """IM3 of the two-tone bench from its log, the worse product and each one, in dBc of the weaker tone.

    The low product is 2 f1 - f2 and the high one 2 f2 - f1, with f1 the lower tone.
    """
    stated = files.stated(text, ("first_bin", "second_bin"), ToneError)
    for name, value in stated.items():
        if value != int(value):
            raise ToneError(f"the log states {name} = {value:g}, not a whole bin")
    tone_bins = tuple(sorted(int(value) for value in stated.values()))
    try:
        result = spectrum.intermodulation(spectrum.parse_record(text, "held"), tone_bins)
    except spectrum.SpectrumError as error:
        raise ToneError(str(error)) from None

    # both tones present
    weaker, stronger = sorted(result["tones"])
    spread = 20 * math.log10(stronger / weaker)
    if spread > TONE_SPREAD_DB:
        raise ToneError(f"the tones on bins {tone_bins[0]} and {tone_bins[1]} differ by {spread:.2f} dB, more than "
                        f"{TONE_SPREAD_DB:g} dB, so the record does not hold both tones")
    low, high = (max(level, spectrum.FLOOR_DB) for level in result["products_db"])
    return {"im3_dbc": result["im3_db"], "im3_low_dbc": low, "im3_high_dbc": high}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.tone",
                                     description="Figures of the tone, clock or two-tone bench.")
    parser.add_argument("bench", choices=("tone", "clock", "twotone"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder, holding run.log and edges.txt, which twotone does not read "
                             "(default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="signoff corner of the run (default: $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    if not args.folder or not args.corner:
        print("tone error: the run's folder and corner are needed (--folder and --corner, or SIGNOFF_DIR and "
              "SIGNOFF_CORNER)", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    try:
        text = files.read_text(folder / "run.log", ToneError)
        if args.bench == "twotone":
            figures = twotone_figures(text)
        elif args.bench == "tone":
            figures = tone_figures(text, read_edges(folder / "edges.txt"), args.corner)
        else:
            figures = clock_bench_figures(text, read_edges(folder / "edges.txt"), args.corner)
    except ToneError as error:
        print(f"tone error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
