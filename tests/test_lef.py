import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.kit import METAL1, METAL2, METAL3, METAL4, TEXT, TOPMETAL2
from layout.lef import PINS, LefError, Schematic, abstract, gate_area

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TABLE = {"a": ("INPUT", "SIGNAL"), "y": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}

# drawn shapes in um
PIN_A = [(1.0, 2.0, 6.0, 2.4), (5.6, 2.4, 6.0, 5.0)]
PIN_Y = (10.0, 3.0, 12.5, 3.3)
PIN_VSS = (0.5, 7.0, 13.0, 7.4)
PIN_VDD = (0.0, 9.0, 14.0, 12.0)
LOOSE_METAL1 = (0.5, 0.5, 3.5, 1.1)
LOOSE_METAL2 = (8.0, 1.0, 9.0, 6.5)
CHILD_METAL1 = (0.0, 0.0, 1.2, 0.3)
CHILD_AT = (2.0, 4.0)
WELL = (-0.5, -0.4, 4.0, 1.5)
SLANTED = [(4.0, 4.0), (7.0, 4.0), (7.0, 6.0), (6.0, 7.0), (4.0, 7.0)]
LABELS = [("a", METAL2, 1.2, 2.2), ("y", METAL3, 12.4, 3.15), ("vss", METAL1, 0.5, 7.2), ("vdd", TOPMETAL2, 7.0, 10.5)]


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.DBox(*box).to_itype(0.001))
    return found.merged()


def draw(path, labels=LABELS, slanted=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("lef_top"), layout.create_cell("lef_child")

    def box(cell, layer, shape):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*shape))

    for shape in PIN_A:
        box(top, METAL2, shape)
    box(top, METAL3, PIN_Y)
    box(top, METAL1, PIN_VSS)
    box(top, TOPMETAL2, PIN_VDD)
    box(top, METAL1, LOOSE_METAL1)
    box(top, METAL2, LOOSE_METAL2)
    box(top, (31, 0), WELL)
    top.shapes(layout.layer(63, 0)).insert(db.DText("pmos", 1.0, 0.8))
    if slanted:
        top.shapes(layout.layer(*METAL4)).insert(db.DPolygon([db.DPoint(*point) for point in SLANTED]))

    # a subcell's labels are no pins
    box(child, METAL1, CHILD_METAL1)
    child.shapes(layout.layer(*TEXT[METAL1])).insert(db.DText("sub!", 0.5, 0.15))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*CHILD_AT)))

    for text, layer, x, y in labels:
        top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def parse(text):
    """The one macro of a LEF: its statements, pins and obstructions, with shapes as regions in nm."""
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    macro = {"pins": {}, "obs": {}}
    at = words.index("MACRO") + 2
    pin = shapes = layer = None
    while True:
        word = words[at]
        if word == "END" and shapes is not None:
            shapes, at = None, at + 1
        elif word == "END" and pin is not None:
            pin, at = None, at + 2
        elif word == "END":
            return macro
        elif word == "PIN":
            pin = macro["pins"][words[at + 1]] = {"shapes": {}}
            at += 2
        elif word in ("PORT", "OBS"):
            shapes, at = pin["shapes"] if word == "PORT" else macro["obs"], at + 1
        else:
            end = words.index(";", at)
            rest, at = words[at + 1:end], end + 1
            if shapes is not None and word == "LAYER":
                layer = rest[0]
            elif shapes is not None:
                numbers = [float(part) for part in rest]
                points = [db.DPoint(x, y) for x, y in zip(numbers[::2], numbers[1::2])]
                shape = db.DBox(*points) if word == "RECT" else db.DPolygon(points)
                assert (word, len(points) > 2) in (("RECT", False), ("POLYGON", True)), f"{word} {rest}"
                shapes.setdefault(layer, db.Region()).insert(shape.to_itype(0.001))
            else:
                (pin if pin is not None else macro)[word] = rest


@pytest.fixture
def lef(tmp_path):
    return parse(abstract(draw(tmp_path / "lef_top.gds"), CASES / "lef_top.sp", {"lef_top": TABLE}))


