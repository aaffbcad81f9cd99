#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_comparator.py
# Annotated floor plan of the drawn comparator
# ----------------------------------------------------------------------------
"""Generates doc/figures/comparator_layout.png from the comparator's GDS.

    python3 tools/plot_comparator.py build/layout/comparator.gds doc/figures/comparator_layout.png

The figure shows the diffusion, gates, n-wells and MIM plates of the drawn
cell, with each row of devices outlined and named, the P and N halves, the
dummies of the input pair and the edges where the signals leave. The rows are
found from the diffusion, so the figure follows the layout script. The
footer names the commit of the layout and this command.
"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# ---------------------------------------------------------------- layers
NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
CAPM = (89, 44)
TAP = (65, 44)

# Rows from the bottom, as layout/comparator.tcl places them
ROW_NAMES = [
    "input pair A B B A, tail source between the halves",
    "reset switches, latch inputs and latch tail",
    "latch pull-downs and resets, output pull-downs, clock inverter",
    "output latch pull-ups, clock inverter",
]


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def labels(layout, cell):
    """Position of every text label of the top cell, by name."""
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def rows_of(diffusion):
    """Diffusion boxes grouped by their bottom edge, lowest row first."""
    rows = {}
    for box in diffusion:
        rows.setdefault(round(box.bottom, 2), []).append(box)
    return [rows[key] for key in sorted(rows)]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    outline = cell.dbbox()

    figure, axes = plt.subplots(figsize=(6.4, 6.8), dpi=100)
    axes.set_aspect("equal")
    for layer, colour in ((NWELL, "#dde4ff"), (CAPM, "#d8d8d8"), (DIFF, "#9fd89f"), (POLY, "#f08080")):
        for box in boxes(layout, cell, layer):
            axes.add_patch(patches.Rectangle((box.left, box.bottom), box.width(), box.height(),
                                             facecolor=colour, edgecolor="none"))
    axes.add_patch(patches.Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                     fill=False, edgecolor="#505050", linewidth=2))

    # rows of devices
    diffusion = [box for box in boxes(layout, cell, DIFF) if box.width() < 10 and box.height() < 10]
    for name, row in zip(ROW_NAMES, rows_of(diffusion)):
        left = min(box.left for box in row) - 0.3
        right = max(box.right for box in row) + 0.3
        bottom = min(box.bottom for box in row) - 0.7
        top = max(box.top for box in row) + 0.3
        axes.add_patch(patches.Rectangle((left, bottom), right - left, top - bottom,
                                         fill=False, edgecolor="#2060c0", linestyle="--"))
        axes.text(0, top + 0.25, name, ha="center", va="bottom", fontsize=7, color="#2060c0")

    # dummies of the input pair: the narrow islands of the lowest row
    pair_row = rows_of(diffusion)[0]
    for box in pair_row:
        if abs(box.width() - 1.08) < 0.01:
            axes.text(box.center().x, box.bottom - 1.1, "dummy", ha="center", va="top", fontsize=6,
                      color="#806000", rotation=90)

    # integration capacitors
    for box in boxes(layout, cell, CAPM):
        name = "CINTP" if box.center().x < 0 else "CINTN"
        axes.text(box.center().x, box.center().y, name, ha="center", va="center", fontsize=7)

    # halves and axis
    axes.axvline(0, color="#808080", linewidth=0.8, linestyle=":")
    axes.text(outline.left + 1.5, outline.top - 1.4, "P side", fontsize=9, weight="bold")
    axes.text(outline.right - 1.5, outline.top - 1.4, "N side", fontsize=9, weight="bold", ha="right")

    # ports where the layout labels them
    ports = labels(layout, cell)
    for name in ("inp", "inn"):
        x, y = ports[name]
        axes.annotate(name, xy=(x, outline.bottom), xytext=(x, outline.bottom - 2.2), ha="center", fontsize=8,
                      arrowprops={"arrowstyle": "->"})
    axes.text(0, outline.bottom - 2.2, "from the array's\ntop plates", ha="center", va="center", fontsize=7)
    for name, offset in (("outp", -0.6), ("outn", 0.6), ("clk", 0)):
        x, y = ports[name]
        axes.annotate("", xy=(outline.right + 1.2, y), xytext=(outline.right, y),
                      arrowprops={"arrowstyle": "<-" if name == "clk" else "->"})
        axes.text(outline.right + 1.5, y + offset, name, va="center", fontsize=8)
    axes.text(outline.right + 1.5, outline.center().y, "to and from\nthe logic", va="center", fontsize=7)
    axes.text(outline.left, outline.bottom - 0.3, "guard ring on vss", fontsize=6, va="top")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    axes.set_title("betsar comparator, %.1f um x %.1f um" % (outline.width(), outline.height()), fontsize=10)
    figure.text(0.01, 0.01, f"layout/comparator.tcl at {commit}; python3 tools/plot_comparator.py {gds} {png}",
                fontsize=5, color="#606060")
    axes.set_xlim(outline.left - 1, outline.right + 8)
    axes.set_ylim(outline.bottom - 4, outline.top + 1)
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"plot_comparator: wrote {png}")


if __name__ == "__main__":
    main()
