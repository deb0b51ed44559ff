import argparse
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from layout.kit import (METAL1, METAL2, METAL3, METAL4, METAL5, MOS, TOPMETAL1, TOPMETAL2, labels, micrometres,
                        read_schematic)

# LEF names of the kit's tech LEF, bottom up
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}

INPUT, OUTPUT, INOUT = "INPUT", "OUTPUT", "INOUT"
PINS = {
    "tiq_adc": {"vin": (INPUT, "ANALOG"), "smp": (INPUT, "SIGNAL"), "stb": (INPUT, "SIGNAL"),
                "fast": (INPUT, "SIGNAL"), "b0": (OUTPUT, "SIGNAL"), "b1": (OUTPUT, "SIGNAL"),
                "b2": (OUTPUT, "SIGNAL"), "b3": (OUTPUT, "SIGNAL"), "vdd": (INOUT, "POWER"),
                "vss": (INOUT, "GROUND")},
    "tiq_clkbuf": {"smp": (INPUT, "SIGNAL"), "stb": (INPUT, "SIGNAL"), "smp_t": (OUTPUT, "SIGNAL"),
                   "smp_c": (OUTPUT, "SIGNAL"), "en": (OUTPUT, "SIGNAL"), "en_b": (OUTPUT, "SIGNAL"),
                   "en_w": (OUTPUT, "SIGNAL"), "vdd": (INOUT, "POWER"), "vss": (INOUT, "GROUND")},
}

SPICE = Path(__file__).resolve().parent.parent / "spice"

# kit devices that carry no MOS gate
GATELESS = ("cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh", "dantenna", "dpantenna")


class LefError(Exception):
    pass


# schematic

class Schematic:
    """Subcircuits of a deck, and of the decks beside it named after the cells that it places."""

    def __init__(self, path):
        self.folder = Path(path).parent
        self.subcircuits = self.read(Path(path))

    @staticmethod
    def read(path):
        if not path.is_file():
            raise LefError(f"{path}: no such schematic")
        try:
            return read_schematic(path)
        except (TypeError, IndexError, ValueError) as error:
            raise LefError(f"{path}: cannot read the deck ({error})") from None

    def __getitem__(self, name):
        if name not in self.subcircuits and (self.folder / f"{name}.sp").is_file():
            self.subcircuits.update(self.read(self.folder / f"{name}.sp"))
        if name not in self.subcircuits:
            raise LefError(f"no subcircuit {name} in {self.folder}")
        return self.subcircuits[name]


def resolve(text, scope, where):
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in scope:
            raise LefError(f"{where}: cannot evaluate {text}")
        return scope[name]
    return text


def number(text, where, convert=float):
    try:
        return convert(text)
    except (ValueError, KeyError, IndexError):
        raise LefError(f"{where}: cannot read the value {text!r}") from None


def gate_area(schematic, cell, net, values=None, stack=()):
    """W * L in um2 of every MOS gate on one net of a cell, down through its subcircuits."""
    if cell in stack:
        raise LefError(f"{cell} places itself through {' / '.join(stack)}")
    body = schematic[cell]
    scope = {key: resolve(text, {}, cell) for key, text in body["defaults"].items()} | (values or {})
    total = 0.0
    for name, nodes, model, params in body["instances"]:
        if net not in nodes:
            continue
        where = f"{cell}/{name}"
        params = {key: resolve(text, scope, where) for key, text in params.items()}
        kind = name[0].lower()
        if kind in "crl":
            continue
        if kind != "x":
            raise LefError(f"{where}: no device of this kind is known ({model})")
        multiplier = number(params.pop("m", "1"), where)
        if model in MOS:
            if len(nodes) != 4:
                raise LefError(f"{where}: a MOS device needs four nodes, not {len(nodes)}")
            if nodes[1] == net:
                width, length = (number(params.get(key, ""), where, micrometres) for key in ("w", "l"))
                total += multiplier * width * length
        elif model not in GATELESS:
            ports = schematic[model]["ports"]
            if len(nodes) != len(ports):
                raise LefError(f"{where}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            for node, port in zip(nodes, ports):
                if node == net:
                    total += multiplier * gate_area(schematic, model, port, params, (*stack, cell))
    return total


# layout

def read_layout(path):
    if not Path(path).is_file():
        raise LefError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path} has {len(tops)} top cells, not one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{path} has a database unit of {layout.dbu:g} um, not 0.001")
    return layout, tops[0]


