# ==============================================================================
# test_layout_rules.py : LU.b and wide-metal spacing on small layouts
# ==============================================================================
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

LAYERS = rules.kit_layers()


def write(path, shapes):
    """One top cell holding (layer name, x0, y0, x1, y1) rectangles."""
    cell = gdstk.Cell("top")
    for name, x0, y0, x1, y1 in shapes:
        layer, datatype = LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def faults(tmp_path, shapes):
    return rules.check(write(tmp_path / "case.gds", shapes), LAYERS)


def tie(x, y):
    return [("Activ.drawing", x, y, x + 1, y + 1), ("pSD.drawing", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def lines(metal, width, gap, run, second_width=None):
    """Two parallel lines, the first width wide, gap apart over run."""
    other = width if second_width is None else second_width
    return [(f"{metal}.drawing", 0, 0, run, width), (f"{metal}.drawing", 0, width + gap, run, width + gap + other)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("distance, caught", [(25, True), (21, True), (19, False), (5, False)])
def test_tie_distance(tmp_path, distance, caught):
    shapes = tie(0, 0) + [("Activ.drawing", 1 + distance, 0, 2 + distance, 1)]
    found = faults(tmp_path, shapes)
    assert bool(found) == caught, found
    assert all(fault.startswith("LU.b") for fault in found)


def test_tie_distance_every_part(tmp_path):
    # the near end is 5 um from the tie, the far end 25 um
    found = faults(tmp_path, tie(0, 0) + [("Activ.drawing", 6, 0, 26, 1)])
    assert len(found) == 1 and found[0].startswith("LU.b")


def test_tie_distance_ignores_n_well(tmp_path):
    shapes = tie(0, 0) + [("Activ.drawing", 26, 0, 27, 1), ("NWell.drawing", 24, -2, 29, 3)]
    assert faults(tmp_path, shapes) == []


def test_tie_in_n_well_is_no_substrate_tie(tmp_path):
    shapes = tie(0, 0) + [("NWell.drawing", -2, -2, 3, 3), ("Activ.drawing", 6, 0, 7, 1)]
    assert len(faults(tmp_path, shapes)) == 1


def test_no_tie_at_all(tmp_path):
    assert len(faults(tmp_path, [("Activ.drawing", 0, 0, 1, 1)])) == 1


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("metal, width, gap, run, caught", [
    ("Metal2", 11, 0.3, 12, True),      # 0.6 um rule, width and run past 10 um
    ("Metal2", 11, 0.62, 12, False),
    ("Metal2", 11, 0.3, 9, False),      # run under 10 um, 0.24 um is enough
    ("Metal2", 9, 0.3, 12, False),      # width under 10 um
    ("Metal2", 0.5, 0.22, 2, True),     # 0.24 um rule
    ("Metal2", 0.5, 0.26, 2, False),
    ("Metal2", 0.41, 0.22, 2, True),    # just wider than 0.39 um
    ("Metal2", 0.37, 0.22, 2, False),
    ("Metal2", 0.5, 0.22, 1.1, True),   # run just above 1 um
    ("Metal2", 0.5, 0.22, 0.9, False),
    ("Metal4", 0.5, 0.22, 2, True),
    ("Metal5", 11, 0.5, 12, True),
    ("Metal1", 0.35, 0.2, 2, True),     # 0.22 um rule
    ("Metal1", 0.35, 0.23, 2, False),
    ("Metal1", 0.28, 0.2, 2, False),    # not wider than 0.3 um
    ("Metal1", 11, 0.5, 12, True),      # 0.6 um rule on Metal1
    ("TopMetal2", 6, 4.9, 60, True),    # 5 um rule
    ("TopMetal2", 6, 5.1, 60, False),
    ("TopMetal2", 6, 4.9, 45, False),   # run under 50 um
    ("TopMetal2", 4.8, 4.9, 60, False),
])
def test_wide_spacing(tmp_path, metal, width, gap, run, caught):
    found = faults(tmp_path, lines(metal, width, gap, run))
    assert bool(found) == caught, found
    assert all(fault.startswith(f"{metal} wide spacing") for fault in found)


def test_wide_spacing_to_a_narrow_line(tmp_path):
    assert len(faults(tmp_path, lines("Metal3", 0.5, 0.22, 3, second_width=0.2))) == 1


def test_wide_spacing_ignores_metal_it_touches(tmp_path):
    # a narrow strap leaving a wide rail at right angles is no spacing
    shapes = [("Metal4.drawing", 0, 0, 20, 0.6), ("Metal4.drawing", 5, 0.6, 5.3, 10)]
    assert faults(tmp_path, shapes) == []


def test_known_good_layout(tmp_path):
    shapes = tie(0, 0) + [("Activ.drawing", 3, 0, 10, 5)]
    shapes += lines("Metal2", 11, 0.62, 12) + [(name, x0, y0 + 40, x1, y1 + 40)
                                               for name, x0, y0, x1, y1 in lines("Metal1", 0.35, 0.23, 5)]
    assert faults(tmp_path, shapes) == []


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) != 0
    assert "no such file" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rules.main([str(path)]) != 0
    assert "rules:" in capsys.readouterr().err


def test_empty_layout_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    assert rules.main([str(path)]) != 0


def test_violation_sets_exit_status(tmp_path, capsys):
    path = write(tmp_path / "bad.gds", tie(0, 0) + [("Activ.drawing", 26, 0, 27, 1)])
    assert rules.main([str(path)]) == 1
    assert "1 violations" in capsys.readouterr().out
