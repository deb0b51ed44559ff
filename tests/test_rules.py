import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
TOPMETAL2 = (134, 0)
METALN = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
CUT_LAYERS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
              "TopVia1": (125, 0), "TopVia2": (133, 0)}
METAL_LAYERS = {"Metal1": METAL1, **{f"Metal{level}": layer for level, layer in METALN.items()},
                "TopMetal1": (126, 0), "TopMetal2": TOPMETAL2}


def draw(path, shapes, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "layout.rules", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


def counts(output):
    found = {}
    for line in output.splitlines():
        if " violations = " in line:
            rule, count = line.split(" violations = ")
            found[rule] = int(count)
    return found


def lu_b(path):
    layout, cell = rules.load(str(path))
    return rules.lu_b(layout, cell)


def spacing(path, rule):
    layout, cell = rules.load(str(path))
    _, metal, space, width, run = next(entry for entry in rules.WIDE_RULES if entry[0] == rule)
    return rules.wide_spacing(layout, cell, metal, space, width, run)


def tie(x=0.0):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2))]


# LU.b

def test_lu_b_nplus_just_inside_reach_passes(tmp_path):
    path = draw(tmp_path / "near.gds", tie() + [(ACTIV, (5, 0, 1 + 19.99, 1))])
    assert lu_b(path) == []


def test_lu_b_far_end_of_nplus_fails(tmp_path):
    path = draw(tmp_path / "far.gds", tie() + [(ACTIV, (5, 0, 1 + 20.5, 1))])
    boxes = lu_b(path)
    assert len(boxes) == 1
    assert boxes[0].left == pytest.approx(21.0, abs=0.01)
    assert boxes[0].right == pytest.approx(21.5, abs=0.01)


def test_lu_b_without_ties_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", [(ACTIV, (0, 0, 2, 1))])
    assert len(lu_b(path)) == 1


def test_lu_b_tap_needs_psd(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (5, 0, 10, 1))]
    path = draw(tmp_path / "no_psd.gds", shapes)
    assert len(lu_b(path)) == 2


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie() + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 10, 1))]
    path = draw(tmp_path / "nwell_tie.gds", shapes)
    assert len(lu_b(path)) == 1


def test_lu_b_ignores_nplus_in_nwell_and_pwell_block(tmp_path):
    shapes = tie() + [
        (NWELL, (40, -1, 50, 2)), (ACTIV, (41, 0, 49, 1)),
        (PWELL_BLOCK, (60, -1, 70, 2)), (ACTIV, (61, 0, 69, 1)),
    ]
    path = draw(tmp_path / "wells.gds", shapes)
    assert lu_b(path) == []


def test_lu_b_cli_reports_location(tmp_path):
    path = draw(tmp_path / "far.gds", tie() + [(ACTIV, (5, 0, 1 + 20.5, 1))])
    result = run_cli(path)
    assert result.returncode == 1
    assert counts(result.stdout)["LU.b"] == 1
    assert "LU.b at (21.000, 0.000) to (21.500, 1.000) um" in result.stdout


# M1.e and M1.f

def wide_and_narrow(layer, wide, gap, length, narrow=0.2):
    return [(layer, (0, 0, wide, length)), (layer, (wide + gap, 0, wide + gap + narrow, length))]


def test_m1_e_at_limit_passes(tmp_path):
    path = draw(tmp_path / "m1.gds", wide_and_narrow(METAL1, 0.5, 0.22, 5))
    assert spacing(path, "M1.e") == []


def test_m1_e_below_limit_fails(tmp_path):
    path = draw(tmp_path / "m1.gds", wide_and_narrow(METAL1, 0.5, 0.21, 5))
    boxes = spacing(path, "M1.e")
    assert len(boxes) == 1
    assert boxes[0].width() == pytest.approx(0.21)


def test_m1_e_narrow_lines_not_flagged(tmp_path):
    path = draw(tmp_path / "m1.gds", wide_and_narrow(METAL1, 0.3, 0.18, 5, narrow=0.3))
    assert spacing(path, "M1.e") == []


