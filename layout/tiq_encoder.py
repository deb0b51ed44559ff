import re
from pathlib import Path

from layout.kit import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PIECE, VIA2, VIA_HALF, Cells, Pen, boxes,
                        devices_of, kit_library, new_layout, pcell, read_schematic, write)

SCHEMATIC = Path("spice/tiq_encoder.sp")
OUTPUT = Path("build/gds/tiq_encoder.gds")
TOP = "tiq_encoder"
MUX = "tiq_encoder_mux"
BUFFER = "tiq_encoder_buffer"

# The latch row hands q_k and qb_k down on Metal3 at these offsets in channel k. A mux whose
# selects are one latch's pair sits with its select columns on that pair, so those inputs
# run straight down to the gates.
PITCH = 8.0
TRUE_OFFSET = 1.0
COMPLEMENT_OFFSET = 3.0
SELECT_SPAN = COMPLEMENT_OFFSET - TRUE_OFFSET
WIDTH = 136.0

# select column of each mux, input column of each buffer
PLACES = {
    "xmux0_1": 17.0, "xmux0_5": 49.0, "xmux0_9": 81.0, "xmux0_13": 113.0,
    "xmux0_low": 33.0, "xmux1_low": 37.0, "xmux0_high": 97.0, "xmux1_high": 101.0,
    "xmux0": 61.0, "xmux1": 65.0, "xmux2": 69.0,
    "xbuffer3": 53.5, "xbuffer0": 58.0, "xbuffer1": 72.0, "xbuffer2": 76.0,
}

# Metal2 track of every net that joins more than one column, counted up from the cells
TRACKS = {
    "q1": 0, "q3": 0, "m0_5": 0, "q8": 0, "q9": 0, "q11": 0, "qb12": 0, "q13": 0, "q15": 0,
    "q2": 1, "q5": 1, "q7": 1, "m0": 1, "m2": 1, "m0_9": 1, "q14": 1,
    "m0_1": 2, "q6": 2, "qb8": 2, "q10": 2,
    "q4": 3, "q12": 3,
    "m0_low": 4, "m1": 4, "m0_13": 4,
    "qb4": 5, "m0_high": 5,
    "m1_low": 6, "m1_high": 6,
}

# floor plan (um), heights from the bottom edge
MARGIN = 0.5
TIE_HEIGHT = 1.0
SUBSTRATE_TIE = 0.15
GAP_MIDDLE = 3.4
GAP_HALF = 0.45
GATE_REACH = 0.4
LEVEL = 0.5
WELL_TIE_GAP = 0.9
TRACK_START = 5.5
TOP_MARGIN = 0.5
BUFFER_STEP = 1.1
PAD_LENGTH = 0.75
POLY_HALF = 0.15
CONTACT_HALF = 0.155


def input_column(port):
    match = re.fullmatch(r"(qb?)(\d+)", port)
    if not match:
        return None
    offset = COMPLEMENT_OFFSET if match.group(1) == "qb" else TRUE_OFFSET
    return PITCH * int(match.group(2)) + offset


