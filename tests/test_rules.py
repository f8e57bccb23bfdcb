import importlib.util
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout/rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    box(cell, METAL1, x + 0.2, y + 0.2, x + 0.8, y + 0.8)


def write(folder, draw):
    library = gdstk.Library()
    cell = library.new_cell("top")
    draw(cell)
    path = folder / "case.gds"
    library.write_gds(path)
    return path


def counts(path):
    return rules.check(path)


def one(found, word):
    (count,) = [count for rule, count in found.items() if rule.startswith(word)]
    return count


# latch-up tie distance

@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
def test_latchup_distance(tmp_path, gap, expected):
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 3, 0, 1 + gap, 1)

    found = counts(write(tmp_path, draw))
    assert one(found, "LU.b") == expected
    assert rules.main([str(tmp_path / "case.gds")]) == (1 if expected else 0)


def test_latchup_ignores_active_in_a_well(tmp_path):
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 30, 0, 32, 1)
        box(cell, NWELL, 29, -1, 33, 2)

    assert one(counts(write(tmp_path, draw)), "LU.b") == 0


def test_latchup_needs_a_contacted_tie(tmp_path):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 1, 1)
        box(cell, PSD, -0.1, -0.1, 1.1, 1.1)
        box(cell, METAL1, 0, 0, 1, 1)
        box(cell, ACTIV, 5, 0, 7, 1)

    assert one(counts(write(tmp_path, draw)), "LU.b") == 1


# wide-metal spacing: a wide line, then a narrow one beside it over a given run

def lines(layer, wide, space, run, narrow=0.2, length=None):
    length = length or run

    def draw(cell):
        tie(cell, -20, -20)
        box(cell, layer, 0, 0, wide, max(length, run))
        box(cell, layer, wide + space, 0, wide + space + narrow, run)

    return draw


@pytest.mark.parametrize("layer, word, wide, space, run, expected", [
    (METAL1, "Metal1 0.22", 0.5, 0.23, 5.0, 0),
    (METAL1, "Metal1 0.22", 0.5, 0.21, 5.0, 1),
    (METAL1, "Metal1 0.22", 0.3, 0.21, 5.0, 0),
    (METAL1, "Metal1 0.6", 12.0, 0.61, 12.0, 0),
    (METAL1, "Metal1 0.6", 12.0, 0.59, 12.0, 1),
    (METAL2, "Metal2 0.24", 0.5, 0.25, 5.0, 0),
    (METAL2, "Metal2 0.24", 0.5, 0.23, 5.0, 1),
    (METAL2, "Metal2 0.24", 0.5, 0.23, 0.9, 0),
    (METAL2, "Metal2 0.24", 0.38, 0.23, 5.0, 0),
    (METAL2, "Metal2 0.6", 11.0, 0.61, 11.0, 0),
    (METAL2, "Metal2 0.6", 11.0, 0.59, 11.0, 1),
    (METAL3, "Metal3 0.24", 0.5, 0.25, 5.0, 0),
    (METAL3, "Metal3 0.24", 0.5, 0.23, 5.0, 1),
    (METAL3, "Metal3 0.6", 11.0, 0.61, 11.0, 0),
    (METAL3, "Metal3 0.6", 11.0, 0.59, 11.0, 1),
    (METAL4, "Metal4 0.24", 0.5, 0.25, 5.0, 0),
    (METAL4, "Metal4 0.24", 0.5, 0.23, 5.0, 1),
    (METAL4, "Metal4 0.6", 11.0, 0.61, 11.0, 0),
    (METAL4, "Metal4 0.6", 11.0, 0.59, 11.0, 1),
    (METAL5, "Metal5 0.24", 0.5, 0.25, 1.2, 0),
    (METAL5, "Metal5 0.24", 0.5, 0.23, 1.2, 1),
    (METAL5, "Metal5 0.6", 11.0, 0.59, 9.0, 0),
    (METAL5, "Metal5 0.6", 11.0, 0.59, 11.0, 1),
    (TOPMETAL2, "TopMetal2 5", 6.0, 5.1, 60.0, 0),
    (TOPMETAL2, "TopMetal2 5", 6.0, 4.9, 60.0, 1),
    (TOPMETAL2, "TopMetal2 5", 6.0, 4.9, 40.0, 0),
])
def test_wide_spacing(tmp_path, layer, word, wide, space, run, expected):
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    found = counts(write(tmp_path, lines(layer, wide, space, run, narrow)))
    assert one(found, word) == expected
    assert sum(found.values()) == expected


def test_wide_spacing_on_either_side(tmp_path):
    def draw(cell):
        tie(cell, -20, -20)
        box(cell, METAL2, 0, 0, 0.2, 5)
        box(cell, METAL2, 0.43, 0, 1.43, 5)
        box(cell, METAL2, 1.66, 0, 1.86, 5)

    assert one(counts(write(tmp_path, draw)), "Metal2 0.24") == 2


# files that cannot be judged

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    assert rules.main([str(path)]) == 2


def test_truncated_file_fails(tmp_path):
    good = write(tmp_path, lambda cell: tie(cell, 0, 0))
    path = tmp_path / "cut.gds"
    path.write_bytes(good.read_bytes()[:200])
    assert rules.main([str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    assert rules.main([str(write(tmp_path, lambda cell: None))]) == 2


def test_no_active_fails(tmp_path):
    path = write(tmp_path, lambda cell: box(cell, METAL1, 0, 0, 1, 1))
    with pytest.raises(rules.Unreadable):
        rules.check(path)
