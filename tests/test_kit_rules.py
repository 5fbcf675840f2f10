"""layout/kit_rules.py: the tie distance and the space beside a wide line on drawn cases."""
import os
import subprocess
import sys

import pytest
import klayout.db as db

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import kit_rules as kr  # noqa: E402


def layout_with(shapes):
    """A layout of one cell from {(layer, datatype): [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    return layout


def tie(x1, y1, x2, y2):
    return {kr.ACTIV: [(x1, y1, x2, y2)], kr.PSD: [(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)],
            kr.CONT: [(x1 + 0.3, y1 + 0.3, x1 + 0.46, y1 + 0.46)]}


def merge(*dicts):
    out = {}
    for d in dicts:
        for k, v in d.items():
            out.setdefault(k, []).extend(v)
    return out


def test_tie_distance_known_answer():
    layout = layout_with(merge(tie(0, 0, 1, 1), {kr.ACTIV: [(10, 0, 11, 1)]}))
    worst, where = kr.tie_distance(layout)
    assert worst == pytest.approx(10.0, abs=0.01)
    assert where[0] == pytest.approx(11.0)


def test_tie_distance_between_two_ties_is_worst_inside():
    layout = layout_with(merge(tie(0, 0, 1, 1), tie(20, 0, 21, 1), {kr.ACTIV: [(10, 0, 11, 1)]}))
    assert kr.tie_distance(layout)[0] == pytest.approx(9.5, abs=0.01)


@pytest.mark.parametrize("order", [[(5, 0, 6, 1), (15, 0, 16, 1)], [(15, 0, 16, 1), (5, 0, 6, 1)]])
def test_tie_distance_takes_the_farther_area_in_either_order(order):
    layout = layout_with(merge(tie(0, 0, 1, 1), {kr.ACTIV: order}))
    assert kr.tie_distance(layout)[0] == pytest.approx(15.0, abs=0.01)


def test_n_area_in_a_well_and_a_tie_without_contact_do_not_count():
    shapes = merge(tie(0, 0, 1, 1), {kr.ACTIV: [(4, 0, 5, 1), (50, 0, 51, 1)],
                                     kr.NWELL: [(49, -1, 52, 2)]},
                   {kr.ACTIV: [(3, 0, 3.8, 1)], kr.PSD: [(2.9, -0.1, 3.9, 1.1)]})
    assert kr.tie_distance(layout_with(shapes))[0] == pytest.approx(4.0, abs=0.01)


def test_no_tie_fails():
    with pytest.raises(ValueError):
        kr.tie_distance(layout_with({kr.ACTIV: [(0, 0, 1, 1)]}))


def test_space_beside_a_wide_line():
    m2 = kr.METALS["Metal2"]
    # a 1 um line, a thin line 0.5 um away over 5 um, two thin lines 0.25 apart (not wide), and
    # a stub 0.3 um from the wide line over 0.8 um only (run under 1 um)
    layout = layout_with({m2: [(0, 0, 20, 1), (0, 1.5, 5, 1.8), (0, 10, 5, 10.2), (0, 10.45, 5, 10.65),
                               (10, -1.1, 10.8, -0.3)]})
    space, where = kr.wide_space(layout, ["Metal2"], 0.39, 1.0)
    assert space == pytest.approx(0.5)
    assert where[0] == "Metal2"


def test_space_beside_a_wide_line_takes_the_narrower_in_either_order():
    m3 = kr.METALS["Metal3"]
    for shapes in ([(0, 0, 20, 1), (0, 1.3, 5, 1.6), (0, -0.8, 5, -0.5)],
                   [(0, 0, 20, 1), (0, -0.8, 5, -0.5), (0, 1.3, 5, 1.6)]):
        space = kr.wide_space(layout_with({m3: shapes}), ["Metal3"], 0.39, 1.0)[0]
        assert space == pytest.approx(0.3)


def test_wide10_needs_width_and_run():
    m5 = kr.METALS["Metal5"]
    layout = layout_with({m5: [(0, 0, 12, 12), (12.8, 0, 13.2, 12), (-0.5, 0, -0.2, 5)]})
    assert kr.wide_space(layout, ["Metal5"], 10.0, 10.0)[0] == pytest.approx(0.8)
    assert kr.wide_space(layout, ["Metal5"], 0.39, 1.0)[0] == pytest.approx(0.2)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "kit_rules.py"), str(bad)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    missing = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "kit_rules.py"),
                              str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert missing.returncode != 0