class Encoder:
    def __init__(self):
        self.layout, self.top = new_layout(TOP)
        self.library = kit_library()
        self.pen = Pen(self.top)
        self.cells = Cells(self.layout, self.library)
        self.pins = {}

    def extent(self, spec, layer):
        return self.cells(spec).dbbox_per_layer(self.layout.layer(*layer))

    def height(self, spec):
        return self.extent(spec, ACTIV).height()

    def place(self, spec, x, above):
        # against the gap, strips and gate in the top cell's frame
        cell = self.cells(spec)
        y = GAP_MIDDLE + GAP_HALF if above else GAP_MIDDLE - GAP_HALF - self.height(spec)
        self.pen.place(cell, x, y)
        strips = [box.moved(x, y) for box in boxes(cell, METAL1)]
        gate = [box.moved(x, y) for box in boxes(cell, GATPOLY)][0]
        return strips, gate, self.extent(spec, ACTIV).moved(x, y)

    def pin(self, net, x, y, via=True):
        self.pins.setdefault(net, []).append((x, y, via))

    def gate_contact(self, gate, y, net, column):
        # poly out to the level, contact and via there, and a Metal2 bar to the column
        pen = self.pen
        x = gate.center().x
        pen.box(GATPOLY, gate.left, min(y, gate.bottom), gate.right, max(y, gate.top))
        pen.square(GATPOLY, x, y, POLY_HALF)
        pen.contact(x, y)
        pen.via1(x, y)
        pen.bar([x, column], y)
        self.pin(net, column, y)

    def data_stack(self, net, x, y):
        # Metal2 pads run upright, since the strips stand closer than two square pads need
        pen = self.pen
        pen.via1(x, y)
        pen.box(METAL2, x - 0.1, y - PAD_LENGTH / 2, x + 0.1, y + PAD_LENGTH / 2)
        self.pin(net, x, y)

    def mux(self, devices, nets, select):
        pen = self.pen
        zero_p, one_p = devices["xzero_p"], devices["xone_p"]
        zero_n, one_n = devices["xzero_n"], devices["xone_n"]
        assert zero_p.w == one_p.w and zero_n.w == one_n.w

        # the zero and one devices of each row share the y strip
        cell = self.cells(zero_p)
        strips = boxes(cell, METAL1)
        step = strips[1].center().x - strips[0].center().x
        span = self.extent(zero_p, ACTIV).width() + step
        origin = select + (SELECT_SPAN - span) / 2
        p_strips, s_top, p_row = self.place(zero_p, origin, True)
        _, sb_top, _ = self.place(one_p, origin + step, True)
        n_strips, sb_bottom, n_row = self.place(zero_n, origin, False)
        _, s_bottom, _ = self.place(one_n, origin + step, False)

        # zero, y and one straight across the gap
        p_strips = p_strips + [p_strips[1].moved(step, 0)]
        n_strips = n_strips + [n_strips[1].moved(step, 0)]
        for net, upper, lower in zip(("zero", "y", "one"), p_strips, n_strips):
            pen.box(METAL1, upper.left, lower.top, upper.right, upper.bottom)
            self.data_stack(nets[net], upper.center().x, GAP_MIDDLE)

        # selects: both p gates on one level above, the n gates cross on two levels below
        left, right = select, select + SELECT_SPAN
        above = p_row.top + GATE_REACH
        below = n_row.bottom - GATE_REACH
        self.gate_contact(s_top, above, nets["s"], left)
        self.gate_contact(sb_top, above, nets["sb"], right)
        self.gate_contact(sb_bottom, below, nets["sb"], right)
        self.gate_contact(s_bottom, below - LEVEL, nets["s"], left)

    def buffer(self, devices, nets, column, ties):
        pen = self.pen
        origin = column - boxes(self.cells(devices["xfirst_p"]), METAL1)[0].center().x
        mid = GAP_MIDDLE
        stages = []
        for index, stage in enumerate(("first", "last")):
            x = origin + index * BUFFER_STEP
            p_strips, p_gate, _ = self.place(devices[f"x{stage}_p"], x, True)
            n_strips, n_gate, _ = self.place(devices[f"x{stage}_n"], x, False)

            # sources out to the ties, drains joined across the gap
            pen.box(METAL1, p_strips[0].left, p_strips[0].top, p_strips[0].right, ties["vdd"])
            pen.box(METAL1, n_strips[0].left, ties["vss"], n_strips[0].right, n_strips[0].bottom)
            pen.box(METAL1, p_strips[1].left, n_strips[1].top, p_strips[1].right, p_strips[1].bottom)

            # gate across the gap, contacted beside it over the source strip
            pen.box(GATPOLY, p_gate.left, n_gate.top, p_gate.right, p_gate.bottom)
            contact = p_strips[0].center().x
            pen.box(GATPOLY, contact - POLY_HALF, mid - POLY_HALF, p_gate.right, mid + POLY_HALF)
            pen.contact(contact, mid)
            stages.append((contact, p_strips[1]))

        # input from the channel, the middle node over to the last gate, output down to the edge
        (first_gate, first_drain), (last_gate, last_drain) = stages
        pen.via1(first_gate, mid)
        pen.square(METAL2, first_gate, mid, 0.2)
        self.pin(nets["a"], first_gate, mid)
        pen.box(METAL1, first_drain.left, mid - CONTACT_HALF, last_gate + CONTACT_HALF, mid + CONTACT_HALF)
        self.data_stack(nets["y"], last_drain.center().x, mid)
        self.pin(nets["y"], last_drain.center().x, 0.0, via=False)

    def columns(self):
        pen = self.pen
        for net, pins in self.pins.items():
            xs = sorted({x for x, _, _ in pins})
            if len(xs) > 1:
                y = TRACK_START + LEVEL * TRACKS[net]
                pen.bar(xs, y)
                for x in xs:
                    self.pin(net, x, y)
            for x in xs:
                points = [(y, via) for px, y, via in pins if px == x]
                low = min(y - (VIA_HALF + 0.05 if via else 0) for y, via in points)
                high = max(y + (VIA_HALF + 0.05 if via else 0) for y, via in points)
                if high - low < PIECE:
                    low = high - PIECE
                pen.box(METAL3, x - 0.1, low, x + 0.1, high)
                for y, via in points:
                    if via:
                        pen.square(VIA2, x, y, VIA_HALF)

    def check_tracks(self):
        spans = {}
        for net, track in TRACKS.items():
            xs = [x for x, _, _ in self.pins[net]]
            spans.setdefault(track, []).append((min(xs), max(xs), net))
        for track, runs in spans.items():
            runs.sort()
            for (_, end, net), (start, _, other) in zip(runs, runs[1:]):
                assert start - end > 0.6, f"{net} and {other} meet on track {track}"


