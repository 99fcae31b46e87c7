import math
from pathlib import Path

import numpy
import pytest

from roavol import spectrum

CASES = Path(__file__).resolve().parent / "cases"


def polynomial_record(a2, a3, amplitude=0.2, points=16, tone_bin=1, bias=0.5, phase=0.7):
    x = amplitude * numpy.cos(2 * numpy.pi * tone_bin * numpy.arange(points) / points + phase)
    return bias + x + a2 * x**2 + a3 * x**3


def db(ratio):
    return 20 * math.log10(ratio)


@pytest.mark.parametrize("a2, a3", [(0.02, 0.005), (0.0005, 0.03), (-0.02, 0.005), (0.02, -0.005), (-0.0005, -0.03)])
def test_polynomial_matches_hand_calculation(a2, a3):
    # HD2 = |a2| A / 2 and HD3 = |a3| A^2 / 4 against a fundamental of A (1 + 3 a3 A^2 / 4)
    amplitude = 0.2
    result = spectrum.harmonics(polynomial_record(a2, a3, amplitude))
    fundamental = 1 + 3 * a3 * amplitude**2 / 4
    assert abs(result["fundamental"] / (amplitude * fundamental) - 1) < 1e-12
    assert abs(result["hd2_db"] - db(abs(a2) * amplitude / 2 / fundamental)) < 0.01
    assert abs(result["hd3_db"] - db(abs(a3) * amplitude**2 / 4 / fundamental)) < 0.01
    assert result["empty"] == {2: False, 3: False}


def test_third_harmonic_of_bin_3_folds_to_bin_7():
    result = spectrum.harmonics(polynomial_record(0.0, 0.03, points=16, tone_bin=3), tone_bin=3)
    assert result["bins"] == {2: 6, 3: 7}
    assert abs(result["hd3_db"] - db(0.03 * 0.2**2 / 4 / (1 + 3 * 0.03 * 0.2**2 / 4))) < 0.01
    assert result["hd2_db"] < -250


@pytest.mark.parametrize("points", [4, 5, 6])
def test_fold_collision_raises(points):
    # N = 4 folds h = 3 onto the fundamental, N = 5 folds h = 2 and h = 3 onto bin 2,
    # N = 6 folds h = 3 onto bin N/2
    with pytest.raises(spectrum.SpectrumError, match="fold"):
        spectrum.harmonics(polynomial_record(0.02, 0.005, points=points), orders=(2, 3))


def test_seven_points_hold_both_harmonics():
    result = spectrum.harmonics(polynomial_record(0.02, 0.005, points=7))
    assert result["bins"] == {2: 2, 3: 3}
    assert abs(result["hd3_db"] - db(0.005 * 0.2**2 / 4 / (1 + 3 * 0.005 * 0.2**2 / 4))) < 0.01


@pytest.mark.parametrize("tone_bin", [0, 8, 1.5])
def test_tone_bin_outside_record_raises(tone_bin):
    with pytest.raises(spectrum.SpectrumError, match="tone bin"):
        spectrum.harmonics(polynomial_record(0.02, 0.005), tone_bin=tone_bin)


def test_empty_bin_is_clamped_and_flagged():
    side = math.sqrt(0.5)
    result = spectrum.harmonics([1.0, side, 0.0, -side, -1.0, -side, 0.0, side])
    assert result["hd2_db"] == result["hd3_db"] == spectrum.FLOOR_DB
    assert result["empty"] == {2: True, 3: True}


