# ======================================================================
# test_rules.py  latch-up and wide-metal checks on small drawn cases
# ======================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rules  # noqa: E402


def draw(path, boxes):
    """Write a one-cell GDS with boxes given as (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, x1, y1, x2, y2 in boxes:
        layer, datatype = rules.LAYERS[name]
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def counts(path):
    return dict(rules.check(path))


def tie(x):
    return [("Activ", x, 0, x + 1, 1), ("pSD", x - 0.2, -0.2, x + 1.2, 1.2)]


NPLUS = ("Activ", 0, 0, 1, 1)


# ---- LU.b ---------------------------------------------------------------------------
def test_nplus_near_a_tie_passes(tmp_path):
    path = draw(tmp_path / "near.gds", [NPLUS] + tie(15))
    assert counts(path)["LU.b"] == 0


def test_nplus_far_from_a_tie_fails(tmp_path):
    path = draw(tmp_path / "far.gds", [NPLUS] + tie(25))
    assert counts(path)["LU.b"] == 1


def test_reach_is_twenty_um_not_ten_or_forty(tmp_path):
    assert counts(draw(tmp_path / "a.gds", [NPLUS] + tie(19)))["LU.b"] == 0
    assert counts(draw(tmp_path / "b.gds", [NPLUS] + tie(22)))["LU.b"] == 1


def test_nplus_inside_a_well_is_not_counted(tmp_path):
    path = draw(tmp_path / "well.gds", [NPLUS, ("NWell", -1, -1, 2, 2)] + tie(40))
    assert counts(path)["LU.b"] == 0


def test_one_far_area_counts_in_either_order(tmp_path):
    far = ("Activ", 50, 0, 51, 1)
    first = draw(tmp_path / "first.gds", [far, NPLUS] + tie(10))
    second = draw(tmp_path / "second.gds", [NPLUS] + tie(10) + [far])
    assert counts(first)["LU.b"] == counts(second)["LU.b"] == 1


# ---- wide-metal spacing --------------------------------------------------------------
M1_RULE = "Metal1 space 0.22 beside width 0.3 over run 1.0"
M2_RULE = "Metal2 space 0.24 beside width 0.39 over run 1.0"
M3_TEN = "Metal3 space 0.6 beside width 10.0 over run 10.0"
TOP_RULE = "TopMetal2 space 5.0 beside width 5.0 over run 50.0"


def pair(name, width, gap, run, neighbour=0.2):
    """A line of the given width and a narrow neighbour beside it, sharing a run."""
    return [(name, 0, 0, width, run), (name, width + gap, 0, width + gap + neighbour, run)]


def test_metal1_wide_line_too_close_fails(tmp_path):
    result = counts(draw(tmp_path / "m1.gds", pair("Metal1", 0.5, 0.20, 5)))
    assert result[M1_RULE] == 1
    assert sum(result.values()) == 1


def test_metal1_wide_line_at_its_space_passes(tmp_path):
    assert counts(draw(tmp_path / "m1.gds", pair("Metal1", 0.5, 0.23, 5)))[M1_RULE] == 0


def test_metal1_narrow_lines_are_not_this_rule(tmp_path):
    assert counts(draw(tmp_path / "m1.gds", pair("Metal1", 0.25, 0.20, 5)))[M1_RULE] == 0


def test_short_run_is_not_this_rule(tmp_path):
    assert counts(draw(tmp_path / "m1.gds", pair("Metal1", 0.5, 0.20, 0.8)))[M1_RULE] == 0


def test_metal2_threshold_is_its_own(tmp_path):
    assert counts(draw(tmp_path / "a.gds", pair("Metal2", 0.5, 0.23, 5)))[M2_RULE] == 1
    assert counts(draw(tmp_path / "b.gds", pair("Metal2", 0.35, 0.23, 5)))[M2_RULE] == 0


def test_ten_um_step_needs_both_width_and_run(tmp_path):
    assert counts(draw(tmp_path / "a.gds", pair("Metal3", 12, 0.5, 12)))[M3_TEN] == 1
    assert counts(draw(tmp_path / "b.gds", pair("Metal3", 12, 0.7, 12)))[M3_TEN] == 0
    assert counts(draw(tmp_path / "c.gds", pair("Metal3", 12, 0.5, 8)))[M3_TEN] == 0


def test_topmetal2(tmp_path):
    assert counts(draw(tmp_path / "a.gds", pair("TopMetal2", 6, 4, 60, 2)))[TOP_RULE] == 1
    assert counts(draw(tmp_path / "b.gds", pair("TopMetal2", 6, 5.5, 60, 2)))[TOP_RULE] == 0


def test_violation_found_whichever_shape_comes_first(tmp_path):
    boxes = pair("Metal1", 0.5, 0.20, 5)
    forward = counts(draw(tmp_path / "f.gds", boxes))
    backward = counts(draw(tmp_path / "b.gds", list(reversed(boxes))))
    assert forward[M1_RULE] == backward[M1_RULE] == 1


def test_clean_layout_reports_zero(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", [NPLUS] + tie(5) + pair("Metal2", 0.5, 0.3, 5))
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().endswith("violations = 0")


# ---- bad input -------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0
    assert "violations" not in capsys.readouterr().out


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 4)
    assert rules.main([str(path)]) != 0
    assert "violations" not in capsys.readouterr().out


def test_no_layout_given_fails():
    assert rules.main([]) != 0


def test_layout_with_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError):
        rules.check(path)