def test_header_and_size(lef, tmp_path):
    text = abstract(draw(tmp_path / "lef_top.gds"), CASES / "lef_top.sp", {"lef_top": TABLE})
    assert text.startswith("VERSION 5.8 ;")
    assert "DATABASE MICRONS 1000 ;" in text
    assert lef["CLASS"] == ["BLOCK"]
    assert lef["FOREIGN"][0] == "lef_top"
    assert lef["SYMMETRY"] == ["X", "Y"]
    assert [float(value) for value in lef["ORIGIN"]] == [0.5, 0.4]
    width, _, height = lef["SIZE"]
    assert (float(width), float(height)) == (14.5, 12.4)


def test_pins_cover_their_polygons(lef):
    assert list(lef["pins"]) == ["a", "y", "vdd", "vss"]
    expected = {"a": {"Metal2": PIN_A}, "y": {"Metal3": [PIN_Y]}, "vdd": {"TopMetal2": [PIN_VDD]},
                "vss": {"Metal1": [PIN_VSS]}}
    for name, layers in expected.items():
        shapes = lef["pins"][name]["shapes"]
        assert set(shapes) == set(layers)
        for layer, boxes in layers.items():
            assert (shapes[layer] ^ region(boxes)).is_empty(), f"{name} on {layer}"


def test_wrong_pin_shapes_are_told_apart(lef):
    drawn = region(PIN_A)
    written = lef["pins"]["a"]["shapes"]["Metal2"]
    doubled = written.transformed(db.ICplxTrans(2.0))
    swapped = written.transformed(db.Trans(db.Trans.M45))
    assert not (doubled ^ drawn).is_empty()
    assert not (swapped ^ drawn).is_empty()


def test_direction_and_use(lef):
    for name, (direction, use) in TABLE.items():
        assert lef["pins"][name]["DIRECTION"] == [direction]
        assert lef["pins"][name]["USE"] == [use]


def test_obstructions(lef):
    child = region([CHILD_METAL1]).transformed(db.Trans(db.Vector(2000, 4000)))
    assert set(lef["obs"]) == {"Metal1", "Metal2"}
    assert (lef["obs"]["Metal1"] ^ (region([LOOSE_METAL1]) + child).merged()).is_empty()
    assert (lef["obs"]["Metal2"] ^ region([LOOSE_METAL2])).is_empty()
    assert (lef["obs"]["Metal2"] & region(PIN_A)).is_empty()
    assert (lef["obs"]["Metal1"] & region([PIN_VSS])).is_empty()


def test_slanted_metal(tmp_path):
    lef = parse(abstract(draw(tmp_path / "lef_top.gds", slanted=True), CASES / "lef_top.sp", {"lef_top": TABLE}))
    drawn = db.Region(db.DPolygon([db.DPoint(*point) for point in SLANTED]).to_itype(0.001))
    assert (lef["obs"]["Metal4"] ^ drawn).is_empty()


def test_gate_area(lef):
    assert float(lef["pins"]["a"]["ANTENNAGATEAREA"][0]) == pytest.approx(3.33, abs=1e-9)
    for name in ("y", "vdd", "vss"):
        assert "ANTENNAGATEAREA" not in lef["pins"][name]


def test_gate_area_of_the_converter():
    schematic = Schematic(ROOT / "spice/tiq_adc.sp")
    assert sorted(PINS["tiq_adc"]) == sorted(schematic["tiq_adc"]["ports"])
    expected = {"smp": 0.39, "stb": 0.39, "fast": 0.117}
    for net, area in expected.items():
        assert gate_area(schematic, "tiq_adc", net) == pytest.approx(area, abs=1e-9)


def test_garbled_deck():
    with pytest.raises(LefError, match="cannot evaluate"):
        gate_area(Schematic(CASES / "lef_garbled.sp"), "lef_top", "a")


@pytest.mark.parametrize("labels, message", [
    ([*LABELS[:3], ("vdd", TOPMETAL2, 20.0, 10.5)], "lies on no TopMetal2"),
    (LABELS[1:], "no label for the ports a"),
    ([*LABELS, ("z", METAL2, 8.5, 3.0)], "the labels z .* are no ports"),
])
def test_bad_labels(tmp_path, labels, message):
    with pytest.raises(LefError, match=message):
        abstract(draw(tmp_path / "lef_top.gds", labels), CASES / "lef_top.sp", {"lef_top": TABLE})


def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="no such GDS"):
        abstract(tmp_path / "none.gds", CASES / "lef_top.sp", {"lef_top": TABLE})
    command = [sys.executable, "-m", "layout.lef", str(tmp_path / "none.gds"), str(tmp_path / "none.lef")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert not (tmp_path / "none.lef").exists()