@pytest.mark.parametrize("record", [[], [0.5] * 16, [0.5] * 15 + [math.nan]])
def test_record_without_tone_raises(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics(record)


def test_record_with_only_a_harmonic_raises():
    # The sine is zero at n = 0, so only the record's peak sets the rounding level of the empty tone bin.
    record = 0.2 * numpy.sin(2 * numpy.pi * 2 * numpy.arange(16) / 16)
    with pytest.raises(spectrum.SpectrumError, match="holds no tone"):
        spectrum.harmonics(record)


def test_complete_log_parses():
    assert spectrum.parse_record((CASES / "spectrum_complete.txt").read_text()) == [0.7, 0.5, 0.3, 0.5]


@pytest.mark.parametrize("case", [
    "missing_point", "missing_last", "duplicate", "not_finite", "unparsed_value", "unparsed_line",
    "no_count", "extra_point", "no_points", "empty",
])
def test_bad_log_raises(case):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.parse_record((CASES / f"spectrum_{case}.txt").read_text())


def test_command_prints_harmonics(tmp_path, capsys):
    record = polynomial_record(0.02, 0.005)
    log = tmp_path / "run.log"
    log.write_text(f"npoints = {len(record)}\n" + "".join(f"held_{n} = {float(value)!r}\n" for n, value in enumerate(record)))
    assert spectrum.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert list(printed) == ["hd2_db", "hd3_db"]
    assert abs(float(printed["hd2_db"]) - db(0.02 * 0.2 / 2)) < 0.01


def test_command_fails_on_bad_log(tmp_path):
    assert spectrum.main([str(CASES / "spectrum_missing_last.txt")]) == 2
    assert spectrum.main([str(tmp_path / "absent.log")]) == 2


def pair_record(a2, a3, points=64, bins=(1, 9), amplitudes=(0.1, 0.1), bias=0.5):
    steps = numpy.arange(points)
    x = sum(amplitude * numpy.cos(2 * numpy.pi * place * steps / points + 0.3 * place)
            for amplitude, place in zip(amplitudes, bins))
    return bias + x + a2 * x**2 + a3 * x**3


@pytest.mark.parametrize("points, bins", [(16, (3, 5)), (16, (3, 4)), (16, (2, 6)), (16, (4, 5))])
def test_colliding_plan_fails(points, bins):
    # design review R4: (3, 5) and (3, 4) at N = 16. (2, 6) folds 5 f1 onto 2 f2 - f1 and (4, 5)
    # folds 3 f1 + 2 f2 onto it.
    with pytest.raises(spectrum.SpectrumError):
        spectrum.check_plan(points, bins)


@pytest.mark.parametrize("points, bins", [(64, (1,)), (64, (1, 9, 13)), (64, (9, 9)), (64, (0, 9)), (64, (1, 32)),
                                          (64, (1.5, 9)), (3, (1, 2))])
def test_garbled_plan_fails(points, bins):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.check_plan(points, bins)


@pytest.mark.parametrize("points, bins, targets", [(32, (4, 5), (3, 6)), (64, (1, 9), (7, 17))])
def test_clear_plan_passes(points, bins, targets):
    assert spectrum.check_plan(points, bins) == targets


@pytest.mark.parametrize("a2, a3", [(0.02, 0.03), (-0.02, 0.03), (0.02, -0.03), (-0.02, -0.03)])
def test_cubic_intermodulation_matches_hand_calculation(a2, a3):
    # IM3 = (3/4) |a3| A^2 against a tone of A (1 + 9 a3 A^2 / 4)
    amplitude = 0.1
    result = spectrum.intermodulation(pair_record(a2, a3), (1, 9))
    tone = 1 + 9 * a3 * amplitude**2 / 4
    assert abs(result["im3_db"] - db(0.75 * abs(a3) * amplitude**2 / tone)) < 0.1
    assert not result["empty"]


@pytest.mark.parametrize("weaker", [0, 1])
def test_intermodulation_takes_the_weaker_tone(weaker):
    amplitudes = [0.1, 0.1]
    amplitudes[weaker] = 0.05
    record = pair_record(0.0, 0.0, amplitudes=amplitudes)
    record += 1e-4 * numpy.cos(2 * numpy.pi * 7 * numpy.arange(64) / 64)
    assert abs(spectrum.intermodulation(record, (1, 9))["im3_db"] - db(1e-4 / 0.05)) < 1e-6


@pytest.mark.parametrize("louder", [7, 17])
def test_intermodulation_takes_the_worse_product(louder):
    steps = numpy.arange(64)
    record = pair_record(0.0, 0.0)
    for place in (7, 17):
        record += (2e-4 if place == louder else 1e-4) * numpy.cos(2 * numpy.pi * place * steps / 64)
    result = spectrum.intermodulation(record, (1, 9))
    assert abs(result["im3_db"] - db(2e-4 / 0.1)) < 1e-6


def test_empty_intermodulation_bins_are_clamped_and_flagged():
    result = spectrum.intermodulation(pair_record(0.0, 0.0, points=32, bins=(4, 5)), (4, 5))
    assert result["empty"]
    assert result["im3_db"] == spectrum.FLOOR_DB


@pytest.mark.parametrize("record", [[], [0.5] * 64, [0.5] * 63 + [math.nan], "garbled"])
def test_intermodulation_of_bad_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.intermodulation(record, (1, 9))


def test_intermodulation_of_a_harmonic_alone_fails():
    # The sine is zero at n = 0, so only the record's peak sets the rounding level of the empty tone bins.
    record = 0.1 * numpy.sin(2 * numpy.pi * 2 * numpy.arange(64) / 64)
    with pytest.raises(spectrum.SpectrumError, match="do not both hold a tone"):
        spectrum.intermodulation(record, (1, 9))
