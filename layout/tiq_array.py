import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path("spice/tiq_array.sp")
OUTPUT = Path("build/gds/tiq_array.gds")
TOP = "tiq_array"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL3: (30, 25), METAL4: (50, 25)}

# The input pair sits in the outer row and reaches the vh bus by Metal1 stubs, so that the rest
# of a channel lines the bus and o1, o2, tb and t cross it in about 2.5 um.
# row along the bus: device of each half, left edge, drain strip
ROW = [("xpg", "xng", 1.1, 1), ("xkpg", "xkng", 2.4, 0), ("xp2", "xn2", 3.6, 1),
       ("xp3", "xn3", 4.8, 1), ("xp4", "xn4", 6.0, 1), ("xkp", "xkn", 7.2, 0)]
INPUT = {"pmos": "xpm", "nmos": "xnm"}
SUPPLY = {"pmos": "vdd", "nmos": "vss"}
TAP = {"pmos": "ntap1", "nmos": "ptap1"}

# bars and straps between the two rows, from the bus outward
LEVELS = {"pmos": ["kp", "vdd", "en_b", "en", "vh", "dp"],
          "nmos": ["kn", "vss", "en", "en_b", "vh", "dn"]}

# nets that cross the bus, each on its own Metal3 wire
WIRES = {"o1": 3.2, "o2": 4.6, "tb": 5.8, "t": 7.0}
RAILS = ("en", "en_b")

# exits of t and tb across the n half, apart from each other and from the supply strap
PORTS = {"tb": 5.2, "t": 7.0}
STRAP = 3.4
JOIN = 2.0

# floor plan (um), distances outward from the middle of the vh bus
PITCH = 8.0
MARGIN = 0.5
BUS_HALF = 0.3
ROW_TOP = 1.45
BAR = 0.35
GATE = 0.8
LEVEL = 0.5
BAR_LENGTH = 0.75  # shortest Metal2 or Metal3 piece above the minimum area
RAIL_HALF = 0.12
TIE_GAP = 0.6
TIE_HEIGHT = 1.0
WELL_EDGE = 0.75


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


@dataclass
class Column:
    name: str
    ports: dict
    devices: dict


def micrometres(text):
    scale = {"n": 1e-3, "u": 1.0}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_schematic(path):
    cards = []
    for line in path.read_text().splitlines():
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


def columns_of(subcircuits):
    columns = []
    for name, nodes, model, params in subcircuits[TOP]["instances"]:
        definition = subcircuits[model]
        values = definition["defaults"] | params
        devices = {}
        for device, (drain, gate, source, _), kind, sizes in definition["instances"]:
            size = {key: values[text.strip("{}")] if text.startswith("{") else text for key, text in sizes.items()}
            devices[device] = Device(f"{name}.{device}", kind.split("_")[-1], drain, gate, source,
                                     micrometres(size["w"]), micrometres(size["l"]), int(size["ng"]))
        columns.append(Column(name, dict(zip(definition["ports"], nodes)), devices))
    return columns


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


def pcell(layout, library, name, **params):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name),
                                       {key: str(value) for key, value in params.items()})
    return layout.cell(variant)


