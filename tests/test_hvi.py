import klayout.db as db
import pytest

from lulad.hvi import DIFF, HVI, TAP, main, misses


def layout_of(shapes):
    """A one-cell layout in nm: shapes are (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    return layout


def rules(shapes):
    return [rule for rule, _, _ in misses(layout_of(shapes))]


MARKER = (HVI, 0, 0, 10000, 10000)


@pytest.mark.parametrize("inset, found", [(0, 1), (125, 1), (179, 1), (180, 0), (500, 0)])
def test_tap_inside_needs_018_um_of_marker(inset, found):
    assert rules([MARKER, (TAP, inset, 2000, inset + 1000, 3000)]) == ["hvdifftap.22"] * found


def test_diff_inside_is_judged_like_a_tap():
    assert rules([MARKER, (DIFF, 4000, 9900, 5000, 9950)]) == ["hvdifftap.22"]


def test_diff_across_the_marker_edge_straddles():
    assert "hvdifftap.21" in rules([MARKER, (DIFF, 9500, 2000, 10500, 3000)])


@pytest.mark.parametrize("gap, found", [(0, 1), (100, 1), (180, 0)])
def test_diff_outside_keeps_018_um(gap, found):
    assert rules([MARKER, (DIFF, 10000 + gap, 2000, 11000 + gap, 3000)]) == ["hvdifftap.23"] * found


def test_block_without_marker_or_with_margin_passes():
    assert rules([(DIFF, 0, 0, 1000, 1000)]) == []
    assert rules([MARKER, (TAP, 180, 180, 9820, 400), (DIFF, 1000, 1000, 2000, 2000)]) == []


def test_files_with_a_miss_or_unreadable_fail(tmp_path, capsys):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    layout_of([MARKER, (TAP, 500, 500, 1500, 1500)]).write(str(good))
    layout_of([MARKER, (TAP, 0, 500, 1000, 1500)]).write(str(bad))
    assert main([str(good)]) == 0
    assert main([str(good), str(bad)]) == 1
    assert "hvdifftap.22 at (0.0, 1.0): 0.000 um" in capsys.readouterr().out
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert main([]) == 1
