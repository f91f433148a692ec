import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import rules
from layout.kit import LAYER

ROOT = Path(__file__).resolve().parents[1]


def draw(folder, boxes, name="case"):
    """A one-cell GDS of (layer, x0, y0, x1, y1) boxes in um."""
    cell = gdstk.Cell(name)
    for layer, *corners in boxes:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def counts(path):
    return {rule: len(places) for rule, places in rules.measure(path).items()}


def only(failing=None):
    return {**dict.fromkeys(rules.RULES, 0), **(failing or {})}


def turned(boxes):
    return [(layer, y0, x0, y1, x1) for layer, x0, y0, x1, y1 in boxes]


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0, y0, x1, y1)]


# wide spacing

def beside(layer, width, gap, run, neighbour):
    """A line of this width with a narrower neighbour at gap over run."""
    return [(layer, 0, 0, width, run + 4), (layer, width + gap, 2, width + gap + neighbour, 2 + run)]


LIMITS = [
    # rule, layer, width, space, run, neighbour width
    ("M1.e", "Metal1", 0.30, 0.22, 1.0, 0.2),
    ("M1.f", "Metal1", 10.0, 0.60, 10.0, 0.5),
    ("M2.e", "Metal2", 0.39, 0.24, 1.0, 0.2),
    ("M3.e", "Metal3", 0.39, 0.24, 1.0, 0.2),
    ("M4.e", "Metal4", 0.39, 0.24, 1.0, 0.2),
    ("M5.e", "Metal5", 0.39, 0.24, 1.0, 0.2),
    ("M2.f", "Metal2", 10.0, 0.60, 10.0, 0.5),
    ("M3.f", "Metal3", 10.0, 0.60, 10.0, 0.5),
    ("M4.f", "Metal4", 10.0, 0.60, 10.0, 0.5),
    ("M5.f", "Metal5", 10.0, 0.60, 10.0, 0.5),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]

SIDES = [
    # width, space, run steps from each limit, then the violation count
    (+0.01, -0.01, +1, 1),
    (+0.01, +0.01, +1, 0),
    (-0.01, -0.01, +1, 0),
    (+0.01, -0.01, -0.01, 0),
    (+0.01, -0.01, +0.01, 1),
    (0, -0.01, +1, 0),
    (+0.01, 0, +1, 0),
    (+0.01, -0.01, 0, 0),
]


@pytest.mark.parametrize("rule, layer, width, space, run, neighbour", LIMITS)
@pytest.mark.parametrize("dw, ds, dr, n", SIDES)
@pytest.mark.parametrize("turn", [False, True])
def test_wide_spacing_limits(tmp_path, rule, layer, width, space, run, neighbour, dw, ds, dr, n, turn):
    boxes = beside(layer, width + dw, space + ds, run + dr, neighbour)
    path = draw(tmp_path, turned(boxes) if turn else boxes)
    assert counts(path) == only({rule: n})


def test_run_follows_a_jog(tmp_path):
    # two 0.6 um steps at 0.20 and 0.21 um make one 1.2 um run
    boxes = [("Metal1", 0, 0, 0.31, 4), ("Metal1", 0.51, 1, 0.71, 1.6), ("Metal1", 0.52, 1.6, 0.72, 2.2)]
    assert counts(draw(tmp_path, boxes)) == only({"M1.e": 1})


def test_notch_in_one_shape(tmp_path):
    # a U of wide metal around a 0.22 um slot
    boxes = [("Metal2", 0, 0, 0.5, 3), ("Metal2", 0.72, 0, 1.22, 3), ("Metal2", 0, -0.5, 1.22, 0)]
    assert counts(draw(tmp_path, boxes)) == only({"M2.e": 1})


def test_skew_metal_is_refused(tmp_path):
    cell = gdstk.Cell("case")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (0, 2)], *LAYER["Metal3"]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "case.gds")
    with pytest.raises(rules.GdsError, match="Manhattan"):
        rules.measure(tmp_path / "case.gds")


# latch-up

@pytest.mark.parametrize("far, n", [(19.9, 0), (20.1, 1)])
def test_every_part_of_nplus_within_reach(tmp_path, far, n):
    # the strip starts inside the reach, only its far end decides
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", 1 + 10, 0, 1 + far, 1)])
    assert counts(path) == only({"LU.b": n})


@pytest.mark.parametrize("far, n", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("angle", [22.5, 45])
def test_reach_is_round(tmp_path, far, n, angle):
    # far corner of the N+ square this far from the tie corner
    x = 1 + round(far * math.cos(math.radians(angle)), 3)
    y = 1 + round(far * math.sin(math.radians(angle)), 3)
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", x - 0.5, y - 0.5, x, y)])
    assert counts(path) == only({"LU.b": n})


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("Activ", 30, 0, 31, 1), ("NWell", 29, -1, 32, 2)]
    assert counts(draw(tmp_path, boxes)) == only()


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 6, 1)]
    assert counts(draw(tmp_path, boxes)) == only({"LU.b": 1})


# files

def test_clean_file_passes(tmp_path, capsys):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", 3, 0, 4, 1), ("Metal1", 0, 0, 2, 2)])
    assert rules.main([str(path)]) == 0
    assert len(capsys.readouterr().out.splitlines()) == len(rules.RULES)


@pytest.mark.parametrize("order", [1, -1])
def test_two_faults_in_either_order(tmp_path, capsys, order):
    first = beside("Metal2", 0.4, 0.23, 2, 0.2)
    second = [(layer, x0 + 50, y0 + 30, x1 + 50, y1 + 30) for layer, x0, y0, x1, y1 in first]
    path = draw(tmp_path, (first + second)[::order])
    assert rules.measure(path)["M2.e"] == [(0.515, 3.0), (50.515, 33.0)]
    assert rules.main([str(path)]) == 1
    assert f"{path} M2.e 2 violations at (0.515, 3.000) (50.515, 33.000)" in capsys.readouterr().out


def no_cell(folder):
    gdstk.Library().write_gds(folder / "case.gds")


def no_shapes(folder):
    library = gdstk.Library()
    library.new_cell("case")
    library.write_gds(folder / "case.gds")


def two_tops(folder):
    library = gdstk.Library()
    library.new_cell("one").add(gdstk.rectangle((0, 0), (1, 1)))
    library.new_cell("two").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(folder / "case.gds")


@pytest.mark.parametrize("make", [
    lambda folder: None,
    lambda folder: (folder / "case.gds").write_bytes(b""),
    lambda folder: (folder / "case.gds").write_bytes(b"\x00\x06\x00\x02\x02X" + b"garbled" * 40),
    no_cell,
    no_shapes,
    two_tops,
], ids=["missing", "empty", "garbled", "no cell", "no shapes", "two tops"])
def test_bad_file_fails(tmp_path, capsys, make):
    make(tmp_path)
    good = draw(tmp_path, [("Metal1", 0, 0, 1, 1)], name="good")
    assert rules.main([str(tmp_path / "case.gds"), str(good)]) != 0
    assert "case.gds: " in capsys.readouterr().err


def test_command_without_files_fails():
    done = subprocess.run([sys.executable, "-m", "layout.rules"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
