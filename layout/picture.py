#!/usr/bin/env python3
# ======================================================================
# picture.py  unit map of the drawn ladder for the datasheet
# ======================================================================
"""Usage: python3 layout/picture.py [GDS] [PNG]"""

import ast
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

SCRIPT = Path("layout/ladder.py")
COLOURS = {"5": "#c0392b", "4": "#e67e22", "3": "#f1c40f", "2": "#27ae60", "1": "#2980b9",
           "0": "#8e44ad", "T": "#7f8c8d", "DUM": "#d5d8dc"}
WIRES = {(10, 0): ("#1f4e9e", 0.35), (30, 0): ("#b03a2e", 0.35)}


def placement():
    tree = ast.parse(SCRIPT.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and node.targets[0].id == "PLACEMENT":
            return [row.split() for row in ast.literal_eval(node.value)]
    raise SystemExit(f"{SCRIPT} holds no PLACEMENT table")


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img/ladder.png")
    rows = placement()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    units = [instance.dbbox() for instance in top.each_inst() if instance.cell.name.startswith("pmos")]

    # ---- units, top row first ------------------------------------------------
    tops = sorted({round(box.top, 2) for box in units}, reverse=True)
    centres = sorted({round(box.center().x, 1) for box in units})
    figure, axes = plt.subplots(figsize=(4.2, 6.0), dpi=80)
    for box in units:
        row = tops.index(round(box.top, 2))
        column = centres.index(round(box.center().x, 1))
        name = rows[row][column]
        group = "DUM" if name == "DUM" else ("T" if name.startswith("T") else name[-1])
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                 facecolor=COLOURS[group], edgecolor="black", linewidth=0.4))
        if name != "DUM":
            axes.text(box.center().x, box.center().y, name, ha="center", va="center", fontsize=7)

    for instance in top.each_inst():
        if instance.cell.name.startswith("ntap1"):
            box = instance.dbbox()
            axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                     facecolor="#2c3e50", edgecolor="none"))

    # ---- metal2 tracks and metal3 verticals -------------------------------------
    for (number, datatype), (colour, width) in WIRES.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                     facecolor=colour, edgecolor="none", alpha=width))

    extent = top.dbbox()
    axes.set_xlim(extent.left, extent.right)
    axes.set_ylim(extent.bottom, extent.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ladder: legs 5 to 0, T termination,\ngrey dummies, dark n-well ties", fontsize=8)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
