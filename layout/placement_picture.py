"""Picture of one CDAC array's placement: writes doc/cdac_placement.png from layout/cdac_placement.txt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

from roavol import placement

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"b7": "#4c72b0", "b6": "#dd8452", "b5": "#55a868", "b4": "#c44e52", "b3": "#8172b3",
           "b2": "#937860", "b1": "#da8bc3", "b0": "#000000", "term": "#ccb974", placement.DUMMY: "#d9d9d9"}
PITCH = (1.0, 1.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    table = Path(argv[0]) if argv else ROOT / "layout" / "cdac_placement.txt"
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "cdac_placement.png"
    grid = placement.read(table)
    side = placement.SIDE + 2

    figure, axes = plt.subplots(figsize=(6.0, 5.0), dpi=100)
    for row in range(-1, placement.SIDE + 1):
        for column in range(-1, placement.SIDE + 1):
            name = grid.get((row, column), placement.DUMMY)
            x, y = column * PITCH[0], row * PITCH[1]
            axes.add_patch(Rectangle((x + 0.1, y + 0.1), PITCH[0] - 0.2, PITCH[1] - 0.2, color=COLOURS[name]))
    axes.set_xlim(-PITCH[0], (side - 1) * PITCH[0])
    axes.set_ylim(-PITCH[1], (side - 1) * PITCH[1])
    axes.set_aspect("equal")
    axes.set_xticks([])
    axes.set_yticks([])
    axes.set_title("Placement of one CDAC array, one square a site, north up", fontsize=10)
    axes.legend(handles=[Patch(color=colour, label=name) for name, colour in COLOURS.items()],
                loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
