import klayout.db as db
import pytest

from layout import rules

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def drawn(tmp_path, shapes):
    """Write a one-cell GDS from (layer, left, bottom, right, top) in um and return its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return str(path)


def found(path):
    violations, farthest, _ = rules.check(path)
    return sorted({rule for rule, *_ in violations}), farthest


def tie(x, y=0.0):
    return [(ACTIV, x, y, x + 0.78, y + 0.78), (PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)]


def test_diffusion_near_a_tie_passes(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1), *tie(15)])
    assert found(path) == ([], pytest.approx(15, abs=0.1))


def test_diffusion_far_from_a_tie_fails(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1), *tie(25)])
    rules_hit, farthest = found(path)
    assert rules_hit == ["LU.b"]
    assert farthest == pytest.approx(25, abs=0.1)


def test_far_end_of_a_long_diffusion_fails(tmp_path):
    # the strip touches the tie's reach, but its far end lies 29 um away
    path = drawn(tmp_path, [(ACTIV, 0, 0, 30, 0.5), *tie(-1)])
    rules_hit, farthest = found(path)
    assert rules_hit == ["LU.b"]
    assert farthest == pytest.approx(30.2, abs=0.2)


def test_diffusion_in_a_well_needs_no_tie(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1), (NWELL, -0.5, -0.5, 1.5, 1.5), *tie(40)])
    assert found(path)[0] == []


def test_layout_without_tie_fails(tmp_path):
    assert found(drawn(tmp_path, [(ACTIV, 0, 0, 1, 1)]))[0] == ["LU.b"]


def lines(layer, wide, narrow, space, run):
    return [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]


@pytest.mark.parametrize("metal, wide, narrow, bad, good, run, rule", [
    ("M1", 0.5, 0.16, 0.2, 0.22, 2.0, "M1.e"),
    ("M2", 0.5, 0.2, 0.22, 0.24, 2.0, "M2.e"),
    ("M3", 0.5, 0.2, 0.22, 0.24, 2.0, "M3.e"),
    ("M5", 0.5, 0.2, 0.22, 0.24, 2.0, "M5.e"),
    ("M4", 11.0, 0.2, 0.5, 0.6, 12.0, "M4.f"),
    ("TM2", 6.0, 2.0, 4.0, 5.0, 60.0, "TM2.bR"),
])
def test_wide_line_spacing(tmp_path, metal, wide, narrow, bad, good, run, rule):
    layer = METALS[metal]
    assert rule in found(drawn(tmp_path, lines(layer, wide, narrow, bad, run)))[0]
    assert found(drawn(tmp_path, lines(layer, wide, narrow, good, run)))[0] == []


def test_short_run_or_narrow_lines_pass(tmp_path):
    assert found(drawn(tmp_path, lines(METALS["M2"], 0.5, 0.2, 0.22, 0.9)))[0] == []
    assert found(drawn(tmp_path, lines(METALS["M2"], 0.39, 0.2, 0.22, 5.0)))[0] == []
    assert found(drawn(tmp_path, lines(METALS["TM2"], 6.0, 2.0, 4.0, 40.0)))[0] == []


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        rules.check(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        rules.check(str(garbled))