def test_m1_e_just_wide_line_flagged(tmp_path):
    path = draw(tmp_path / "m1.gds", wide_and_narrow(METAL1, 0.31, 0.18, 5))
    assert len(spacing(path, "M1.e")) == 1


def test_m1_e_needs_run_above_one_micron(tmp_path):
    short = draw(tmp_path / "short.gds", wide_and_narrow(METAL1, 0.5, 0.21, 1.0))
    long = draw(tmp_path / "long.gds", wide_and_narrow(METAL1, 0.5, 0.21, 1.1))
    assert spacing(short, "M1.e") == []
    assert len(spacing(long, "M1.e")) == 1


def test_m1_e_two_wide_lines_counted_once(tmp_path):
    path = draw(tmp_path / "m1.gds", wide_and_narrow(METAL1, 0.5, 0.21, 5, narrow=0.5))
    assert len(spacing(path, "M1.e")) == 1


def test_m1_f_limits(tmp_path):
    at_limit = draw(tmp_path / "at.gds", wide_and_narrow(METAL1, 10.5, 0.6, 12))
    below = draw(tmp_path / "below.gds", wide_and_narrow(METAL1, 10.5, 0.59, 12))
    not_wide = draw(tmp_path / "narrow.gds", wide_and_narrow(METAL1, 10.0, 0.59, 12))
    assert spacing(at_limit, "M1.f") == []
    assert len(spacing(below, "M1.f")) == 1
    assert spacing(below, "M1.e") == []
    assert spacing(not_wide, "M1.f") == []


# Mn.e and Mn.f on Metal2 to Metal5

@pytest.mark.parametrize("level", sorted(METALN))
def test_mn_e_limits(tmp_path, level):
    layer = METALN[level]
    at_limit = draw(tmp_path / "at.gds", wide_and_narrow(layer, 0.4, 0.24, 5))
    below = draw(tmp_path / "below.gds", wide_and_narrow(layer, 0.4, 0.23, 5))
    not_wide = draw(tmp_path / "narrow.gds", wide_and_narrow(layer, 0.39, 0.23, 5))
    assert spacing(at_limit, f"M{level}.e") == []
    assert len(spacing(below, f"M{level}.e")) == 1
    assert spacing(not_wide, f"M{level}.e") == []


@pytest.mark.parametrize("level", sorted(METALN))
def test_mn_e_cli_names_the_level(tmp_path, level):
    path = draw(tmp_path / "below.gds", wide_and_narrow(METALN[level], 0.4, 0.23, 5))
    result = run_cli(path)
    assert result.returncode == 1
    found = counts(result.stdout)
    assert {rule for rule, count in found.items() if count} == {f"M{level}.e"}


@pytest.mark.parametrize("level", sorted(METALN))
def test_mn_f_limits(tmp_path, level):
    layer = METALN[level]
    at_limit = draw(tmp_path / "at.gds", wide_and_narrow(layer, 10.5, 0.6, 12))
    below = draw(tmp_path / "below.gds", wide_and_narrow(layer, 10.5, 0.59, 12))
    short = draw(tmp_path / "short.gds", wide_and_narrow(layer, 10.5, 0.59, 10))
    not_wide = draw(tmp_path / "narrow.gds", wide_and_narrow(layer, 10.0, 0.59, 12))
    assert spacing(at_limit, f"M{level}.f") == []
    assert len(spacing(below, f"M{level}.f")) == 1
    assert spacing(short, f"M{level}.f") == []
    assert spacing(not_wide, f"M{level}.f") == []


# TM2.bR