def metal(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def net_labels(layout, cell):
    """(text, LEF layer, point) of the net labels drawn in the cell itself."""
    names = {layer: name for name, layer in METALS.items()}
    return [(text, names[metal], point.to_itype(layout.dbu)) for text, metal, point in labels(cell)
            if metal in names]


def pin_shapes(wires, found):
    """{pin: {LEF layer: Region}}, the metal polygons under each label."""
    pins = defaultdict(lambda: defaultdict(db.Region))
    owner = {}
    for text, layer, point in found:
        under = [polygon for polygon in wires[layer].each() if polygon.inside(point)]
        if not under:
            raise LefError(f"the label {text} at ({point.x / 1000:g}, {point.y / 1000:g}) lies on no {layer}")
        for polygon in under:
            key = (layer, str(polygon))
            if owner.setdefault(key, text) != text:
                raise LefError(f"the labels {owner[key]} and {text} are on one {layer} polygon")
            pins[text][layer].insert(polygon)
    return pins


def pieces(region):
    """Boxes and, where a shape is not Manhattan, trapezoids."""
    found = []
    for polygon in region.merged().each():
        if polygon.is_box():
            found.append(polygon)
            continue
        modes = (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)
        found += min((polygon.decompose_trapezoids(mode) for mode in modes), key=len)
    return found


# writing

def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def geometry(layer, region, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    for piece in pieces(region):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}  RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def abstract(gds, schematic_path=None, tables=PINS):
    layout, top = read_layout(gds)
    if top.name not in tables:
        raise LefError(f"no pin table for {top.name}, only for {' '.join(tables)}")
    table = tables[top.name]
    schematic = Schematic(schematic_path or SPICE / f"{top.name}.sp")
    ports = schematic[top.name]["ports"]

    # ports, table and labels agree
    if sorted(table) != sorted(ports):
        raise LefError(f"the pin table of {top.name} lists {' '.join(sorted(table))}, "
                       f"and its schematic's ports are {' '.join(sorted(ports))}")
    found = net_labels(layout, top)
    names = {text for text, _, _ in found}
    if missing := [port for port in ports if port not in names]:
        raise LefError(f"no label for the ports {' '.join(missing)} in {top.name}")
    if extra := sorted(names - set(ports)):
        raise LefError(f"the labels {' '.join(extra)} in {top.name} are no ports")

    wires = {layer: metal(layout, top, gds_layer) for layer, gds_layer in METALS.items()}
    pins = pin_shapes(wires, found)
    box = top.bbox()
    if box.empty():
        raise LefError(f"{top.name} is empty")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {top.name}", "  CLASS BLOCK ;", f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  FOREIGN {top.name} 0 0 ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    for port in ports:
        direction, use = table[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if direction == INPUT and use in ("SIGNAL", "CLOCK"):
            area = gate_area(schematic, top.name, port)
            if area <= 0:
                raise LefError(f"the input {port} of {top.name} reaches no gate")
            lines.append(f"    ANTENNAGATEAREA {area:.6g} ;")
        lines.append("    PORT")
        for layer in METALS:
            if layer in pins[port]:
                lines += geometry(layer, pins[port][layer], "      ")
        lines += ["    END", f"  END {port}"]

    # everything else as obstruction
    lines.append("  OBS")
    for layer, region in wires.items():
        rest = region - sum((shapes[layer] for shapes in pins.values() if layer in shapes), db.Region())
        if not rest.is_empty():
            lines += geometry(layer, rest, "    ")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.lef", description="LEF abstract of a GDS's top cell")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--schematic", help="the deck of the top cell, by default spice/CELL.sp")
    options = parser.parse_args(arguments)
    try:
        text = abstract(options.gds, options.schematic)
    except LefError as error:
        sys.exit(f"lef: {error}")
    Path(options.lef).parent.mkdir(parents=True, exist_ok=True)
    Path(options.lef).write_text(text)


if __name__ == "__main__":
    main()
