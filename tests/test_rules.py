import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"

ACTIV, CONT, PSD, NWELL, METAL1 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, shapes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return result, figures


def check(tmp_path, shapes):
    result, figures = run(draw(tmp_path / "case.gds", shapes))
    assert result.returncode == 0, result.stderr
    return figures


# Substrate tie and N+ Activ

def tie(x0, y0, x1, y1):
    """P+ Activ with one contact under Metal1, in the middle of the box."""
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    return {
        ACTIV: [(x0, y0, x1, y1)],
        PSD: [(x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)],
        CONT: [(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)],
        METAL1: [(cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)],
    }


def add(shapes, layer, box):
    shapes.setdefault(layer, []).append(box)
    return shapes


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("reach, errors", [(19.5, 0), (20.5, 1)])
def test_lu_b_reach_beside_the_tie(tmp_path, side, reach, errors):
    # The tie spans x from 0 to 1, and the far edge of the N+ strip lies reach um from it
    strip = (6, 0, 1 + reach, 10) if side > 0 else (-reach, 0, -5, 10)
    shapes = add(tie(0, 0, 1, 10), ACTIV, strip)
    assert check(tmp_path, shapes)["lu_b_violations"] == errors


@pytest.mark.parametrize("reach, errors", [(19.5, 0), (20.5, 1)])
def test_lu_b_reach_is_round(tmp_path, reach, errors):
    # A small N+ square off the tie's corner, its far corner reach um away on the diagonal
    far = reach / 2 ** 0.5
    shapes = add(tie(-1, -1, 0, 0), ACTIV, (far - 0.5, far - 0.5, far, far))
    assert check(tmp_path, shapes)["lu_b_violations"] == errors


def test_lu_b_tie_without_metal_does_not_count(tmp_path):
    shapes = tie(0, 0, 1, 10)
    del shapes[METAL1]
    add(shapes, ACTIV, (3, 0, 4, 10))
    assert check(tmp_path, shapes)["lu_b_violations"] == 1


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = add(tie(0, 0, 1, 10), NWELL, (-1, -1, 2, 11))
    add(shapes, ACTIV, (3, 0, 4, 10))
    assert check(tmp_path, shapes)["lu_b_violations"] == 1


def test_lu_b_nwell_tie_is_not_judged(tmp_path):
    shapes = add(tie(0, 0, 1, 10), ACTIV, (40, 0, 41, 10))
    add(shapes, NWELL, (39, -1, 42, 11))
    assert check(tmp_path, shapes)["lu_b_violations"] == 0


def test_lu_b_counts_each_far_area(tmp_path):
    shapes = add(tie(0, 0, 1, 10), ACTIV, (30, 0, 31, 10))
    add(shapes, ACTIV, (-31, 0, -30, 10))
    result, figures = run(draw(tmp_path / "case.gds", shapes))
    assert figures["lu_b_violations"] == 2
    assert result.stdout.count("note: LU.b") == 2


# Wide-metal spacing

def pair(layer, wide, narrow, gap, run, side):
    """A wide line and a neighbour gap um away, left or right of it."""
    if side > 0:
        boxes = [(0, 0, wide, run), (wide + gap, 0, wide + gap + narrow, run)]
    else:
        boxes = [(0, 0, wide, run), (-gap - narrow, 0, -gap, run)]
    return {layer: boxes}


SIDES = pytest.mark.parametrize("side", [1, -1])


@SIDES
@pytest.mark.parametrize("gap, errors", [(0.23, 0), (0.21, 1)])
def test_metal1_wide_line(tmp_path, side, gap, errors):
    shapes = pair(METAL["Metal1"], 1.0, 0.2, gap, 5, side)
    assert check(tmp_path, shapes)["wide_metal_violations"] == errors


@SIDES
@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, errors", [(0.25, 0), (0.23, 1)])
def test_upper_metal_wide_line(tmp_path, side, name, gap, errors):
    shapes = pair(METAL[name], 1.0, 0.2, gap, 5, side)
    result, figures = run(draw(tmp_path / "case.gds", shapes))
    assert figures["wide_metal_violations"] == errors
    assert result.stdout.count(f" {name} space") == errors


@SIDES
@pytest.mark.parametrize("name", ["Metal1", "Metal2"])
@pytest.mark.parametrize("gap, errors", [(0.61, 0), (0.59, 1)])
def test_ten_micron_line(tmp_path, side, name, gap, errors):
    shapes = pair(METAL[name], 12, 1, gap, 20, side)
    assert check(tmp_path, shapes)["wide_metal_violations"] == errors


def test_ten_micron_rule_needs_the_long_run(tmp_path):
    shapes = pair(METAL["Metal1"], 12, 1, 0.59, 9, 1)
    assert check(tmp_path, shapes)["wide_metal_violations"] == 0


@SIDES
@pytest.mark.parametrize("gap, errors", [(5.1, 0), (4.9, 1)])
def test_topmetal2_wide_line(tmp_path, side, gap, errors):
    shapes = pair(METAL["TopMetal2"], 6, 2, gap, 60, side)
    assert check(tmp_path, shapes)["wide_metal_violations"] == errors


@pytest.mark.parametrize("name, width, gap", [
    ("Metal1", 0.25, 0.2), ("Metal1", 0.3, 0.2), ("Metal2", 0.39, 0.22),
    ("TopMetal2", 5.0, 4.0)])
def test_narrow_lines_at_the_wide_line_space(tmp_path, name, width, gap):
    shapes = pair(METAL[name], width, width, gap, 60, 1)
    assert check(tmp_path, shapes)["wide_metal_violations"] == 0


@SIDES
def test_short_run_does_not_count(tmp_path, side):
    shapes = pair(METAL["Metal1"], 1.0, 0.2, 0.21, 5, side)
    x0, _, x1, _ = shapes[METAL["Metal1"]][1]
    shapes[METAL["Metal1"]][1] = (x0, 2, x1, 2.9)
    assert check(tmp_path, shapes)["wide_metal_violations"] == 0


def test_two_wide_lines_make_one_violation(tmp_path):
    shapes = pair(METAL["Metal1"], 1.0, 1.0, 0.21, 5, 1)
    result, figures = run(draw(tmp_path / "case.gds", shapes))
    assert figures["wide_metal_violations"] == 1
    assert "note: M1.e Metal1 space 0.210 um" in result.stdout


# Inputs that must be refused

def refused(result, figures):
    return result.returncode != 0 and not figures and "rules.py:" in result.stderr


def test_missing_gds(tmp_path):
    assert refused(*run(tmp_path / "none.gds"))


def test_garbled_gds(tmp_path):
    good = draw(tmp_path / "good.gds", pair(METAL["Metal1"], 1.0, 0.2, 0.3, 5, 1))
    garbled = tmp_path / "garbled.gds"
    data = good.read_bytes()
    garbled.write_bytes(data[:40] + bytes(range(7, 250)) * 3)
    assert refused(*run(garbled))


def test_file_that_is_not_gds(tmp_path):
    text = tmp_path / "case.gds"
    text.write_text("* not a layout\n")
    assert refused(*run(text))


def test_gds_without_cells(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    assert refused(*run(empty))


def test_wrong_cell(tmp_path):
    gds = draw(tmp_path / "case.gds", pair(METAL["Metal1"], 1.0, 0.2, 0.3, 5, 1))
    assert refused(*run(gds, "nokit_cell"))
    assert run(gds, "TOP")[0].returncode == 0


def test_gds_without_rule_layers(tmp_path):
    gds = draw(tmp_path / "case.gds", {(235, 0): [(0, 0, 1, 1)]})
    assert refused(*run(gds))
