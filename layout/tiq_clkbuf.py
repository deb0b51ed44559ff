from layout.kit import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PIECE, PSD, VIA2, VIA_HALF, Cells, Pen, boxes,
                        devices_of, kit_library, new_layout, pcell, read_schematic, write)

SCHEMATIC = "spice/tiq_clkbuf.sp"
OUTPUT = "build/gds/tiq_clkbuf.gds"
TOP = "tiq_clkbuf"

# one inverter a column, nMOS under pMOS, in the order of the signal
COLUMNS = [("xsmp_c_n", "xsmp_c_p"), ("xsmp_in_n", "xsmp_in_p"), ("xsmp_t_n", "xsmp_t_p"),
           ("xen_b_1_n", "xen_b_1_p"), ("xen_b_2_n", "xen_b_2_p"), ("xen_b_n", "xen_b_p"),
           ("xen_1_n", "xen_1_p"), ("xen_n", "xen_p"), ("xdelay_n", "xdelay_p"), (None, "xdelay_c"),
           ("xen_w_1_n", "xen_w_1_p"), ("xen_w_2_n", "xen_w_2_p"), ("xen_w_n", "xen_w_p")]

# Metal3 track of each net, nets whose spans do not overlap sharing one
TRACKS = {"smp": 0, "en_b_1": 0, "en_1": 0, "en_d": 0, "en_w_2": 0,
          "stb": 1, "en_w_1": 1,
          "smp_b": 2, "en_b_2": 2, "en": 2,
          "smp_c": 3, "smp_t": 4, "en_b": 5, "en_w": 6}
INPUTS = ("smp", "stb")
OUTPUTS = ("smp_t", "smp_c", "en", "en_b", "en_w")

# floor plan (um), from the bottom edge; one pSD strip over the p row, whose devices stand closer
# than its spacing
TIE_HEIGHT = 1.0
N_TOP = 4.6
N_GATE = 5.0
JOIN = 5.5
P_GATE = 6.0
P_BOTTOM = 6.4
P_ROW = 4.0
TIE_GAP = 0.6
TRACK_FIRST = 1.9
TRACK_PITCH = 0.5
COLUMN_GAP = 0.6
MARGIN = 0.4
GATE_X = 0.15  # over the left source strip, which leaves toward the rail


def riser(pen, x, y, track):
    pen.via1(x, y)
    low, high = min(y, track), max(y, track)
    pen.box(METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    pen.square(VIA2, x, track, VIA_HALF)


def draw_half(pen, cell, device, x, bottom, supply_y, gate_y):
    pen.place(cell, x, bottom)
    strips = [box.moved(x, bottom) for box in boxes(cell, METAL1)]
    fingers = [box.moved(x, bottom) for box in boxes(cell, GATPOLY)]
    drains = []

    # outer strips to the rail, the others to the join
    for index, strip in enumerate(strips):
        if device.drain == device.source or index % 2 == 0:
            pen.box(METAL1, strip.left, min(strip.bottom, supply_y), strip.right, max(strip.top, supply_y))
        else:
            pen.box(METAL1, strip.left, min(strip.bottom, JOIN - 0.1), strip.right, max(strip.top, JOIN + 0.1))
            drains.append(strip.center().x)

    # gate strap toward the join, its contact over the left strip
    for finger in fingers:
        pen.box(GATPOLY, finger.left, min(finger.bottom, gate_y), finger.right, max(finger.top, gate_y))
    pen.box(GATPOLY, x + GATE_X - 0.15, gate_y - 0.15, fingers[-1].right, gate_y + 0.15)
    pen.contact(x + GATE_X, gate_y)
    return drains


def build():
    layout, top = new_layout(TOP)
    library = kit_library()
    devices = devices_of(read_schematic(SCHEMATIC), TOP)
    pen = Pen(top)
    cells = Cells(layout, library)

    def activ(name):
        return cells(devices[name]).dbbox_per_layer(layout.layer(*ACTIV))

    tracks = {net: TRACK_FIRST + TRACK_PITCH * index for net, index in TRACKS.items()}
    n_tie = 0.0
    p_tie = P_BOTTOM + P_ROW + TIE_GAP
    points = {}

    # columns left to right, each an inverter with its input on the left and its output on the right
    x = MARGIN
    for n_name, p_name in COLUMNS:
        names = [name for name in (n_name, p_name) if name]
        drains = []
        if n_name:
            drains += draw_half(pen, cells(devices[n_name]), devices[n_name], x, N_TOP - activ(n_name).height(),
                                n_tie + TIE_HEIGHT / 2, N_GATE)
        drains += draw_half(pen, cells(devices[p_name]), devices[p_name], x, P_BOTTOM, p_tie + TIE_HEIGHT / 2, P_GATE)

        # input joins the two gate contacts, output joins the drains
        pen.box(METAL1, x + GATE_X - 0.1, N_GATE if n_name else JOIN - 0.15, x + GATE_X + 0.1, P_GATE)
        gate = devices[p_name].gate
        points.setdefault(gate, []).append(x + GATE_X)
        if drains:
            pen.box(METAL1, min(drains) - 0.08, JOIN - 0.1, max(drains) + 0.08, JOIN + 0.1)
            output = devices[p_name].drain
            points.setdefault(output, []).append(min(drains))

        x += max(activ(name).width() for name in names) + COLUMN_GAP
    width = x - COLUMN_GAP + MARGIN

    # each net up or down to its track, the track along the row, pins at the edges
    for net, xs in points.items():
        for point in xs:
            riser(pen, point, JOIN, tracks[net])
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if net in INPUTS:
            low = 0.0
            pen.label(METAL3, net, 0.1, tracks[net])
        if net in OUTPUTS:
            high = width
            pen.label(METAL3, net, width - 0.1, tracks[net])
            low = min(low, high - PIECE)
        pen.box(METAL3, low, tracks[net] - 0.1, high, tracks[net] + 0.1)

    # ties along the row
    tap = pcell(layout, library, "ptap1", w=f"{width:g}u", l=f"{TIE_HEIGHT:g}u")
    pen.place(tap, 0, n_tie)
    pen.label(METAL1, "vss", 0.5, n_tie + TIE_HEIGHT / 2)
    tap = pcell(layout, library, "ntap1", w=f"{width:g}u", l=f"{TIE_HEIGHT:g}u")
    pen.place(tap, 0, p_tie)
    pen.label(METAL1, "vdd", 0.5, p_tie + TIE_HEIGHT / 2)
    pen.box(PSD, 0, P_BOTTOM - 0.3, width, P_BOTTOM + P_ROW + 0.3)
    pen.box(NWELL, -0.24, P_GATE - 0.1, width + 0.24, p_tie + TIE_HEIGHT + 0.24)

    write(layout, OUTPUT)
    return layout


if __name__ == "__main__":
    build()