def boxes(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Pen:
    def __init__(self, cell, mirrored=False):
        self.cell = cell
        self.trans = db.DCplxTrans(1, 0, mirrored, 0, 0)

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
        self.square(VIA1, x, y, 0.095)

    def bar(self, xs, y):
        low, high = min(xs) - 0.145, max(xs) + 0.145
        grow = max(0.0, BAR_LENGTH - (high - low)) / 2
        self.box(METAL2, low - grow, y - 0.1, high + grow, y + 0.1)

    def rise(self, x, y):
        for layer in (METAL2, METAL3):
            self.box(layer, x - BAR_LENGTH / 2, y - 0.1, x + BAR_LENGTH / 2, y + 0.1)
        self.square(VIA2, x, y, 0.095)
        self.square(VIA3, x, y, 0.095)

    def stack(self, x, y):
        self.square(VIA1, x, y, 0.095)
        self.square(METAL2, x, y, 0.2)
        self.square(VIA2, x, y, 0.095)


def draw_device(pen, cell, device, x, top, drains, reach, points):
    height = cell.dbbox_per_layer(cell.layout().layer(*ACTIV)).height()
    middle = top + height / 2
    pen.place(cell, x, top)
    strips = [box.moved(x, top) for box in boxes(cell, METAL1)]
    fingers = [box.moved(x, top) for box in boxes(cell, GATPOLY)]

    # each strip straight out to its net's level, inward or outward
    outward = []
    for index, strip in enumerate(strips):
        net = device.drain if index in drains else device.source
        y = reach(net, False)
        pen.box(METAL1, strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))
        points.setdefault((net, y), []).append(strip.center().x)
        outward.append(y > middle)

    # gate strap at its level, the contact over a strip that leaves on the other side
    y = reach(device.gate, True)
    anchor = next(strip.center().x for strip, out in zip(strips, outward) if out != (y > middle))
    for finger in fingers:
        pen.box(GATPOLY, finger.left, min(y, finger.bottom), finger.right, max(y, finger.top))
    pen.box(GATPOLY, min(anchor - 0.15, fingers[0].left), y - 0.15, max(anchor + 0.15, fingers[-1].right), y + 0.15)
    pen.square(CONT, anchor, y, 0.08)
    pen.square(METAL1, anchor, y, 0.155)
    points.setdefault((device.gate, y), []).append(anchor)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    library = kit_library()
    columns = columns_of(read_schematic(SCHEMATIC))
    width = PITCH * len(columns)

    # kit devices, one variant for each size
    cells = {}
    for column in columns:
        for device in column.devices.values():
            key = (device.kind, device.w, device.l, device.ng)
            if key not in cells:
                cells[key] = pcell(layout, library, device.kind, w=f"{device.w:g}u", l=f"{device.l:g}u", ng=device.ng)

    def cell_of(device):
        return cells[(device.kind, device.w, device.l, device.ng)]

    def height(names):
        return max(cell_of(column.devices[name]).dbbox_per_layer(layout.layer(*ACTIV)).height()
                   for column in columns for name in names if name in column.devices)

    # levels of each half, the input row beyond them and the ties beyond that
    levels, input_top, tie, depth = {}, {}, {}, {}
    for kind, nets in LEVELS.items():
        depth[kind] = height([slot[kind == "nmos"] for slot in ROW])
        first = ROW_TOP + depth[kind] + BAR
        levels[kind] = {net: first + k * LEVEL for k, net in enumerate(nets)}
        input_top[kind] = levels[kind][nets[-1]] + BAR
        tie[kind] = input_top[kind] + height([INPUT[kind]]) + TIE_GAP

    # input bus, and one pSD strip over the p row, whose devices stand closer than its spacing
    pen = Pen(top)
    pen.box(METAL1, 0, -BUS_HALF, width, BUS_HALF)
    pen.label(METAL1, "vh", MARGIN, 0)
    pen.box(PSD, 0, ROW_TOP - 0.3, width, ROW_TOP + depth["pmos"] + 0.3)

    # ties, supply rails on Metal2 and enables on Metal4, across the array
    for kind in LEVELS:
        side = Pen(top, kind == "nmos")
        tap = pcell(layout, library, TAP[kind], w=f"{width - 2 * MARGIN:g}u", l=f"{TIE_HEIGHT:g}u")
        side.place(tap, MARGIN, tie[kind])
        side.label(METAL1, SUPPLY[kind], 2 * MARGIN, tie[kind] + TIE_HEIGHT / 2)
        y = levels[kind][SUPPLY[kind]]
        side.box(METAL2, 0, y - 0.15, width, y + 0.15)
        for net in RAILS:
            y = levels[kind][net]
            side.box(METAL4, 0, y - RAIL_HALF, width, y + RAIL_HALF)
            if kind == "pmos":
                pen.label(METAL4, net, MARGIN, y)

    # the halves of each enable joined at the array's ends
    for net, x in zip(RAILS, (JOIN, width - JOIN)):
        ends = [levels["pmos"][net], -levels["nmos"][net]]
        pen.box(METAL3, x - 0.1, min(ends) - 0.15, x + 0.1, max(ends) + 0.15)
        for y in ends:
            pen.square(VIA3, x, y, 0.095)

    # channels side by side
    ports = []
    for index, column in enumerate(columns):
        left = index * PITCH
        wires = {}
        for kind in LEVELS:
            side = Pen(top, kind == "nmos")
            supply, level = SUPPLY[kind], levels[kind]
            ties = tie[kind] + TIE_HEIGHT / 2
            points = {}

            def row_reach(net, gate):
                if net in WIRES:
                    return ROW_TOP - (GATE if gate else BAR)
                return level[net]

            def input_reach(net, gate):
                return ties if net == supply else level[net]

            device = column.devices[INPUT[kind]]
            cell = cell_of(device)
            strips = len(boxes(cell, METAL1))
            draw_device(side, cell, device, left + MARGIN, input_top[kind], range(1, strips, 2), input_reach, points)
            for slot in ROW:
                name = slot[kind == "nmos"]
                if name in column.devices:
                    device = column.devices[name]
                    draw_device(side, cell_of(device), device, left + slot[2], ROW_TOP, {slot[3]}, row_reach, points)

            # vias and bars at each level
            for (net, y), xs in points.items():
                if net == "vh":
                    for x in xs:
                        side.box(METAL1, x - 0.15, 0, x + 0.15, y)
                    continue
                if y == ties:
                    side.box(METAL1, min(xs) - 0.08, tie[kind] + 0.03, max(xs) + 0.08, tie[kind] + TIE_HEIGHT - 0.03)
                    continue
                for x in xs:
                    side.via1(x, y)
                if net in RAILS:
                    for x in xs:
                        side.rise(x, y)
                elif net in WIRES:
                    x = left + WIRES[net]
                    side.bar(xs + [x], y)
                    side.square(VIA2, x, y, 0.095)
                    wires.setdefault(net, []).append(side.real_y(y))
                elif net != supply:
                    side.bar(xs, y)

            # supply rail down to the ties
            if (supply, level[supply]) in points:
                x = left + STRAP
                side.square(VIA2, x, level[supply], 0.095)
                side.box(METAL3, x - 0.1, level[supply] - 0.15, x + 0.1, ties + 0.15)
                side.stack(x, ties)

        # wires across the bus, the ports on to the array's edge later
        for net, ys in wires.items():
            x = left + WIRES[net]
            pen.box(METAL3, x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)
            if net in PORTS:
                outlet = left + PORTS[net]
                pen.box(METAL3, min(x, outlet) - 0.1, min(ys) - 0.1, max(x, outlet) + 0.1, min(ys) + 0.1)
                ports.append((outlet, min(ys) + 0.1, column.ports[net]))

    # The well spans the devices' own wells, since a step of 10 nm at the end of the array
    # leaves a notch in the nBuLay that the deck derives from it.
    frame = top.dbbox()
    pen.box(NWELL, frame.left, WELL_EDGE, frame.right, tie["pmos"] + TIE_HEIGHT + 0.5)

    # t and tb reach the n side's edge for the latches
    edge = frame.bottom
    for x, high, name in ports:
        pen.box(METAL3, x - 0.1, edge, x + 0.1, high)
        pen.label(METAL3, name, x, edge + 0.1)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    return layout


if __name__ == "__main__":
    build()
