"""Harmonics of the coherent record that the phase-step benches print."""

import argparse
import math
import re
import sys

import numpy

FLOOR_DB = -300.0
ROUNDING = 1e-12
COUNT = re.compile(r"^\s*npoints\s*=\s*(\d+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class SpectrumError(ValueError):
    pass


def parse_record(text, name="held") -> list:
    """The values name_<n> of a bench log, in point order. The log states its point count on an npoints line."""
    pattern = re.compile(rf"^\s*{name}_(\d+)\s*=\s*(\S+)\s*$")
    counts = []
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        if counts_line := COUNT.match(line):
            counts.append(int(counts_line[1]))
            continue
        if not re.match(rf"\s*{name}_", line):
            continue
        match = pattern.match(line)
        if not match:
            raise SpectrumError(f"line {number} is not '{name}_<n> = <value>': {line.strip()!r}")
        point, word = int(match[1]), match[2]
        if NOT_FINITE.fullmatch(word):
            raise SpectrumError(f"line {number}: {name}_{point} is {word}, not a finite number")
        if not NUMBER.fullmatch(word):
            raise SpectrumError(f"line {number}: {name}_{point} is {word!r}, not a number")
        if point in values:
            raise SpectrumError(f"line {number}: {name}_{point} is printed twice")
        values[point] = float(word)

    # count and completeness
    if len(counts) != 1:
        raise SpectrumError(f"the log states the point count {len(counts)} times, not once (npoints = N)")
    points = counts[0]
    if not values:
        raise SpectrumError(f"the log holds no {name}_<n> line")
    missing = [point for point in range(points) if point not in values]
    extra = sorted(point for point in values if point >= points)
    if missing:
        raise SpectrumError(f"the record of {points} points lacks {name}_{f', {name}_'.join(map(str, missing))}")
    if extra:
        raise SpectrumError(f"the record of {points} points also holds {name}_{f', {name}_'.join(map(str, extra))}")
    return [values[point] for point in range(points)]


def folded_bin(order, tone_bin, points):
    """The bin in 0..N/2 on which harmonic order of a tone on tone_bin lands in a record of N points."""
    return folded(order * tone_bin, points)


def _values(record):
    """A record as a finite one-dimensional array."""
    try:
        values = numpy.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record holds a value that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError("the record is empty")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    return values


def harmonics(record, tone_bin=1, orders=(2, 3)) -> dict:
    """Fundamental amplitude and harmonics in dBc of a coherent record with one tone on tone_bin.

    A harmonic whose bin is exactly zero, or lower than FLOOR_DB, is returned at FLOOR_DB with
    empty[order] set, so the caller decides what an empty bin means.
    """
    values = _values(record)
    points = values.size
    if isinstance(tone_bin, bool) or int(tone_bin) != tone_bin or not 0 < tone_bin < points / 2:
        raise SpectrumError(f"tone bin {tone_bin} is not a whole number between 0 and N/2 = {points / 2:g}")
    tone_bin = int(tone_bin)
    for order in orders:
        if isinstance(order, bool) or int(order) != order or order < 2:
            raise SpectrumError(f"harmonic order {order} is not a whole number of 2 or more")

    # bin plan
    bins = {int(order): folded_bin(int(order), tone_bin, points) for order in orders}
    for order, place in bins.items():
        if place == 0:
            raise SpectrumError(f"with N = {points}, harmonic {order} of bin {tone_bin} folds onto DC")
        if 2 * place == points:
            # Bin N/2 is real, so it keeps only the part of the harmonic in phase with the record.
            raise SpectrumError(f"with N = {points}, harmonic {order} of bin {tone_bin} folds onto bin N/2, "
                                "where its amplitude depends on its phase")
        if place == tone_bin:
            raise SpectrumError(f"with N = {points}, harmonic {order} of bin {tone_bin} folds onto the fundamental")
        others = [other for other, there in bins.items() if other != order and there == place]
        if others:
            raise SpectrumError(f"with N = {points}, harmonics {order} and {others[0]} of bin {tone_bin} both fold onto bin {place}")

    # amplitudes
    spectrum = numpy.fft.rfft(values) / points
    amplitude = numpy.abs(spectrum) * 2
    fundamental = float(amplitude[tone_bin])

    # A flat record leaves only rounding in the tone's bin.
    if fundamental <= ROUNDING * numpy.max(numpy.abs(values)):
        raise SpectrumError(f"bin {tone_bin} holds no tone above rounding (amplitude {fundamental:.3g})")
    result = {
        "points": points,
        "tone_bin": tone_bin,
        "fundamental": fundamental,
        "phase": float(numpy.angle(spectrum[tone_bin])),
        "dc": float(spectrum[0].real),
        "bins": bins,
        "empty": {},
    }
    for order, place in bins.items():
        ratio = amplitude[place] / fundamental
        level = 20 * math.log10(ratio) if ratio > 0 else -math.inf
        result["empty"][order] = level <= FLOOR_DB
        result[f"hd{order}_db"] = max(level, FLOOR_DB)
    return result


def folded(place, points):
    """A frequency in bins, folded into 0..N/2 as a real record of N points sees it."""
    place %= points
    return min(place, points - place)


def intermodulation_bins(points, tone_bins):
    """The bins of 2 f1 - f2 and 2 f2 - f1 for two tones."""
    first, second = tone_bins
    return folded(2 * first - second, points), folded(2 * second - first, points)


def check_plan(points, tone_bins, order=5):
    """Fail when a two-tone plan cannot isolate its IM3 products.

    Every product a f1 + b f2 with |a| + |b| up to order, other than the IM3
    products themselves, is folded into the record and must miss both IM3 bins.
    The IM3 bins must also be apart and clear of DC and N/2.
    """
    if isinstance(points, bool) or int(points) != points or points < 4:
        raise SpectrumError(f"a record of {points} points is not a whole number of 4 or more")
    if len(tone_bins) != 2:
        raise SpectrumError(f"a two-tone plan has two tone bins, not {len(tone_bins)}")
    for place in tone_bins:
        if isinstance(place, bool) or int(place) != place or not 0 < place < points / 2:
            raise SpectrumError(f"tone bin {place} is not a whole number between 0 and N/2 = {points / 2:g}")
    first, second = (int(place) for place in tone_bins)
    if first == second:
        raise SpectrumError(f"both tones are on bin {first}")
    targets = intermodulation_bins(points, (first, second))
    if targets[0] == targets[1]:
        raise SpectrumError(f"with N = {points}, both IM3 products of bins {first} and {second} fold onto bin {targets[0]}")
    for place in targets:
        if place == 0 or 2 * place == points:
            raise SpectrumError(f"with N = {points}, an IM3 product of bins {first} and {second} folds onto bin {place}, "
                                "where its amplitude depends on its phase")

    # products up to the given order
    own = {(2, -1), (-2, 1), (-1, 2), (1, -2)}
    for a in range(-order, order + 1):
        for b in range(-order, order + 1):
            if not 0 < abs(a) + abs(b) <= order or (a, b) in own:
                continue
            place = folded(a * first + b * second, points)
            if place in targets:
                product = " ".join(([f"{a} f1"] if a else []) + ([f"{'+' if b > 0 else '-'} {abs(b)} f2"] if b else []))
                raise SpectrumError(f"with N = {points}, the product {product} of bins {first} and {second} "
                                    f"lands on the IM3 bin {place}")
    return targets


def intermodulation(record, tone_bins, order=5) -> dict:
    """IM3 in dBc of a coherent two-tone record, the worse product against the weaker tone.

    An IM3 bin that is exactly zero, or lower than FLOOR_DB, is returned at FLOOR_DB with empty set.
    """
    values = _values(record)
    targets = check_plan(values.size, tone_bins, order)

    # amplitudes
    amplitude = numpy.abs(numpy.fft.rfft(values) / values.size) * 2
    tones = [float(amplitude[place]) for place in tone_bins]
    if min(tones) <= ROUNDING * numpy.max(numpy.abs(values)):
        raise SpectrumError(f"bins {tone_bins[0]} and {tone_bins[1]} do not both hold a tone above rounding")
    products = [float(amplitude[place]) for place in targets]
    ratio = max(products) / min(tones)
    level = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    return {"points": values.size, "tone_bins": tuple(tone_bins), "tones": tones, "bins": targets,
            "products_db": [20 * math.log10(value / min(tones)) if value > 0 else FLOOR_DB for value in products],
            "im3_db": max(level, FLOOR_DB), "empty": level <= FLOOR_DB}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.spectrum", description="Harmonics of a phase-step bench log.")
    parser.add_argument("log", help="ngspice log with npoints and held_<n> lines")
    parser.add_argument("--bin", type=int, default=1, help="bin of the tone (default 1)")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as log:
            text = log.read()
    except OSError as error:
        print(f"spectrum error: {args.log} cannot be read ({error.strerror})", file=sys.stderr)
        return 2
    try:
        result = harmonics(parse_record(text), tone_bin=args.bin)
    except SpectrumError as error:
        print(f"spectrum error: {args.log}: {error}", file=sys.stderr)
        return 2
    for order in (2, 3):
        print(f"hd{order}_db = {result[f'hd{order}_db']:.4f}")
        if result["empty"][order]:
            print(f"hd{order}_empty = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
