import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "layout"))
import rules  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def draw(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return rules.read(path)


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def nplus(x, y):
    return [(rules.ACTIV, x, y, x + 2, y + 2)]


# LU.b

def test_latchup_known_distance(tmp_path):
    # N+ from x 10 to 12, tie from x 0 to 1: the far corner is 11 um away along x.
    layout, top = draw(tmp_path / "a.gds", tie(0, 0) + nplus(10, 0))
    assert rules.latchup(layout, top) == pytest.approx(11.0, abs=0.05)


def test_latchup_caught_beyond_20_um(tmp_path):
    layout, top = draw(tmp_path / "a.gds", tie(0, 0) + nplus(25, 0))
    assert rules.latchup(layout, top) > 20
    assert rules.main([str(tmp_path / "a.gds")]) == 1


def test_latchup_takes_the_worst_in_either_order(tmp_path):
    near, far = nplus(5, 0), nplus(30, 0)
    first = draw(tmp_path / "a.gds", tie(0, 0) + near + far)
    second = draw(tmp_path / "b.gds", far + near + tie(0, 0))
    assert rules.latchup(*first) == pytest.approx(31.0, abs=0.05)
    assert rules.latchup(*second) == pytest.approx(31.0, abs=0.05)


def test_latchup_ignores_n_plus_inside_a_well(tmp_path):
    layout, top = draw(tmp_path / "a.gds", tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 39, -1, 43, 3)])
    assert rules.latchup(layout, top) == 0.0


def test_latchup_with_no_tie_fails(tmp_path):
    layout, top = draw(tmp_path / "a.gds", nplus(0, 0))
    assert rules.latchup(layout, top) == float("inf")


# WIDE-METAL SPACING

def lines(metal, width, space, run, other=0.2):
    """A wide line and a thin one beside it, sharing a run."""
    return [(metal, 0, 0, run, width), (metal, 0, width + space, run, width + space + other)]


def test_wide_metal2_too_close_is_caught(tmp_path):
    layout, top = draw(tmp_path / "a.gds", lines(rules.METALS["Metal2"], 1.0, 0.22, 2.0))
    found = rules.wide_spacing(layout, top, rules.SPACING[1])
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.22)


def test_wide_metal2_at_its_space_is_clean(tmp_path):
    layout, top = draw(tmp_path / "a.gds", lines(rules.METALS["Metal2"], 1.0, 0.24, 2.0))
    assert rules.wide_spacing(layout, top, rules.SPACING[1]) == []


def test_narrow_line_or_short_run_is_not_judged(tmp_path):
    narrow = draw(tmp_path / "a.gds", lines(rules.METALS["Metal2"], 0.3, 0.22, 2.0))
    short = draw(tmp_path / "b.gds", lines(rules.METALS["Metal2"], 1.0, 0.22, 0.8))
    assert rules.wide_spacing(*narrow, rules.SPACING[1]) == []
    assert rules.wide_spacing(*short, rules.SPACING[1]) == []


def test_metal1_threshold_differs_from_metal2(tmp_path):
    # 0.35 um is wide on Metal1 (above 0.3) and not on Metal2 (0.39).
    shapes = lines(rules.METALS["Metal1"], 0.35, 0.2, 2.0) + lines(rules.METALS["Metal2"], 0.35, 0.2, 2.0)
    layout, top = draw(tmp_path / "a.gds", shapes)
    assert len(rules.wide_spacing(layout, top, rules.SPACING[0])) == 1
    assert rules.wide_spacing(layout, top, rules.SPACING[1]) == []


def test_huge_line_needs_0_6_um(tmp_path):
    layout, top = draw(tmp_path / "a.gds", lines(rules.METALS["Metal3"], 12.0, 0.5, 12.0))
    found = rules.wide_spacing(layout, top, rules.SPACING[2])
    assert [round(distance, 3) for distance, _, _ in found] == [0.5]


# MISSING OR GARBLED INPUT

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no layout"):
        rules.read(tmp_path / "absent.gds")


def test_garbled_layout_fails():
    with pytest.raises(rules.RuleError, match="can't read"):
        rules.read(CASES / "layout_garbled.txt")


def test_layout_without_active_fails(tmp_path):
    layout, top = draw(tmp_path / "a.gds", [(rules.METALS["Metal1"], 0, 0, 1, 1)])
    with pytest.raises(rules.RuleError, match="no active"):
        rules.latchup(layout, top)
