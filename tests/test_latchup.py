import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import latchup

CASES = Path(__file__).parent / "cases" / "latchup"


def draw(path, shapes, tops=("cell",)):
    """Write a GDS of rectangles (layer pair, x0, y0, x1, y1 in um) in the first top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, x0, y0, x1, y1 in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def ptap(x, y=0.0):
    return [(latchup.ACTIV, x, y, x + 0.4, y + 0.6), (latchup.PSD, x - 0.1, y - 0.1, x + 0.5, y + 0.7)]


def nstrip(x0, x1, y=0.0):
    return [(latchup.ACTIV, x0, y, x1, y + 0.4)]


def rule(rows, name):
    (row,) = [row for row in rows if row[1] == name]
    return row


def test_one_tie_reaches_the_far_corner(tmp_path):
    # farthest part: the strip's end at (31, 0.4); nearest tie point (0.4, 0.4)
    path = draw(tmp_path / "a.gds", ptap(0) + nstrip(1, 31))
    cell, name, found, limit, actives, ties, places = rule(latchup.check(path), "LU.b")
    assert found == pytest.approx(30.6, abs=0.01)
    assert (limit, actives, ties) == (20.0, 1, 1)
    # the part beyond 20 um is x 20.4 to 31: one place, at its middle
    assert len(places) == 1 and places[0][0] == pytest.approx(25.7, abs=0.05)


def test_ties_at_both_ends_reach_the_middle(tmp_path):
    # the middle between ties at 0.4 and 32: 15.8 um from each
    path = draw(tmp_path / "b.gds", ptap(0) + nstrip(1, 31) + ptap(32))
    found = rule(latchup.check(path), "LU.b")[2]
    assert found == pytest.approx(15.8, abs=0.01)
    assert rule(latchup.check(path), "LU.b")[6] == []


def test_the_tie_on_either_side_gives_the_same_reach(tmp_path):
    left = draw(tmp_path / "left.gds", ptap(0) + nstrip(1, 31))
    right = draw(tmp_path / "right.gds", nstrip(1, 31) + ptap(31.6))
    assert rule(latchup.check(left), "LU.b")[2] == pytest.approx(30.6, abs=0.01)
    assert rule(latchup.check(right), "LU.b")[2] == pytest.approx(30.6, abs=0.01)


def test_the_worst_of_two_actives_in_either_order(tmp_path):
    near, far = nstrip(1, 11), nstrip(-26, -1)
    # near ends 10.6 um from the tie, far 25.6 um (its end at x -26 to the tie at 0)
    for order, shapes in (("nf", near + far), ("fn", far + near)):
        path = draw(tmp_path / f"{order}.gds", ptap(0) + shapes)
        found = rule(latchup.check(path), "LU.b")[2]
        assert found == pytest.approx(26.0, abs=0.01), order


def test_distance_upward_counts(tmp_path):
    # an active 0.1 um tall, right over the tie: its top edge 10.1 um above the tie's
    path = draw(tmp_path / "up.gds", ptap(0) + [(latchup.ACTIV, 0, 10.6, 0.4, 10.7)])
    assert rule(latchup.check(path), "LU.b")[2] == pytest.approx(10.1, abs=0.01)


def test_a_diagonal_is_euclidean(tmp_path):
    # the active's far corner (3.5, 4.7) to the tie's corner (0.4, 0.6)
    path = draw(tmp_path / "diag.gds", ptap(0) + [(latchup.ACTIV, 3.4, 4.6, 3.5, 4.7)])
    assert rule(latchup.check(path), "LU.b")[2] == pytest.approx(math.hypot(3.1, 4.1), abs=0.01)


def test_a_pmos_needs_an_nwell_tie_not_a_substrate_tie(tmp_path):
    well = [(latchup.NWELL, -1, -1, 40, 2)]
    pstrip = [(latchup.ACTIV, 1, 0, 11, 0.4), (latchup.PSD, 0.9, -0.1, 11.1, 0.5)]
    ntap = [(latchup.ACTIV, 0, 0, 0.4, 0.6)]
    path = draw(tmp_path / "p.gds", well + pstrip + ntap)
    rows = latchup.check(path)
    assert rule(rows, "LU.a")[2] == pytest.approx(10.6, abs=0.01)
    # a pSD tie outside the well does not tie it
    path = draw(tmp_path / "q.gds", well + pstrip + ptap(45))
    assert rule(latchup.check(path), "LU.a")[2] == math.inf
    assert latchup.main([path]) == 1


def test_a_miss_exits_one_and_a_pass_zero(tmp_path, capsys):
    assert latchup.main([draw(tmp_path / "m.gds", ptap(0) + nstrip(1, 31))]) == 1
    assert "LU.b reach 30.6" in capsys.readouterr().out
    assert latchup.main([draw(tmp_path / "p.gds", ptap(0) + nstrip(1, 11))]) == 0


def test_missing_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(latchup.LayoutError):
        latchup.check(str(tmp_path / "missing.gds"))
    with pytest.raises(latchup.LayoutError):
        latchup.check(str(CASES / "garbled.txt"))
    with pytest.raises(latchup.LayoutError):
        latchup.check(draw(tmp_path / "two.gds", ptap(0), tops=("a", "b")))
    with pytest.raises(latchup.LayoutError):
        latchup.check(draw(tmp_path / "none.gds", [(latchup.NWELL, 0, 0, 1, 1)]))
    assert latchup.main([]) == 2
    assert latchup.main([str(CASES / "garbled.txt")]) == 2
