import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

# shortest Metal2 or Metal3 piece 0.2 um wide above the minimum area
PIECE = 0.75
VIA_HALF = 0.095

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    ng: int


def micrometres(text):
    scale = {"n": 1e-3, "u": 1.0}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_schematic(path):
    cards = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)

    subcircuits, body = {}, None
    for card in cards:
        words = card.split()
        nodes = [word for word in words if "=" not in word]
        params = dict(word.split("=") for word in words if "=" in word)
        if words[0] == ".subckt":
            body = subcircuits[words[1]] = {"ports": nodes[2:], "defaults": params, "instances": []}
        elif words[0] == ".ends":
            body = None
        else:
            body["instances"].append((nodes[0], nodes[1:-1], nodes[-1], params))
    return subcircuits


def devices_of(subcircuits, name):
    """The MOS devices of one subcircuit by instance name, sizes in um."""
    devices = {}
    for device, nodes, model, params in subcircuits[name]["instances"]:
        if model in MOS:
            drain, gate, source, _ = nodes
            devices[device] = Device(device, model.split("_")[-1], drain, gate, source, micrometres(params["w"]),
                                     micrometres(params["l"]), int(params["ng"]))
    return devices


def kit_library():
    klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(klayout), str(klayout / "pycell4klayout-api/source/python")]
    # The kit writes each PCell module, preprocessed, to one fixed name in the temporary folder and
    # deletes it after loading, so two builds at once remove each other's file. Each build gets a
    # folder of its own.
    with tempfile.TemporaryDirectory(prefix="tiq_pcells_") as folder:
        shared, tempfile.tempdir = tempfile.tempdir, folder
        try:
            import sg13g2_pycell_lib  # noqa: F401, registers the kit's SG13_dev library
        finally:
            tempfile.tempdir = shared
    return db.Library.library_by_name("SG13_dev")


def new_layout(top):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top)


def write(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def pcell(layout, library, name, **params):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name),
                                       {key: str(value) for key, value in params.items()})
    return layout.cell(variant)


class Cells:
    """One PCell variant for each device kind and size."""

    def __init__(self, layout, library):
        self.layout, self.library, self.variants = layout, library, {}

    def __call__(self, device):
        key = (device.kind, device.w, device.l, device.ng)
        if key not in self.variants:
            self.variants[key] = pcell(self.layout, self.library, device.kind, w=f"{device.w:g}u",
                                       l=f"{device.l:g}u", ng=device.ng)
        return self.variants[key]


def labels(cell):
    """(text, metal, point in um) of each pin label drawn in the cell itself, not in its subcells."""
    layout = cell.layout()
    found = []
    for metal, text in TEXT.items():
        index = layout.find_layer(*text)
        if index is not None:
            found += [(shape.text_string, metal, db.DPoint(shape.dtext.x, shape.dtext.y))
                      for shape in cell.shapes(index).each(db.Shapes.STexts)]
    return found


def boxes(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Pen:
    def __init__(self, cell, mirrored=False, x=0.0, y=0.0, axis=None):
        self.cell = cell
        if axis is None:
            self.trans = db.DCplxTrans(1, 0, mirrored, x, y)
        else:
            # a left-right mirror about the vertical line x = axis
            self.trans = db.DCplxTrans(1, 180, True, 2 * axis, 0)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.cell.layout().layer(*layer)).insert(self.trans * db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def real_y(self, y):
        return (self.trans * db.DPoint(0, y)).y

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DCplxTrans(x, y)))

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.cell.layout().layer(*TEXT[layer])).insert(db.DText(text, point.x, point.y))

    def via1(self, x, y):
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square(VIA1, x, y, VIA_HALF)

    def bar(self, xs, y):
        low, high = min(xs) - 0.145, max(xs) + 0.145
        grow = max(0.0, PIECE - (high - low)) / 2
        self.box(METAL2, low - grow, y - 0.1, high + grow, y + 0.1)

    def rise(self, x, y):
        for layer in (METAL2, METAL3):
            self.box(layer, x - PIECE / 2, y - 0.1, x + PIECE / 2, y + 0.1)
        self.square(VIA2, x, y, VIA_HALF)
        self.square(VIA3, x, y, VIA_HALF)

    def stack(self, x, y):
        self.square(VIA1, x, y, VIA_HALF)
        self.square(METAL2, x, y, 0.2)
        self.square(VIA2, x, y, VIA_HALF)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.08)
        self.square(METAL1, x, y, 0.155)

    def tie(self, tap, net, x, y):
        self.place(tap, x, y)
        frame = tap.dbbox()
        self.label(METAL1, net, x + frame.center().x, y + frame.center().y)
