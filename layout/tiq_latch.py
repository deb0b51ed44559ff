from pathlib import Path

import klayout.db as db

from layout.kit import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA2, VIA_HALF, Cells, Pen, boxes,
                        devices_of, kit_library, new_layout, pcell, read_schematic, write)

SCHEMATIC = Path("spice/tiq_latch.sp")
OUTPUT = Path("build/gds/tiq_latch.gds")
TOP = "tiq_latch"

# The cell is one channel of the array wide, so that t and tb drop straight in and the encoder
# takes q and qb straight out. The half of q is drawn at the left, the half of qb is its mirror.
WIDTH = 8.0
PORTS = {"d": 7.0, "db": 5.2, "q": 1.0, "qb": 3.0}

# columns of the left half: output inverter, then keeper under enable and data devices
OUT_X = 0.34
KEEP_X = 1.81
WRITE_GAP = 0.21

# rows from the bottom edge (um)
WELL_BOTTOM = 0.1
TAP_BOTTOM = 0.34
P_TOP = 2.79
OUT_Y = 2.29
WELL_TOP = 3.4
STATE_TRACKS = {"state_b": 3.19, "state": 3.64}
N_BOTTOM = 4.04
ROW_GAP = 0.31
GATE_RISE = 0.4
TRACK = 0.45
TIE_GAP = 0.35
RAIL_HALF = 0.15

# The array's own p tie lies on its bottom edge. This one stops 0.18 um under the top edge for
# Act.b, and its pSD runs on to the edge, where it merges with the array's (pSD.b).
TOP_MARGIN = 0.18

# The n tie's well and buried layer reach both side edges, so that abutted copies merge them,
# since NBL.b asks 1.5 um between buried layers.
TIE_HEIGHTS = {"ntap1": 1.0, "ptap1": 0.5}
TIE_MARGINS = {"ntap1": 0.24, "ptap1": 0.3}


def halves_of(devices):
    # each state node with the devices that write, keep and read it
    halves = {}
    for enable in devices:
        if enable.gate != "en":
            continue
        state = enable.drain
        data = next(device for device in devices if device.drain == enable.source)
        keep = {device.kind: device for device in devices if device.drain == state and device is not enable}
        out = {device.kind: device for device in devices if device.gate == state}
        halves[state] = {"enable": enable, "data": data, "keep_n": keep["nmos"], "keep_p": keep["pmos"],
                         "out_n": out["nmos"], "out_p": out["pmos"]}
    return halves


