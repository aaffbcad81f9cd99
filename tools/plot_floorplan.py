#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_floorplan.py
# Floor plan and unit map of the drawn CDAC
# ----------------------------------------------------------------------------
"""Generates doc/figures/cdac_layout.png and doc/figures/cdac_unit_map.png from
the plan that layout/cdac.tcl writes beside its GDS.

    python3 tools/plot_floorplan.py build/layout/cdac_plan.txt doc/figures
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

SIDE_COLOUR = {"p": "#3b6fb6", "n": "#d0602a"}
DUMMY_COLOUR = "#b8b8b8"
DECISION_COLOUR = {
    "1": "#1f77b4", "2": "#ff7f0e", "3": "#2ca02c", "4": "#d62728", "5": "#9467bd",
    "6": "#8c564b", "7": "#e377c2", "8": "#7f7f7f", "9": "#bcbd22", "10": "#17becf",
    "c0": "#000000",
}


# ---------------------------------------------------------------- plan
def save(figure, png):
    # A palette of 64 colours keeps each figure near 100 kB.
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)


def read_plan(path):
    plan = {"sites": {}, "blocks": {}, "shields": [], "routes": {}, "ports": {}}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        kind, rest = words[0], words[1:]
        if kind == "pitch":
            plan["pitch"] = float(rest[0])
        elif kind == "site":
            plan["sites"][(int(rest[0]), int(rest[1]))] = rest[2]
        elif kind == "block":
            plan["blocks"][rest[0]] = [float(value) for value in rest[1:5]]
        elif kind == "shield":
            plan["shields"].append([float(value) for value in rest])
        elif kind == "route":
            values = [float(value) for value in rest[1:]]
            plan["routes"][rest[0]] = list(zip(values[0::2], values[1::2]))
        elif kind == "port":
            plan["ports"][rest[0]] = (float(rest[1]), float(rest[2]))
        else:
            raise ValueError(f"{path}: unknown line {line!r}")
    if "pitch" not in plan or len(plan["sites"]) == 0 or "topp" not in plan["routes"]:
        raise ValueError(f"{path}: incomplete plan")
    return plan


def decision_of(net):
    match = re.fullmatch(r"b([pn])_(?:d(\d+)([ab]|u)|(c0))", net)
    if not match:
        raise ValueError(f"unknown unit net {net}")
    side, decision, half, termination = match.groups()
    return side, termination or decision, half or ""


# ---------------------------------------------------------------- floor plan
def floor_plan(plan, png):
    pitch = plan["pitch"]
    sites = max(x for x, _ in plan["sites"]) + 1
    size = sites * pitch
    figure, axes = plt.subplots(figsize=(9, 8.4), dpi=100)

    for (x, y), net in plan["sites"].items():
        colour = DUMMY_COLOUR if net in ("dummy", "empty") else SIDE_COLOUR[decision_of(net)[0]]
        axes.add_patch(Rectangle((x * pitch + 1.1, y * pitch + 1.1), 2.2, 2.2, color=colour, lw=0))
    axes.add_patch(Rectangle((0, 0), size, size, fill=False, lw=0.8, ec="black"))
    axes.text(size / 2, size + 3, "unit array, 32 x 32 units and a ring of dummies (cap_mim_m3_1, 2 um x 2 um, pitch 4.4 um)",
              ha="center", va="bottom", fontsize=8)

    # bottom-plate buses and driver strip
    x1, y1, x2, y2 = plan["blocks"]["buses"]
    axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fc="#f3e3b0", ec="#a08030", lw=0.6))
    axes.text((x1 + x2) / 2, (y1 + y2) / 2, "bottom-plate buses, metal 2, one a group", ha="center", va="center", fontsize=8)
    for side in "pn":
        slices = [box for name, box in plan["blocks"].items() if name.startswith(f"b{side}_")]
        left = min(box[0] for box in slices)
        right = max(box[2] for box in slices)
        bottom, top = slices[0][1], slices[0][3]
        axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, fc="#eaeaea", ec=SIDE_COLOUR[side], lw=1.2))
        for name, box in plan["blocks"].items():
            if name.startswith(f"b{side}_"):
                axes.add_patch(Rectangle(box[:2], box[2] - box[0], box[3] - box[1], fill=False, ec="#909090", lw=0.3))
                axes.text((box[0] + box[2]) / 2, box[3] - 1, name[3:], rotation=90, ha="center", va="top", fontsize=5.5)
        axes.text((left + right) / 2, bottom + 4, f"{side.upper()} side: bottom-plate switches and drivers",
                  ha="center", va="center", fontsize=8, color=SIDE_COLOUR[side])
    for name, label in (("topp", "topp reset"), ("topn", "topn reset"), ("buffer", "drv_en buffers")):
        x1, y1, x2, y2 = plan["blocks"][name]
        colour = SIDE_COLOUR.get(name[-1], "black") if name != "buffer" else "black"
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fc="#eaeaea", ec=colour, lw=1.2))
        axes.text((x1 + x2) / 2, (y1 + y2) / 2, label, ha="center", va="center", fontsize=5.5, rotation=90)
    for x, y1, y2 in plan["shields"]:
        axes.plot([x, x], [y1, y2], color="#207020", lw=1.6)
    shield_x, shield_bottom, shield_top = plan["shields"][0]
    axes.annotate("grounded columns beside\nboth top-plate columns", xy=(shield_x, shield_top - 4), xytext=(-58, -16),
                  textcoords="data", fontsize=7, color="#207020", va="center",
                  arrowprops={"arrowstyle": "->", "color": "#207020"})

    # top-plate spines and routes
    for plate, side in (("topp", "p"), ("topn", "n")):
        points = plan["routes"][plate]
        spine_y = points[0][1]
        axes.plot([0, size], [spine_y, spine_y], color=SIDE_COLOUR[side], lw=1.6)
        axes.plot([x for x, _ in points], [y for _, y in points], color=SIDE_COLOUR[side], lw=2.2)
    axes.text(-4, 147, "topp spine\nand route", ha="right", va="bottom", fontsize=7.5, color=SIDE_COLOUR["p"])
    turn = plan["routes"]["topn"][3]
    axes.text(turn[0] - 1, turn[1] + 2, "topn route\n(equal length)", ha="right", va="bottom", fontsize=7.5,
              color=SIDE_COLOUR["n"])

    # signal edges
    port_y = plan["ports"]["topp"][1]
    axes.annotate("topp, topn ports:\ncomparator edge", xy=(plan["ports"]["topp"][0], port_y), xytext=(-58, 12),
                  textcoords="data", fontsize=7.5, arrowprops={"arrowstyle": "->"}, va="center")
    bottom = min(y for _, y in plan["ports"].values())
    axes.text(plan["ports"]["dp0"][0], bottom - 5, "dp0 to dp18, drv_en", fontsize=7.5, ha="left", va="top",
              color=SIDE_COLOUR["p"])
    axes.text(plan["ports"]["dn0"][0], bottom - 5, "dn0 to dn18", fontsize=7.5, ha="left", va="top",
              color=SIDE_COLOUR["n"])
    axes.text(-58, -38, "rails at the\nleft end: vinp,\nvinn, vgp, vgn,\nvgt, rst_n,\nvref, vdd, vss",
              fontsize=7, ha="left", va="center")

    axes.legend(handles=[Patch(color=SIDE_COLOUR["p"], label="P units"), Patch(color=SIDE_COLOUR["n"], label="N units"),
                         Patch(color=DUMMY_COLOUR, label="dummies, both plates grounded")],
                loc="upper left", bbox_to_anchor=(0.0, 0.9), fontsize=7, framealpha=0.9)
    axes.set_xlim(-60, size + 28)
    axes.set_ylim(bottom - 16, size + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.tick_params(labelsize=7)
    save(figure, png)


# ---------------------------------------------------------------- unit map
def unit_map(plan, png):
    sites = max(x for x, _ in plan["sites"]) + 1
    figure, axes = plt.subplots(figsize=(9, 9.6), dpi=100)
    for (x, y), net in plan["sites"].items():
        if net in ("dummy", "empty"):
            axes.add_patch(Rectangle((x, y), 1, 1, fc="white" if net == "empty" else DUMMY_COLOUR, ec="white", lw=0.5))
            continue
        side, decision, half = decision_of(net)
        colour = DECISION_COLOUR[decision]
        axes.add_patch(Rectangle((x, y), 1, 1, fc=colour, ec="white", lw=0.5, alpha=1.0 if side == "p" else 0.45))
        label = decision + half if decision != "c0" else "c0"
        axes.text(x + 0.5, y + 0.5, label, ha="center", va="center", fontsize=4.6,
                  color="white" if side == "p" else "black")
    for x in range(1, sites - 1):
        column = [net for (site_x, _), net in plan["sites"].items() if site_x == x and net not in ("dummy", "empty")]
        side = decision_of(column[0])[0]
        axes.text(x + 0.5, sites + 0.3, side.upper(), ha="center", va="bottom", fontsize=6.5, color=SIDE_COLOUR[side])
    centre = sites / 2
    axes.plot(centre, centre, marker="+", color="black", markersize=12, mew=1.5)
    handles = [Patch(fc=colour, label=f"decision {decision}" if decision != "c0" else "termination c0")
               for decision, colour in DECISION_COLOUR.items()]
    handles += [Patch(fc="#808080", label="P side: solid"), Patch(fc="#808080", alpha=0.45, label="N side: light"),
                Patch(fc=DUMMY_COLOUR, label="dummy")]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.02), ncol=5, fontsize=7)
    axes.set_xlim(0, sites)
    axes.set_ylim(0, sites + 1.2)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title("Unit sites of the CDAC by decision and half (a, b, u), columns P N N P; + marks the centre",
                   fontsize=8.5)
    save(figure, png)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_floorplan.py PLAN FOLDER")
    plan = read_plan(sys.argv[1])
    folder = Path(sys.argv[2])
    floor_plan(plan, folder / "cdac_layout.png")
    unit_map(plan, folder / "cdac_unit_map.png")
    print(f"plot_floorplan: wrote {folder / 'cdac_layout.png'} and {folder / 'cdac_unit_map.png'}")


if __name__ == "__main__":
    main()
