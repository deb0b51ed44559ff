from pathlib import Path

import klayout.db as db

from layout.kit import (METAL1, METAL2, METAL3, METAL4, METAL5, NBULAY, NWELL, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2,
                        VIA1, VIA2, VIA3, VIA4, VIA_HALF, Pen, boxes, kit_library, labels, new_layout, pcell, write)

OUTPUT = Path("build/gds/tiq_adc.gds")
TOP = "tiq_adc"
BLOCKS = ["tiq_sample", "tiq_array", "tiq_latch", "tiq_encoder", "tiq_clkbuf"]

# Floor plan (um). The sample block sits at the origin of the core, and its bank of plates lies
# over the array, the latch row and the encoder, which the block places for the array's bus to
# meet its vh stub. The channel on the left carries smp_t and smp_c up to the switch's pins.
CORE_X = 2.0
CLKBUF = (CORE_X + 0.3, 54.0)
CHANNEL = {"smp_t": 0.8, "smp_c": 1.4}

# the clock buffer's outputs leave its right edge, each on its own Metal3 riser, and turn onto
# Metal4 at its own height, except en_w, which turns onto Metal2 along the latch row's rail
RISERS = {"en_w": 0.55, "en_b": 1.05, "smp_t": 1.55, "smp_c": 2.05, "en": 2.55}
TURNS = {"smp_t": 70.0, "smp_c": 70.5, "en": 78.0, "en_b": 79.0}
# en and en_b climb on Metal4 in the gap between the switch and the array, to the ends of the
# array's rails on its n side
GAP_TRACKS = {"en": 22.6, "en_b": 23.3}

# Supply straps on TopMetal2 down the left column, and the towers that drop from them. The tower
# on Metal5 meets the strip that the switch's own stack joins to the bank's Metal5 sheet.
STRAPS = {"vdd": (1.0, 6.0), "vss": (8.5, 13.5)}
TOWER_HALF = 0.5
TOWERS = [
    # net, x, y, lowest metal, what it feeds
    ("vdd", 3.5, 107.11, METAL1, "switch and array"),
    ("vdd", 3.5, 76.2, METAL1, "latch row and encoder"),
    ("vdd", 3.5, 65.5, METAL1, "clock buffer"),
    ("vss", 11.0, 83.61, METAL5, "hold capacitor's plate and switch"),
    ("vss", 11.0, 68.48, METAL1, "encoder"),
    ("vss", 11.0, 54.5, METAL1, "clock buffer"),
]

# Metal1 joins of the supply rails, in the frame of the block named, from the rail ends in each
# block's layout: vdd from the switch's tie to the array's, vss from the switch's tie up to the
# array's and across to the latch row's, vdd from the encoder's rail up to the latch row's, and the
# links from the towers to the encoder's rails and the latch row's vdd
JOINS = [
    ((21.0, 106.64, 24.67, 108.17), "sample"),
    ((21.2, 83.14, 25.0, 84.08), "sample"),
    ((0.57, -12.22, 1.06, -9.35), "array"),
    ((-7.43, 7.6, 0.6, 7.9), "latch"),
    ((-7.4, 0.69, 0.35, 0.99), "latch"),
    ((0.6, 6.78, 1.2, 9.99), "encoder"),
    ((3.0, 75.7, 27.14, 76.7), "macro"),
    ((10.4, 68.01, 27.14, 68.95), "macro"),
]

# decoupling plate under the clock buffer: top plate under the vdd strap, bottom plate joined to
# the bank's Metal5 sheet
DECAP = (1.6, 1.6)
DECAP_VIAS = 2.5
DECAP_SIZE = (19.4, 48.0)


def ports_of(cell):
    """Each pin label of the cell itself: name to (metal, x, y)."""
    return {text: (metal, point.x, point.y) for text, metal, point in labels(cell)}


