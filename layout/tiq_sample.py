from pathlib import Path

from layout.kit import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, TOPVIA1,
                        VIA2, VIA3, VIA4, VIA_HALF, Cells, Pen, boxes, devices_of, kit_library, micrometres,
                        new_layout, pcell, read_schematic, write)

SCHEMATIC = Path("spice/tiq_sample.sp")
OUTPUT = Path("build/gds/tiq_sample.gds")
TOP = "tiq_sample"

# columns from left to right, the p device above the middle and the n device below it
LOGIC = [("xfast_b_p", "xfast_b_n"), ("xwide_c_p2", "xwide_c_n2"), ("xwide_c_p1", "xwide_c_n1"),
         ("xwide_t_p2", "xwide_t_n2"), ("xwide_t_p1", "xwide_t_n1")]
SWITCH = [("xswitch_p", "xswitch_n"), ("xdummy_p", "xdummy_n"), ("xwide_p", "xwide_n"),
          ("xwide_dummy_p", "xwide_dummy_n")]
SUPPLY = {"pmos": "vdd", "nmos": "vss"}
TAP = {"pmos": "ntap1", "nmos": "ptap1"}

# bars on Metal2: drains and sources between the middle and the rows, gates beyond the rows
DRAIN_LEVELS = {"pmos": ["vh", "vin", "wide_t", "wide_c", "fast_b", "wide_t_s"],
                "nmos": ["vh", "vin", "wide_t", "wide_c", "fast_b", "wide_c_s"]}
GATE_LEVELS = ["smp_t", "smp_c", "wide_t", "wide_c", "fast_b", "fast"]

# the side whose bar runs out to the left edge as the port
PORTS = {"vin": ("pmos", "drain"), "smp_t": ("pmos", "gate"), "smp_c": ("pmos", "gate"), "fast": ("nmos", "gate")}

# Metal3 wires that join each net's bars on both sides, in the gap after the column with that index
JOINS = {"fast": 0, "fast_b": 2, "wide_c": 1, "smp_t": 3, "smp_c": 5, "wide_t": 4, "vin": 6}

# floor plan (um), distances outward from the middle of the section
MARGIN = 0.6
GAP = 0.8
LEVEL = 0.5
FIRST_LEVEL = 0.6
BAR = 0.45
TIE_GAP = 0.6
TIE_HEIGHT = 1.0
WELL_EDGE = 0.3
STUB_HALF = 0.3
STACK_GAP = 1.0
BANK_GAP = 2.0

# hold capacitor bank: plates stacked on one Metal5 sheet, joined on the left by TopMetal1
# The plates stand 1.7 um apart, since the kit's PCell draws TopMetal1 to the plate's edge and TM1.b
# asks 1.64 um between the plates' TopMetal1.
BANK_WIDTH = 136.0
PLATE_SPACE = 1.7
PLATE_MARGIN = 0.6
SPINE = (0.4, 2.4)
PLATE_LEFT = 3.0

# the bank's top edge meets the array's, whose bus lies this far below it
ARRAY_BUS_BELOW_TOP = 13.34
TM1_HALF = 1.0


def plates_of(subcircuits):
    return [(micrometres(params["w"]), micrometres(params["l"]))
            for _, _, model, params in subcircuits[TOP]["instances"] if model == "cap_cmim"]


def strip_nets(device, count):
    # sources on the even strips, drains on the odd ones
    return [device.drain if index % 2 else device.source for index in range(count)]


