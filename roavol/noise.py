"""Post script of the sampler's noise bench.

The bench states the loop's density from .noise, the rms of the sources it
sized from it, the .noise integral track_v, and the two sampled levels of its
gain runs, and writes record.txt, the differential capacitor voltage on the
sources' grid. This script prints vn_uvrms, the rms of the record after the
settling time times the charge-sharing gain, with its statistical error
vn_error_uvrms, and the same gain times track_v as vn_track_uvrms.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from roavol import files

STATED = ("noise_step", "settle_time", "record_stop", "gain_step_v", "density_hz", "density_v",
          "source_rms_v", "track_v", "plus_v", "minus_v")

# where the bench reads the density, and how closely the stated values must agree
DENSITY_HZ = 10e6
AGREEMENT = 1e-5

# A charge-sharing gain lies under 1, but a top plate without parasitic reads
# 1 within ngspice's tolerance, which may land a hair above it. Under half the
# top plates would carry more parasitic than signal capacitance, which no
# design of this sampler does.
GAIN_LEAST = 0.5
GAIN_MOST = 1.001

# Lags of the autocorrelation that the error of the variance sums over, 5 ns
# on the bench's grid and so many loop time constants, and the fewest grid
# points that the estimate may rest on
LAGS = 250
POINTS_LEAST = 1000


class NoiseError(ValueError):
    pass


def read_record(path) -> numpy.ndarray:
    """Time and value columns that ngspice's wrdata wrote for one vector."""
    return files.columns(path, ("time", "value"), NoiseError)


def gain(levels) -> float:
    """Charge-sharing gain from the two sampled levels, minus the differential reading over the input step."""
    value = (levels["minus_v"] - levels["plus_v"]) / levels["gain_step_v"]
    if not GAIN_LEAST <= value <= GAIN_MOST:
        raise NoiseError(f"the gain runs give a charge-sharing gain of {value:.6g}, outside {GAIN_LEAST:g} to "
                         f"{GAIN_MOST:g}")
    return value


def samples(record, step, settle, stop) -> numpy.ndarray:
    """The record's values on the grid from the settling time to its end."""
    time, values = record[:, 0], record[:, 1]
    expected = round(stop / step) + 1
    if time.size != expected:
        raise NoiseError(f"the record holds {time.size} points, not the {expected} of a {stop:g} s run on a "
                         f"{step:g} s grid")
    if numpy.max(numpy.abs(numpy.diff(time) - step)) > AGREEMENT * step:
        raise NoiseError(f"the record is not on the {step:g} s grid")
    kept = values[time >= settle - AGREEMENT * step]
    if kept.size < POINTS_LEAST:
        raise NoiseError(f"the record holds {kept.size} points after the settling time, fewer than {POINTS_LEAST}")
    return kept


def spread(values) -> dict:
    """Rms about the mean, and the one-sigma error of the rms.

    The variance of N correlated gaussian points has the relative error
    sqrt(2 / N (1 + 2 sum rho_k^2)), with rho_k the record's autocorrelation
    at lag k, summed over LAGS lags.
    """
    variance = float(numpy.var(values, ddof=1))
    if variance <= 0:
        raise NoiseError("the record does not move, so the sources carried no noise")
    if values.size <= 2 * LAGS:
        raise NoiseError(f"the record holds {values.size} points, too few for {LAGS} lags")
    centred = values - numpy.mean(values)
    transform = numpy.fft.rfft(centred, 2 * values.size)
    lagged = numpy.fft.irfft(numpy.abs(transform) ** 2)[1:LAGS + 1] / (values.size - numpy.arange(1, LAGS + 1))
    correlation = lagged / numpy.mean(centred ** 2)
    factor = 1 + 2 * float(numpy.sum(correlation ** 2))
    rms = math.sqrt(variance)
    return {"rms": rms, "rms_error": rms * math.sqrt(2 * factor / values.size) / 2, "points": values.size}


def figures(text, record) -> dict:
    levels = files.stated(text, STATED, NoiseError)

    # stated values
    if abs(levels["density_hz"] / DENSITY_HZ - 1) > AGREEMENT:
        raise NoiseError(f"the density is read at {levels['density_hz']:g} Hz, not at {DENSITY_HZ:g} Hz")
    for name in ("noise_step", "density_v", "track_v", "gain_step_v"):
        if levels[name] <= 0:
            raise NoiseError(f"the log states {name} = {levels[name]:g}, not a positive value")
    if not 0 <= levels["settle_time"] < levels["record_stop"]:
        raise NoiseError(f"the settling time {levels['settle_time']:g} s does not lie within the record")

    # Each source carries half the density, 2 rms^2 step = density^2 / 2.
    sized = levels["density_v"] / (2 * math.sqrt(levels["noise_step"]))
    if abs(levels["source_rms_v"] / sized - 1) > AGREEMENT:
        raise NoiseError(f"the sources carry {levels['source_rms_v']:g} V rms, not the {sized:g} V that the density "
                         "gives")

    # reading
    charge_gain = gain(levels)
    result = spread(samples(record, levels["noise_step"], levels["settle_time"], levels["record_stop"]))
    return {"vn_uvrms": charge_gain * result["rms"] * 1e6, "vn_error_uvrms": charge_gain * result["rms_error"] * 1e6,
            "vn_track_uvrms": charge_gain * levels["track_v"] * 1e6, "charge_gain": charge_gain,
            "record_points": result["points"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roavol.noise", description="Figures of the noise bench.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder, holding run.log and record.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("noise error: the run's folder is needed (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    try:
        text = files.read_text(folder / "run.log", NoiseError)
        result = figures(text, read_record(folder / "record.txt"))
    except NoiseError as error:
        print(f"noise error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
