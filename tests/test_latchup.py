import math
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import latchup  # noqa: E402

GRID = latchup.STEP / math.sqrt(2)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def nactiv(cell, x0, y0, x1, y1):
    box(cell, latchup.ACTIV, x0, y0, x1, y1)


def tie(cell, x0, y0, x1, y1):
    box(cell, latchup.ACTIV, x0, y0, x1, y1)
    box(cell, latchup.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def finger(tie_below=False):
    """A 2 by 25 um N+Activ with a tie 1 um above it, and one 1 um below it if asked."""
    cell = gdstk.Cell("finger")
    nactiv(cell, 0, 0, 2, 25)
    tie(cell, 0, 26, 2, 27)
    if tie_below:
        tie(cell, 0, -2, 2, -1)
    return cell


def write(tmp_path, *cells):
    library = gdstk.Library()
    library.add(*cells)
    path = tmp_path / "cell.gds"
    library.write_gds(str(path))
    return path


def test_a_tie_above_only_leaves_the_far_end_26_um_away():
    report = latchup.measure(finger())
    assert report.farthest == pytest.approx(26.0, abs=GRID)
    assert report.at[1] == pytest.approx(0.0, abs=GRID)
    assert not report.passed
    assert len(report.far) == 1
    # the samples beyond 20 um fill y from 0 to 6
    assert report.far[0].centre[1] == pytest.approx(3.0, abs=0.1)


def test_a_second_tie_below_brings_the_farthest_part_to_the_middle():
    report = latchup.measure(finger(tie_below=True))
    assert report.farthest == pytest.approx(13.5, abs=GRID)
    assert report.at[1] == pytest.approx(12.5, abs=0.1)
    assert report.passed and not report.far


def test_distance_is_euclidean_to_an_offset_tie():
    cell = gdstk.Cell("offset")
    nactiv(cell, 0, 0, 2, 2)
    tie(cell, 12, 32, 14, 34)
    report = latchup.measure(cell, limit=100.0)
    assert report.farthest == pytest.approx(math.hypot(12, 32), abs=GRID)
    assert report.at == pytest.approx((0.0, 0.0), abs=GRID)


def test_a_butted_tie_counts_as_zero():
    cell = gdstk.Cell("butted")
    nactiv(cell, 0, 0, 2, 2)
    tie(cell, 2, 0, 3, 2)
    report = latchup.measure(cell)
    assert report.farthest == pytest.approx(2.0, abs=GRID)
    assert report.at[0] == pytest.approx(0.0, abs=GRID)


@pytest.mark.parametrize("order", [(26.0, 30.0), (30.0, 26.0)])
def test_the_farthest_of_two_fingers_is_found_in_either_order(order):
    cell = gdstk.Cell("two")
    tie(cell, -50, 40, 50, 41)
    for n, reach in enumerate(order):
        x = -20 + 40 * n
        nactiv(cell, x, 40 - reach, x + 2, 20)
    report = latchup.measure(cell)
    assert report.farthest == pytest.approx(30.0, abs=GRID)
    assert report.at[0] == pytest.approx(-20 + 40 * order.index(30.0), abs=2.1)
    assert sorted(round(one.distance) for one in report.far) == [26, 30]


def test_nwell_removes_both_the_active_and_the_tie():
    cell = finger(tie_below=True)
    nactiv(cell, 10, -40, 12, -10)
    box(cell, latchup.NWELL, 9, -41, 13, -9)
    assert latchup.measure(cell).passed
    well_tie = gdstk.Cell("well_tie")
    nactiv(well_tie, 0, 0, 2, 2)
    tie(well_tie, 0, 3, 2, 4)
    box(well_tie, latchup.NWELL, -1, 2.5, 3, 5)
    with pytest.raises(ValueError, match="no substrate tie"):
        latchup.measure(well_tie)


def test_nothing_to_measure_fails():
    cell = gdstk.Cell("ties_only")
    tie(cell, 0, 0, 2, 1)
    with pytest.raises(ValueError, match="no N\\+Activ"):
        latchup.measure(cell)


def test_the_command_fails_on_a_far_part_and_passes_on_two_ties(tmp_path, capsys):
    assert latchup.main([str(write(tmp_path, finger()))]) == 1
    assert "LU.b FAIL" in capsys.readouterr().out
    assert latchup.main([str(write(tmp_path, finger(tie_below=True)))]) == 0
    assert "LU.b pass" in capsys.readouterr().out


def test_the_command_fails_on_missing_garbled_or_ambiguous_input(tmp_path, capsys):
    assert latchup.main([str(tmp_path / "missing.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    assert latchup.main([str(garbled)]) == 1
    two = write(tmp_path, finger(), gdstk.Cell("other"))
    assert latchup.main([str(two)]) == 1
    assert latchup.main([str(two), "--cell", "finger"]) == 1
    assert latchup.main([str(two), "--cell", "nocell"]) == 1
    out = capsys.readouterr().out
    assert out.count("LU.b not measured") == 4
    assert "finger: LU.b FAIL" in out