def stack(pen, x, y, top_pad):
    pen.via1(x, y)
    for metal, via in ((METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
        pen.square(metal, x, y, 0.2)
        pen.square(via, x, y, VIA_HALF)
    pen.square(METAL5, x, y, 0.31)
    if top_pad:
        pen.square(TOPVIA1, x, y, 0.21)
        pen.square(TOPMETAL1, x, y, TM1_HALF)


def build():
    layout, top = new_layout(TOP)
    library = kit_library()
    subcircuits = read_schematic(SCHEMATIC)
    devices, plates = devices_of(subcircuits, TOP), plates_of(subcircuits)
    cell_of = Cells(layout, library)

    def active(device):
        return cell_of(device).dbbox_per_layer(layout.layer(*ACTIV))

    # bank height first, since the section's middle sits where the array's bus will be
    plate_w, plate_l = plates[0]
    if abs(plate_w + PLATE_LEFT + PLATE_MARGIN - BANK_WIDTH) > 1e-6 or len(set(plates)) != 1:
        raise ValueError(f"the plates in {SCHEMATIC} do not fill a bank {BANK_WIDTH:g} um wide")
    bank_height = len(plates) * plate_l + (len(plates) - 1) * PLATE_SPACE + 2 * PLATE_MARGIN
    middle = bank_height - ARRAY_BUS_BELOW_TOP

    # column positions
    columns = LOGIC + SWITCH
    lefts, x = [], MARGIN
    for pair in columns:
        lefts.append(x)
        x += max(active(devices[name]).width() for name in pair) + GAP
    gaps = [left - GAP / 2 for left in lefts[1:]] + [x - GAP / 2]
    vh_x = x + STACK_GAP
    bank_x = vh_x + BANK_GAP

    # levels of each side
    drain_y = {kind: {net: FIRST_LEVEL + k * LEVEL for k, net in enumerate(nets)}
               for kind, nets in DRAIN_LEVELS.items()}
    row = FIRST_LEVEL + (len(DRAIN_LEVELS["pmos"]) - 1) * LEVEL + BAR
    depth = max(active(device).height() for device in devices.values())
    gate_y = {net: row + depth + BAR + k * LEVEL for k, net in enumerate(GATE_LEVELS)}
    tie = gate_y[GATE_LEVELS[-1]] + 0.15 + TIE_GAP

    pens = {"pmos": Pen(top, False, 0, middle), "nmos": Pen(top, True, 0, middle)}
    pen = pens["pmos"]

    # ties along each side, the n well over the p side
    for kind, side in pens.items():
        edge = 0.3 if kind == "pmos" else 0.05
        tap = pcell(layout, library, TAP[kind], w=f"{vh_x - 2 * edge:g}u", l=f"{TIE_HEIGHT:g}u")
        side.place(tap, edge, tie)
        rail = boxes(tap, METAL1)[0]
        side.box(METAL1, 0, tie + rail.bottom, edge + rail.left + 0.3, tie + rail.top)
        side.label(METAL1, SUPPLY[kind], 0.1, tie + TIE_HEIGHT / 2)
    pen.box(NWELL, 0, WELL_EDGE, vh_x, tie + TIE_HEIGHT + 0.3)
    pen.box(PSD, MARGIN - 0.2, row - 0.3, lefts[-1] + active(devices[SWITCH[-1][0]]).width() + 0.2,
            row + depth + 0.3)

    # devices, each strip to its bar inward, each gate to its bar outward
    points = {}
    for left, pair in zip(lefts, columns):
        for name in pair:
            device = devices[name]
            side = pens[device.kind]
            cell = cell_of(device)
            side.place(cell, left, row)
            strips = [box.moved(left, row) for box in boxes(cell, METAL1)]
            fingers = [box.moved(left, row) for box in boxes(cell, GATPOLY)]
            nets = strip_nets(device, len(strips))
            supply = SUPPLY[device.kind]

            for strip, net in zip(strips, nets):
                if net == supply:
                    side.box(METAL1, strip.left, strip.bottom, strip.right, tie + 0.5)
                    continue
                y = drain_y[device.kind][net]
                side.box(METAL1, strip.left, y - 0.145, strip.right, strip.top)
                points.setdefault((device.kind, "drain", net), []).append(strip.center().x)

            # gate contact over the last strip that stays inside
            y = gate_y[device.gate]
            anchor = [strip.center().x for strip, net in zip(strips, nets) if net != supply][-1]
            for finger in fingers:
                side.box(GATPOLY, finger.left, finger.bottom, finger.right, y + 0.15)
            side.box(GATPOLY, min(anchor - 0.15, fingers[0].left), y - 0.15,
                     max(anchor + 0.15, fingers[-1].right), y + 0.15)
            side.contact(anchor, y)
            points.setdefault((device.kind, "gate", device.gate), []).append(anchor)

    # bars, joined across the middle on Metal3, ports out to the left edge
    joins = {net: gaps[index] for net, index in JOINS.items()}
    joins["vh"] = vh_x
    ends = {}
    for (kind, level, net), xs in points.items():
        side = pens[kind]
        y = drain_y[kind][net] if level == "drain" else gate_y[net]
        for x in xs:
            side.via1(x, y)
        reach = xs + ([joins[net]] if net in joins else [])
        if PORTS.get(net) == (kind, level):
            side.box(METAL2, 0, y - 0.1, max(reach) + 0.145, y + 0.1)
            side.label(METAL2, net, 0.1, y)
        else:
            side.bar(reach, y)
        if net in joins:
            side.square(VIA2, joins[net], y, VIA_HALF)
            ends.setdefault(net, []).append(side.real_y(y))
    plain = Pen(top)
    for net, ys in ends.items():
        x = joins[net]
        plain.box(METAL3, x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)

    # vh stub where the array's bus will meet it, and the stack up to TopMetal1
    plain.box(METAL1, vh_x - 0.2, middle - STUB_HALF, bank_x, middle + STUB_HALF)
    plain.label(METAL1, "vh", bank_x - 0.1, middle)
    stack(plain, vh_x, middle, top_pad=True)
    plain.box(TOPMETAL1, vh_x - TM1_HALF, middle - TM1_HALF, bank_x + SPINE[1], middle + TM1_HALF)

    # vss up to the bank's bottom plates from the right end of the substrate tie
    tie_y = middle - tie - TIE_HEIGHT / 2
    vss_x = vh_x - 0.6
    stack(plain, vss_x, tie_y, top_pad=False)
    plain.box(METAL5, vss_x - 0.31, tie_y - 0.4, bank_x, tie_y + 0.4)

    # bank of plates, vh on TopMetal1 from the left
    plate = pcell(layout, library, "cmim", w=f"{plate_w:g}u", l=f"{plate_l:g}u")
    finger = boxes(plate, TOPMETAL1)[0]
    plain.box(METAL5, bank_x, 0, bank_x + BANK_WIDTH, bank_height)
    reach = []
    for index in range(len(plates)):
        y = PLATE_MARGIN + index * (plate_l + PLATE_SPACE)
        plain.place(plate, bank_x + PLATE_LEFT, y)
        plain.box(TOPMETAL1, bank_x + SPINE[0], y + finger.bottom, bank_x + PLATE_LEFT + 1.0, y + finger.top)
        reach += [y + finger.bottom, y + finger.top]
    plain.box(TOPMETAL1, bank_x + SPINE[0], min(reach), bank_x + SPINE[1], max(reach))

    write(layout, OUTPUT)
    return layout


if __name__ == "__main__":
    build()