def build():
    encoder = Encoder()
    pen = encoder.pen
    subcircuits = read_schematic(SCHEMATIC)
    top = subcircuits[TOP]
    kinds = {MUX: devices_of(subcircuits, MUX), BUFFER: devices_of(subcircuits, BUFFER)}

    # heights of the rows, the well tie above the tallest p device
    p_devices = [spec for kind in kinds.values() for spec in kind.values() if spec.kind == "pmos"]
    p_high = GAP_MIDDLE + GAP_HALF + max(encoder.height(spec) for spec in p_devices)
    well_bottom = GAP_MIDDLE + GAP_HALF + encoder.extent(p_devices[0], NWELL).bottom
    well_tie = p_high + WELL_TIE_GAP
    top_edge = TRACK_START + LEVEL * max(TRACKS.values()) + TOP_MARGIN

    # ties and their labels
    length = WIDTH - 2 * MARGIN
    ntap = pcell(encoder.layout, encoder.library, "ntap1", w=f"{length:g}u", l=f"{TIE_HEIGHT:g}u")
    ptap = pcell(encoder.layout, encoder.library, "ptap1", w=f"{length:g}u", l=f"{TIE_HEIGHT:g}u")
    pen.tie(ntap, "vdd", MARGIN, well_tie)
    pen.tie(ptap, "vss", MARGIN, SUBSTRATE_TIE)
    ties = {"vdd": well_tie + TIE_HEIGHT / 2, "vss": SUBSTRATE_TIE + TIE_HEIGHT / 2}

    # the well spans the ntap's own well, end to end
    well = ntap.dbbox_per_layer(encoder.layout.layer(*NWELL))
    pen.box(NWELL, MARGIN + well.left, well_bottom, MARGIN + well.right, well_tie + well.top)

    # muxes and buffers
    for name, nodes, model, _ in top["instances"]:
        nets = dict(zip(subcircuits[model]["ports"], nodes))
        if model == MUX:
            encoder.mux(kinds[MUX], nets, PLACES[name])
        else:
            encoder.buffer(kinds[BUFFER], nets, PLACES[name], ties)

    # inputs from the latch row, outputs at the bottom edge
    labels = {}
    for port in top["ports"]:
        x = input_column(port)
        if x is not None:
            encoder.pin(port, x, top_edge, via=False)
            labels[port] = (x, top_edge - 0.2)
        elif port.startswith("b"):
            x = next(px for px, y, via in encoder.pins[port] if not via)
            labels[port] = (x, 0.2)
    encoder.check_tracks()
    encoder.columns()
    for port, (x, y) in labels.items():
        pen.label(METAL3, port, x, y)

    write(encoder.layout, OUTPUT)
    return encoder.layout


if __name__ == "__main__":
    build()