def test_tm2_br_limits(tmp_path):
    at_limit = draw(tmp_path / "at.gds", wide_and_narrow(TOPMETAL2, 6, 5.0, 60, narrow=2))
    below = draw(tmp_path / "below.gds", wide_and_narrow(TOPMETAL2, 6, 4.9, 60, narrow=2))
    short = draw(tmp_path / "short.gds", wide_and_narrow(TOPMETAL2, 6, 4.9, 50, narrow=2))
    not_wide = draw(tmp_path / "narrow.gds", wide_and_narrow(TOPMETAL2, 5, 4.9, 60, narrow=2))
    assert spacing(at_limit, "TM2.bR") == []
    assert len(spacing(below, "TM2.bR")) == 1
    assert spacing(short, "TM2.bR") == []
    assert spacing(not_wide, "TM2.bR") == []


def test_tm2_br_exempt_under_inductor(tmp_path):
    shapes = wide_and_narrow(TOPMETAL2, 6, 4.9, 60, narrow=2) + [(IND, (-1, -1, 7, 61))]
    path = draw(tmp_path / "ind.gds", shapes)
    assert spacing(path, "TM2.bR") == []


# cuts outside their metals

def outside(path, rule):
    layout, cell = rules.load(str(path))
    _, cut, metal = next(entry for entry in rules.CUT_RULES if entry[0] == rule)
    return rules.cut_outside(layout, cell, cut, metal)


def topvia1_on_strip(strip_left):
    """A TopVia1 at (11, 83.61) under a TopMetal1 pad, on a Metal5 strip that starts at strip_left."""
    return [(CUT_LAYERS["TopVia1"], (10.79, 83.40, 11.21, 83.82)),
            (METAL_LAYERS["TopMetal1"], (10.0, 82.61, 12.0, 84.61)),
            (METALN[5], (strip_left, 83.21, 23.5, 84.01))]


def test_topvia1_half_off_its_metal5_strip_fails(tmp_path):
    path = draw(tmp_path / "strip.gds", topvia1_on_strip(11.0))
    boxes = outside(path, "TV1.c")
    assert len(boxes) == 1
    assert (boxes[0].left, boxes[0].bottom) == pytest.approx((10.79, 83.40))
    assert (boxes[0].right, boxes[0].top) == pytest.approx((11.0, 83.82))
    assert outside(path, "TV1.d") == []


def test_topvia1_on_the_strip_under_the_pad_passes(tmp_path):
    path = draw(tmp_path / "strip.gds", topvia1_on_strip(10.5))
    assert outside(path, "TV1.c") == []
    assert outside(path, "TV1.d") == []


def test_cut_on_two_abutting_pieces_of_metal_passes(tmp_path):
    shapes = [(CUT_LAYERS["Via1"], (0, 0, 0.19, 0.19)), (METAL1, (-0.1, -0.1, 0.1, 0.3)),
              (METAL1, (0.1, -0.1, 0.3, 0.3)), (METALN[2], (-0.1, -0.1, 0.3, 0.3))]
    path = draw(tmp_path / "abut.gds", shapes)
    assert outside(path, "V1.c") == []


def test_cut_clear_of_its_metal_is_flagged_whole(tmp_path):
    shapes = [(CUT_LAYERS["Via1"], (0, 0, 0.19, 0.19)), (METAL1, (1, 0, 2, 1)), (METALN[2], (-0.1, -0.1, 0.3, 0.3))]
    boxes = outside(draw(tmp_path / "clear.gds", shapes), "V1.c")
    assert len(boxes) == 1
    assert boxes[0].width() == pytest.approx(0.19) and boxes[0].height() == pytest.approx(0.19)


def test_cut_of_a_subcell_is_checked(tmp_path):
    path = tmp_path / "nested.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("CHILD")
    child.shapes(layout.layer(*CUT_LAYERS["Via2"])).insert(db.DBox(0, 0, 0.19, 0.19))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 5))))
    top.shapes(layout.layer(*METALN[2])).insert(db.DBox(4.9, 4.9, 5.1, 5.3))
    top.shapes(layout.layer(*METALN[3])).insert(db.DBox(4.9, 4.9, 5.3, 5.3))
    layout.write(str(path))
    boxes = outside(path, "V2.c")
    assert len(boxes) == 1
    assert (boxes[0].left, boxes[0].right) == pytest.approx((5.1, 5.19))
    assert outside(path, "M3.c") == []