def load(layout, name):
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def tower(pen, x, y, low):
    """A via tower from metal low up to TopMetal2 at (x, y), on a piece of metal low drawn apart."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    start = metals.index(low)
    for metal in metals[start + 1:]:
        pen.square(metal, x, y, TOWER_HALF)
    for via in vias[start:]:
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                pen.square(via, x + dx, y + dy, VIA_HALF)
    pen.square(TOPVIA1, x, y, 0.21)
    pen.square(TOPMETAL1, x, y, 1.0)
    pen.square(TOPVIA2, x, y, 0.45)


def turn(pen, via, lower, upper, x, y):
    """A via where a wire changes layer, with pads that give it its end enclosure on both metals."""
    pen.square(via, x, y, VIA_HALF)
    for metal in (lower, upper):
        pen.square(metal, x, y, 0.15)


def build():
    layout, top = new_layout(TOP)
    library = kit_library()
    cells = {name: load(layout, name) for name in BLOCKS}
    ports = {name: ports_of(cell) for name, cell in cells.items()}
    pen = Pen(top)

    # sample block, with the array where its vh stub and bank expect it
    sample_port = ports["tiq_sample"]
    rail = {net: y for net, (_, _, y) in sample_port.items()}
    pen.place(cells["tiq_sample"], CORE_X, 0)
    _, vh_x, vh_y = sample_port["vh"]
    array_x, array_y = CORE_X + vh_x + 0.1, vh_y
    pen.place(cells["tiq_array"], array_x, array_y)
    array = cells["tiq_array"].dbbox()

    # latch row under the array, each latch under its channel's t and tb
    latch = cells["tiq_latch"].dbbox()
    latch_y = array_y + array.bottom - latch.top
    _, d_x, _ = ports["tiq_latch"]["d"]
    latch_xs = []
    for channel in range(1, 16):
        _, t_x, _ = ports["tiq_array"][f"t{channel}"]
        latch_xs.append(array_x + t_x - d_x)
        pen.place(cells["tiq_latch"], latch_xs[-1], latch_y)

    # encoder under the latch row, each input under its latch's output
    encoder = cells["tiq_encoder"].dbbox()
    _, q_x, _ = ports["tiq_latch"]["q"]
    _, input_x, _ = ports["tiq_encoder"]["q1"]
    encoder_x = latch_xs[0] + q_x - input_x
    encoder_y = latch_y + latch.bottom - encoder.top
    pen.place(cells["tiq_encoder"], encoder_x, encoder_y)

    pen.place(cells["tiq_clkbuf"], *CLKBUF)
    clock = {net: (CLKBUF[0] + x, CLKBUF[1] + y) for net, (_, x, y) in ports["tiq_clkbuf"].items()}

    # clock buffer outputs: Metal3 stub and riser, then the turn
    edge = CLKBUF[0] + cells["tiq_clkbuf"].dbbox().right - 0.24
    for net, offset in RISERS.items():
        x, (_, y) = edge + offset, clock[net]
        pen.box(METAL3, clock[net][0] - 0.1, y - 0.1, x + 0.1, y + 0.1)
        level = TURNS.get(net, latch_y + ports["tiq_latch"]["en"][2])
        pen.box(METAL3, x - 0.1, y - 0.1, x + 0.1, level + 0.1)
        if net == "en_w":
            turn(pen, VIA2, METAL2, METAL3, x, level)
            pen.box(METAL2, x - 0.2, level - 0.1, latch_xs[0] + 0.5, level + 0.1)
            continue
        turn(pen, VIA3, METAL3, METAL4, x, level)
        target = CHANNEL[net] if net in CHANNEL else CORE_X + GAP_TRACKS[net]
        pen.box(METAL4, target - 0.1, level - 0.1, x + 0.1, level + 0.1)

    # smp_t and smp_c up the channel to the switch's pins
    for net, x in CHANNEL.items():
        _, _, y = sample_port[net]
        turn(pen, VIA3, METAL3, METAL4, x, TURNS[net])
        pen.box(METAL3, x - 0.1, TURNS[net] - 0.1, x + 0.1, y + 0.1)
        turn(pen, VIA2, METAL2, METAL3, x, y)
        pen.box(METAL2, x - 0.1, y - 0.1, CORE_X + 0.5, y + 0.1)

    # en and en_b up the gap to the ends of the array's rails on its n side
    rails = [box for box in boxes(cells["tiq_array"], METAL4) if box.left == 0 and box.center().y < 0]
    rails.sort(key=lambda box: box.center().y)
    if len(rails) != 2:
        raise ValueError(f"expected the array's two enable rails on its n side, found {len(rails)}")
    for net, enable in zip(("en_b", "en"), rails):
        x, y, half = CORE_X + GAP_TRACKS[net], array_y + enable.center().y, enable.height() / 2
        pen.box(METAL4, x - 0.1, TURNS[net] - 0.1, x + 0.1, y + half)
        pen.box(METAL4, x - 0.1, y - half, array_x + 0.5, y + half)

    # supply rails of the blocks joined on Metal1 at their left ends, each join flush with the rail
    # ends that it meets, since a step of a few tens of nm beside a rail leaves a notch
    origin = {"sample": (CORE_X, 0), "array": (array_x, array_y), "latch": (latch_xs[0], latch_y),
              "encoder": (encoder_x, encoder_y), "macro": (0, 0)}
    for corners, place in JOINS:
        pen.box(METAL1, *(a + b for a, b in zip(corners, origin[place] * 2)))

    # one n well and buried layer from the encoder's top to the latch row's bottom, since NBL.b asks
    # 1.5 um between the buried layers of their ties
    well = cells["tiq_encoder"].dbbox_per_layer(layout.layer(*NWELL))
    pen.box(NWELL, encoder_x + well.left, encoder_y + well.top - 0.1, encoder_x + well.right, latch_y + 0.2)
    buried = [cells[name].dbbox_per_layer(layout.layer(*NBULAY)) for name in ("tiq_encoder", "tiq_latch")]
    pen.box(NBULAY, latch_xs[0], encoder_y + buried[0].top - 0.1, latch_xs[-1] + latch.width(),
            latch_y + buried[1].bottom + 0.1)

    # decoupling plate
    plate = pcell(layout, library, "cmim", w=f"{DECAP_SIZE[0]:g}u", l=f"{DECAP_SIZE[1]:g}u")
    pen.place(plate, *DECAP)
    bottom = boxes(plate, METAL5)[0].moved(*DECAP)
    pen.box(METAL5, bottom.left, bottom.bottom, array_x + 0.5, bottom.top)
    strap = sum(STRAPS["vdd"]) / 2
    y = DECAP[1] + 1.5
    while y < DECAP[1] + DECAP_SIZE[1] - 1.0:
        pen.square(TOPVIA2, strap, y, 0.45)
        y += DECAP_VIAS

    # pins on the left and bottom edges
    for net in ("vin", "fast"):
        pen.box(METAL2, 0, rail[net] - 0.1, CORE_X + 0.5, rail[net] + 0.1)
        pen.label(METAL2, net, 0.1, rail[net])
    for net in ("smp", "stb"):
        x, y = clock[net]
        pen.box(METAL3, 0, y - 0.1, x + 0.2, y + 0.1)
        pen.label(METAL3, net, 0.1, y)
    for net in ("b0", "b1", "b2", "b3"):
        _, x, y = ports["tiq_encoder"][net]
        x, y = encoder_x + x, encoder_y + y
        pen.box(METAL3, x - 0.1, 0, x + 0.1, y + 0.1)
        pen.label(METAL3, net, x, 0.1)

    # supply straps and towers
    frame = top.dbbox()
    for net, (left, right) in STRAPS.items():
        pen.box(TOPMETAL2, left, 0, right, frame.top)
        pen.label(TOPMETAL2, net, (left + right) / 2, 1.0)
    for net, x, y, low, _ in TOWERS:
        tower(pen, x, y, low)
        if low == METAL5:
            pen.box(METAL5, x - TOWER_HALF, y - 0.4, CORE_X + 21.5, y + 0.4)

    write(layout, OUTPUT)
    return layout


if __name__ == "__main__":
    build()
