"""Plot of the fall-time study: writes study/fall_time_tt.png from the study's tables."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from roavol import study

HERE = Path(__file__).resolve().parent
COLOURS = {"hd2": "tab:blue", "hd3": "tab:red", "im3": "tab:purple"}
SHADES = {"flat": "#e8f4e8", "dip": "#fdf6dc", "rising": "#f9e3e3"}
DENSE = numpy.geomspace(10e-12, 5120e-12, 60)


def regions(inputs_record, frequency, pair, figure):
    """Spans of fall time in each region of the rule, from the model on a dense grid."""
    kinds = []
    for fall in DENSE:
        predicted = study.predict(inputs_record, frequency, fall, pair)
        kinds.append(study.region(predicted["continuous"][f"{figure}_db"], predicted["sampling"][f"{figure}_db"]))
    edges = numpy.sqrt(DENSE[1:] * DENSE[:-1])
    bounds = numpy.concatenate(([DENSE[0]], edges, [DENSE[-1]]))
    spans = []
    for index, kind in enumerate(kinds):
        if spans and spans[-1][0] == kind:
            spans[-1][2] = bounds[index + 1]
        else:
            spans.append([kind, bounds[index], bounds[index + 1]])
    return spans


def panel(axes, inputs_record, rows, agreement, frequency, figures, pair, shaded, title):
    top = max(row[f"{figure}_db"] for row in rows for figure in figures)
    bottom = min(row[f"{figure}_db"] for row in rows for figure in figures) - 10

    # regions of one figure
    for kind, start, end in regions(inputs_record, frequency, pair, shaded):
        axes.axvspan(start * 1e12, end * 1e12, color=SHADES[kind], zorder=0)
        axes.text(numpy.sqrt(start * end) * 1e12, bottom + 2, kind, ha="center", fontsize=8)

    # model and ngspice
    limit = max(row["fall_s"] for row in rows)
    grid = DENSE[DENSE <= limit * 1.01]
    for figure in figures:
        predicted = [study.predict(inputs_record, frequency, fall, pair)[f"{figure}_db"] for fall in grid]
        axes.plot(grid * 1e12, predicted, color=COLOURS[figure], label=f"{figure.upper()} model")
        claimed = [row for row in rows if figure not in row["flagged"].split()]
        flagged = [row for row in rows if figure in row["flagged"].split()]
        axes.plot([row["fall_s"] * 1e12 for row in claimed], [row[f"{figure}_db"] for row in claimed], "o",
                  color=COLOURS[figure], label=f"{figure.upper()} ngspice")
        if flagged:
            axes.plot([row["fall_s"] * 1e12 for row in flagged], [row[f"{figure}_db"] for row in flagged], "o",
                      mfc="none", color=COLOURS[figure], label=f"{figure.upper()} flagged")

        # slope of the rise
        rising = [row for row in agreement if row["figure"] == figure and row["fin_hz"] == frequency
                  and row["region"] == "rising" and row["counted"] == "yes"]
        if len(rising) >= 2:
            falls = numpy.array([row["fall_s"] for row in rising])
            levels = numpy.array([row["ngspice_db"] for row in rising])
            rate = study.slope(falls, levels)
            offset = numpy.mean(levels - rate * numpy.log10(falls))
            axes.plot(falls * 1e12, offset + rate * numpy.log10(falls), "--", color="black", lw=1)
            axes.annotate(f"{rate:.1f} dB/decade", (falls[-1] * 1e12, levels[-1]), textcoords="offset points",
                          xytext=(-70, 8), fontsize=8)
    axes.set_xscale("log")
    axes.set_ylim(bottom, top + 25)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("fall time (ps)")
    axes.set_ylabel("dBc")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, loc="upper left", ncol=2)


def reference(axes, rows):
    for figure, marker in (("hd2", "D"), ("hd3", "s")):
        axes.plot([row["fall_s"] * 1e12 for row in rows], [row[f"{figure}_db"] for row in rows], marker, ms=4,
                  color="grey", label=f"{figure.upper()} ngspice at {study.REFERENCE / 1e6:g} MHz")
    axes.legend(fontsize=6, loc="upper left", ncol=2)


def floor_panel(axes, rows):
    axes.plot([row["fall_s"] * 1e12 for row in rows], [row["floor_db"] for row in rows], "s-", color="grey", ms=3)
    axes.set_xscale("log")
    axes.set_xlabel("fall time (ps)")
    axes.set_ylabel("floor (dBc)")
    axes.grid(True, which="both", lw=0.3)


def main():
    inputs_record = json.loads((HERE / "inputs_tt.json").read_text())
    sweep = study.read_table(HERE / "fall_time_tt.csv", study.FALL_COLUMNS)
    pair = study.read_table(HERE / "im3_tt.csv", study.PAIR_COLUMNS)
    agreement = study.read_table(HERE / "agreement_tt.csv", study.AGREEMENT_COLUMNS)
    low = study.read_table(HERE / "reference_tt.csv", study.FALL_COLUMNS)

    figure, axes = plt.subplots(2, 3, figsize=(13, 6.5), gridspec_kw={"height_ratios": [3, 1]}, sharex="col")
    for column, frequency in enumerate(study.FREQUENCIES):
        rows = [row for row in sweep if row["fin_hz"] == frequency]
        panel(axes[0, column], inputs_record, rows, agreement, frequency, ("hd2", "hd3"), False, "hd3",
              f"HD2 and HD3 at {frequency / 1e6:g} MHz, regions of HD3 shaded")
        floor_panel(axes[1, column], rows)
    reference(axes[0, 1], low)
    panel(axes[0, 2], inputs_record, pair, agreement, study.PAIR[0], ("im3",), True, "im3",
          f"IM3 at {study.PAIR[0] / 1e6:g} and {study.PAIR[1] / 1e6:g} MHz, regions shaded")
    floor_panel(axes[1, 2], pair)
    figure.suptitle("nfet_01v8 10/0.15 into cap_mim_m3_1 10 x 10 at tt, 0.2 V on 0.5 V, gate 1.8 V to 0 V "
                    "(linear switch floor below)", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "fall_time_tt.png", dpi=72, pil_kwargs={"optimize": True})
    return 0


if __name__ == "__main__":
    sys.exit(main())