@pytest.mark.parametrize("rule, cut, metal", rules.CUT_RULES)
def test_each_cut_rule_names_its_own_metal(tmp_path, rule, cut, metal):
    # the cut sits whole in its other metal and half off this one, so only this rule fires
    box = (0, 0, 0.4, 0.4)
    shapes = [(CUT_LAYERS[cut], box), (METAL_LAYERS[metal], (0.2, -0.2, 1.0, 0.6))]
    shapes += [(METAL_LAYERS[other], (-0.5, -0.5, 0.9, 0.9))
               for _, other_cut, other in rules.CUT_RULES if other_cut == cut and other != metal]
    result = run_cli(draw(tmp_path / "half.gds", shapes))
    assert result.returncode == 1
    found = counts(result.stdout)
    assert {name for name, count in found.items() if count} == {rule}
    assert found[rule] == 1
    assert f"{rule} at (0.000, 0.000) to (0.200, 0.400) um" in result.stdout


def test_via_off_the_lower_and_the_upper_metal_in_turn(tmp_path):
    cut = (CUT_LAYERS["Via1"], (0, 0, 0.19, 0.19))
    whole, half = (-0.1, -0.1, 0.3, 0.3), (0.1, -0.1, 0.3, 0.3)
    lower_off = draw(tmp_path / "lower.gds", [cut, (METAL1, half), (METALN[2], whole)])
    upper_off = draw(tmp_path / "upper.gds", [cut, (METAL1, whole), (METALN[2], half)])
    assert len(outside(lower_off, "V1.c")) == 1 and outside(lower_off, "M2.c") == []
    assert outside(upper_off, "V1.c") == [] and len(outside(upper_off, "M2.c")) == 1


def test_cuts_alone_are_checked(tmp_path):
    result = run_cli(draw(tmp_path / "cuts.gds", [(CUT_LAYERS["Via4"], (0, 0, 0.19, 0.19))]))
    assert result.returncode == 1
    found = counts(result.stdout)
    assert found["V4.c"] == 1 and found["M5.c"] == 1


# command line

def test_clean_layout_exits_zero(tmp_path):
    shapes = tie() + [(ACTIV, (5, 0, 10, 1))] + wide_and_narrow(METAL1, 0.5, 0.22, 5)
    result = run_cli(draw(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    found = counts(result.stdout)
    assert set(found) == {entry[0] for entry in rules.WIDE_RULES + rules.CUT_RULES} | {"LU.b"}
    assert not any(found.values())


def test_metal_only_layout_notes_missing_nplus(tmp_path):
    result = run_cli(draw(tmp_path / "metal.gds", wide_and_narrow(METAL1, 0.5, 0.22, 5)))
    assert result.returncode == 0
    assert "note: no N+ active" in result.stdout


def test_missing_file_exits_two(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_garbled_file_exits_two(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n" * 20)
    result = run_cli(path)
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_empty_file_exits_two(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run_cli(path).returncode == 2


def test_layout_without_checked_layers_exits_two(tmp_path):
    result = run_cli(draw(tmp_path / "other.gds", [((99, 0), (0, 0, 1, 1))]))
    assert result.returncode == 2


def test_no_top_cell_exits_two(tmp_path):
    path = tmp_path / "no_cells.gds"
    layout = db.Layout()
    layout.write(str(path))
    assert run_cli(path).returncode == 2


def test_top_cell_choice(tmp_path):
    path = tmp_path / "two_tops.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in (("GOOD", 0.22), ("BAD", 0.21)):
        cell = layout.create_cell(name)
        for layer, box in wide_and_narrow(METAL1, 0.5, gap, 5):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    assert run_cli(path).returncode == 2
    assert run_cli(path, "--top", "GOOD").returncode == 0
    assert run_cli(path, "--top", "BAD").returncode == 1
    assert run_cli(path, "--top", "NONE").returncode == 2
