from dataclasses import dataclass
from pathlib import Path

from layout.kit import (ACTIV, CONT, GATPOLY, Device, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA2, VIA3, VIA_HALF, Pen,
                        boxes, kit_library, micrometres, new_layout, pcell, read_schematic, write)

SCHEMATIC = Path("spice/tiq_array.sp")
OUTPUT = Path("build/gds/tiq_array.gds")
TOP = "tiq_array"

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
RAIL_HALF = 0.12
TIE_GAP = 0.6
TIE_HEIGHT = 1.0
WELL_EDGE = 0.75


@dataclass
class Column:
    name: str
    ports: dict
    devices: dict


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
    layout, top = new_layout(TOP)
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
            pen.square(VIA3, x, y, VIA_HALF)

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
                    side.square(VIA2, x, y, VIA_HALF)
                    wires.setdefault(net, []).append(side.real_y(y))
                elif net != supply:
                    side.bar(xs, y)

            # supply rail down to the ties
            if (supply, level[supply]) in points:
                x = left + STRAP
                side.square(VIA2, x, level[supply], VIA_HALF)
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

    write(layout, OUTPUT)
    return layout


if __name__ == "__main__":
    build()