def build():
    layout, top = new_layout(TOP)
    library = kit_library()
    halves = halves_of(list(devices_of(read_schematic(SCHEMATIC), TOP).values()))

    # the half whose output is q at the left
    left = next(state for state, half in halves.items() if half["out_n"].drain == "q")
    right = next(state for state in halves if state != left)
    other = {left: right, right: left}

    cell_of = Cells(layout, library)

    # rows above the keepers
    sample = halves[left]
    write_bottom = N_BOTTOM + max(sample["keep_n"].w, sample["out_n"].w) + ROW_GAP
    write_top = write_bottom + sample["enable"].w
    en_y = write_top + GATE_RISE
    data_tracks = {"d": en_y + TRACK, "db": en_y + 2 * TRACK}
    tie_bottom = data_tracks["db"] + TIE_GAP
    height = tie_bottom + TIE_HEIGHTS["ptap1"] + TOP_MARGIN

    pen = Pen(top)
    vias, outputs = {}, {}
    rails = {"vdd": TAP_BOTTOM + TIE_HEIGHTS["ntap1"] / 2, "vss": tie_bottom + TIE_HEIGHTS["ptap1"] / 2}

    for state, mirrored in ((left, False), (right, True)):
        half = halves[state]
        side = Pen(top, axis=WIDTH / 2 if mirrored else None)

        def place(device, x, y):
            cell = cell_of(device)
            side.place(cell, x, y)
            strips = [box.moved(x, y) for box in boxes(cell, METAL1)]
            fingers = [box.moved(x, y) for box in boxes(cell, GATPOLY)]
            return strips, fingers[0]

        def real_x(x):
            return (side.trans * db.DPoint(x, 0)).x

        def gate_contact(finger, x, y, net):
            side.box(GATPOLY, min(x - 0.15, finger.left), y - 0.15, max(x + 0.15, finger.right), y + 0.15)
            side.contact(x, y)
            side.via1(x, y)
            vias.setdefault((net, y), []).append(real_x(x))

        # output inverter, p drain under n drain and one gate between them
        out_p, out_p_gate = place(half["out_p"], OUT_X, P_TOP - half["out_p"].w)
        out_n, out_n_gate = place(half["out_n"], OUT_X, N_BOTTOM)
        source, drain = out_n[0], out_n[1]
        side.box(METAL1, out_p[1].left, out_p[1].bottom, out_p[1].right, drain.top)
        side.box(METAL1, source.left, source.top, source.right, rails["vss"])
        side.box(METAL1, out_p[0].left, rails["vdd"], out_p[0].right, out_p[0].bottom)
        side.box(GATPOLY, out_n_gate.left, out_p_gate.top, out_n_gate.right, out_n_gate.bottom)
        gate_contact(out_n_gate, source.center().x, STATE_TRACKS[state], state)
        side.via1(drain.center().x, OUT_Y)
        outputs[half["out_n"].drain] = real_x(drain.center().x)

        # keeper, its p drain aligned under the n drain so the state node is one strip
        keep_n, keep_n_gate = place(half["keep_n"], KEEP_X, N_BOTTOM)
        keep_p_x = keep_n[1].center().x - boxes(cell_of(half["keep_p"]), METAL1)[1].center().x
        keep_p, keep_p_gate = place(half["keep_p"], keep_p_x, P_TOP - half["keep_p"].w)
        source, drain = keep_n[0], keep_n[1]
        side.box(METAL1, source.left, source.top, source.right, rails["vss"])
        side.box(METAL1, keep_p[0].left, rails["vdd"], keep_p[0].right, keep_p[0].bottom)
        track = STATE_TRACKS[other[state]]
        side.box(GATPOLY, keep_p_gate.left, keep_p_gate.top, keep_p_gate.right, track + 0.15)
        side.box(GATPOLY, keep_n_gate.left, track, keep_n_gate.right, keep_n_gate.bottom)
        gate_contact(keep_n_gate, source.center().x, track, other[state])

        # write stack over the keeper, enable drain on the state strip
        enable_x = drain.center().x - boxes(cell_of(half["enable"]), METAL1)[0].center().x
        enable, enable_gate = place(half["enable"], enable_x, write_bottom)
        side.box(METAL1, drain.left, keep_p[1].bottom, drain.right, enable[0].top)
        data_x = enable_x + cell_of(half["enable"]).dbbox_per_layer(layout.layer(*ACTIV)).width() + WRITE_GAP
        data, data_gate = place(half["data"], data_x, write_top - half["data"].w)
        write_node = enable[1]
        side.box(METAL1, write_node.left, write_bottom, data[0].right, write_bottom + 0.18)
        side.box(METAL1, data[0].left, write_bottom, data[0].right, data[0].bottom)
        side.box(METAL1, data[1].left, data[1].top, data[1].right, rails["vss"])
        side.box(GATPOLY, enable_gate.left, enable_gate.top, enable_gate.right, en_y)
        gate_contact(enable_gate, enable_gate.center().x, en_y, "en")
        track = data_tracks[half["data"].gate]
        side.box(GATPOLY, data_gate.left, data_gate.top, data_gate.right, track)
        gate_contact(data_gate, data[0].center().x, track, half["data"].gate)

        # state strip onto its own track
        side.via1(drain.center().x, STATE_TRACKS[state])
        vias.setdefault((state, STATE_TRACKS[state]), []).append(real_x(drain.center().x))

    # ties and rails across the cell
    for kind, net, y in (("ntap1", "vdd", TAP_BOTTOM), ("ptap1", "vss", tie_bottom)):
        tap = pcell(layout, library, kind, w=f"{WIDTH - 2 * TIE_MARGINS[kind]:g}u", l=f"{TIE_HEIGHTS[kind]:g}u")
        pen.tie(tap, net, TIE_MARGINS[kind], y)
        middle = y + TIE_HEIGHTS[kind] / 2
        pen.box(METAL1, 0, middle - RAIL_HALF, WIDTH, middle + RAIL_HALF)
    pen.box(NWELL, 0, WELL_BOTTOM, WIDTH, WELL_TOP)
    pen.box(PSD, 0, tie_bottom - 0.03, WIDTH, height)
    pen.box(PSD, 0, P_TOP - sample["out_p"].w - 0.3, WIDTH, P_TOP + 0.3)
    pen.box(METAL2, 0, en_y - 0.1, WIDTH, en_y + 0.1)
    pen.label(METAL2, "en", 0.5, en_y)

    # state bars, one track each, and the data inputs from the top edge
    for (net, y), xs in vias.items():
        if net in STATE_TRACKS:
            pen.bar(xs, y)
        elif net in PORTS:
            x = PORTS[net]
            pen.bar(xs + [x], y)
            pen.square(VIA2, x, y, VIA_HALF)
            pen.box(METAL3, x - 0.1, y - 0.15, x + 0.1, height)
            pen.label(METAL3, net, x, height - 0.1)

    # outputs to the bottom edge
    for net, drain in outputs.items():
        x = PORTS[net]
        pen.bar([drain, x], OUT_Y)
        pen.square(VIA2, x, OUT_Y, VIA_HALF)
        pen.box(METAL3, x - 0.1, 0, x + 0.1, OUT_Y + 0.15)
        pen.label(METAL3, net, x, 0.1)

    write(layout, OUTPUT)
    return layout


if __name__ == "__main__":
    build()
