# ======================================================================
# rules.py  latch-up and wide-metal spacing checks on drawn cells
# ======================================================================

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---- rules ------------------------------------------------------------------------
# Layer, a line wider than this (um), space beside it (um), over a parallel run longer than
# this (um). The 10 um rows are the kit's second step of the same rule.
LATCHUP_REACH = 20.0

WIDE_SPACING = [
    ("Metal1",    0.30, 0.22,  1.0),
    ("Metal1",   10.00, 0.60, 10.0),
    ("Metal2",    0.39, 0.24,  1.0),
    ("Metal2",   10.00, 0.60, 10.0),
    ("Metal3",    0.39, 0.24,  1.0),
    ("Metal3",   10.00, 0.60, 10.0),
    ("Metal4",    0.39, 0.24,  1.0),
    ("Metal4",   10.00, 0.60, 10.0),
    ("Metal5",    0.39, 0.24,  1.0),
    ("Metal5",   10.00, 0.60, 10.0),
    ("TopMetal2", 5.00, 5.00, 50.0),
]


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ---- LU.b ----------------------------------------------------------------------------
def latchup(layout, cell):
    """N+ areas outside a well with some part beyond 20 um of a substrate tie."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(int(round(LATCHUP_REACH / layout.dbu)))
    return (nplus - reach).count()


# ---- wide-metal spacing ----------------------------------------------------------------
def wide_spacing(layout, cell, name, width, space, run):
    """Gaps under space beside a part of the layer wider than width, over a run above run."""
    metal = region(layout, cell, name)
    if metal.is_empty():
        return 0
    dbu = layout.dbu
    half = int(round(width / dbu)) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    gaps = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection,
                             None, int(round(run / dbu)) + 1, None)
    count = 0
    for pair in gaps.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                count += 1
                break
    return count


def check(path):
    layout, cell = load(path)
    results = [("LU.b", latchup(layout, cell))]
    for name, width, space, run in WIDE_SPACING:
        label = f"{name} space {space} beside width {width} over run {run}"
        results.append((label, wide_spacing(layout, cell, name, width, space, run)))
    return results


def main(paths):
    if not paths:
        print("rules: no layout given", file=sys.stderr)
        return 2
    total = 0
    try:
        for path in paths:
            for label, count in check(path):
                print(f"{Path(path).stem}: {label}: {count}")
                total += count
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
