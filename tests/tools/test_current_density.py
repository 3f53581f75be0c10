# layout/current_density.py

import os
import sys

import klayout.db as db
import pytest

from harness import ROOT

sys.path.insert(0, os.path.join(ROOT, "layout"))
import current_density as density  # noqa: E402

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0), "TopMetal1": (126, 0)}


def drawing(shapes):
    """A layout with rectangles (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))
    return layout, cell


def run(shapes, paths):
    layout, cell = drawing(shapes)
    lines, failures = density.check(layout, cell, LAYERS, paths)
    print("\n".join(lines))
    return lines, failures


# a 1.5 um Metal2 line from x = 0 to 20, current along x
LINE = [("Metal2", 0, -0.75, 20, 0.75)]
SECTION = density.Line("Metal2", 10, 0, "x")


def test_line_at_the_limit_passes():
    lines, failures = run(LINE, [density.DcPath("feed", 3.0, [SECTION])])
    assert failures == 0
    assert "1.50 um wide" in lines[0] and "rule 3.00 mA" in lines[0]


def test_line_at_twice_the_limit_fails():
    lines, failures = run(LINE, [density.DcPath("feed", 6.0, [SECTION])])
    assert failures == 1
    assert lines[0].startswith("FAIL feed")


def test_line_just_over_the_limit_fails():
    _, failures = run(LINE, [density.DcPath("feed", 3.05, [SECTION])])
    assert failures == 1


def test_width_is_measured_across_the_current():
    # the same line probed as if its current ran along y reads its 20 um length
    lines, _ = run(LINE, [density.DcPath("feed", 3.0, [density.Line("Metal2", 10, 0, "y")])])
    assert "20.00 um wide" in lines[0]


def test_touching_shapes_merge_into_one_width():
    shapes = [("Metal2", 0, -0.75, 20, 0), ("Metal2", 0, 0, 20, 0.75)]
    lines, failures = run(shapes, [density.DcPath("feed", 3.0, [SECTION])])
    assert failures == 0 and "1.50 um wide" in lines[0]


def test_narrow_line_has_the_fixed_limit():
    assert density.line_limit("Metal2", 0.25) == pytest.approx(0.6)
    assert density.line_limit("Metal2", 0.3) == pytest.approx(0.6)
    assert density.line_limit("Metal2", 1.0) == pytest.approx(2.0)
    assert density.line_limit("Metal1", 0.3) == pytest.approx(0.36)
    assert density.line_limit("Metal1", 2.0) == pytest.approx(2.0)
    assert density.line_limit("Metal2", 0.1) == 0.0
    assert density.line_limit("TopMetal1", 2.0) == pytest.approx(30.0)


def test_missing_current_figure_fails():
    for current in (None, 0, -1.0, "2 mA", True):
        lines, failures = run(LINE, [density.DcPath("feed", current, [SECTION])])
        assert failures == 1, current
        assert "no current figure" in lines[0]


def test_path_without_sections_fails():
    _, failures = run(LINE, [density.DcPath("feed", 1.0, [])])
    assert failures == 1


def test_section_off_the_metal_fails():
    lines, failures = run(LINE, [density.DcPath("feed", 0.1, [density.Line("Metal2", 10, 5, "x")])])
    assert failures == 1
    assert "no Metal2" in lines[0]


def test_unknown_layer_fails():
    with pytest.raises(density.DensityError):
        run(LINE, [density.DcPath("feed", 1.0, [density.Line("Metal9", 10, 0, "x")])])


def cuts(count):
    return [("Via1", 0.3 + 0.41 * index, 0, 0.49 + 0.41 * index, 0.19) for index in range(count)]


def test_cuts_at_the_limit_pass_and_at_twice_fail():
    box = density.Cuts("Via1", (0, -0.5, 5, 0.5))
    lines, failures = run(cuts(4), [density.DcPath("drop", 1.6, [box])])
    assert failures == 0 and "4 Via1" in lines[0]
    _, failures = run(cuts(4), [density.DcPath("drop", 3.2, [box])])
    assert failures == 1


def test_cuts_outside_the_box_do_not_count():
    box = density.Cuts("Via1", (0, -0.5, 1.0, 0.5))
    lines, failures = run(cuts(4), [density.DcPath("drop", 1.6, [box])])
    assert failures == 1 and "2 Via1" in lines[0]


def test_rppd_body():
    _, failures = run(LINE, [density.DcPath("tail", 2.4, [density.Body(2.0)])])
    assert failures == 0
    _, failures = run(LINE, [density.DcPath("tail", 4.8, [density.Body(2.0)])])
    assert failures == 1


def test_every_failure_is_counted():
    paths = [density.DcPath("first", 6.0, [SECTION]), density.DcPath("second", 1.0, [SECTION]),
             density.DcPath("third", None, [SECTION])]
    lines, failures = run(LINE, paths)
    assert failures == 2
    assert [line.split()[0] for line in lines] == ["FAIL", "ok", "FAIL"]
