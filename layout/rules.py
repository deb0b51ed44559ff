import argparse
import os
import sys

import klayout.db as db

# kit layers as (layer, datatype), from the deck's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
# TopMetal1 has no wide-metal rule here, only its enclosures of the top vias
ENCLOSING = dict(METALS, TopMetal1=(126, 0))

LU_B_REACH = 20.0
LU_B_STEP = 0.5

# rule, metal, min space, width above, parallel run above (um)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# Each cut and the metals that must enclose it, under the kit's rule for that enclosure. The deck
# measures an enclosure only where the cut's edge lies inside the metal, so a cut that pokes out of
# its metal passes there; here any part of a cut outside its metal counts.
CUTS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
        "TopVia1": (125, 0), "TopVia2": (133, 0)}
CUT_RULES = [("M1.c", "Cont", "Metal1")]
for level in range(1, 5):
    CUT_RULES.append((f"V{level}.c", f"Via{level}", f"Metal{level}"))
    CUT_RULES.append((f"M{level + 1}.c", f"Via{level}", f"Metal{level + 1}"))
CUT_RULES += [("TV1.c", "TopVia1", "Metal5"), ("TV1.d", "TopVia1", "TopMetal1"),
              ("TV2.c", "TopVia2", "TopMetal1"), ("TV2.d", "TopVia2", "TopMetal2")]


class InputError(Exception):
    pass


def load(path, top=None):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise InputError(f"{path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value):
    return round(value / layout.dbu)


def nplus_and_ties(layout, cell):
    def get(layer):
        return shapes(layout, cell, layer)

    # pwell is the cell extent less PWell:block, NWell and a 1 nm seam on the DigiSub outline
    digisub = get(DIGISUB)
    seam = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - seam

    # N+ is Activ without pSD or nSD:block, a tie is Activ under pSD
    activ = get(ACTIV)
    psd = get(PSD)
    nplus = (activ - psd - get(NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    return nplus, ties


def lu_b(layout, cell):
    nplus, ties = nplus_and_ties(layout, cell)

    # grow in octagon-limited steps like the deck, close to a true radius
    step = to_dbu(layout, LU_B_STEP)
    reach = ties
    for _ in range(round(LU_B_REACH / LU_B_STEP)):
        reach = reach.sized(step, step, 1)

    # any uncovered part of N+ counts, the deck only flags N+ shapes that miss the reach entirely
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in (nplus - reach).each()]


def wide_spacing(layout, cell, metal, space, width, run):
    lines = shapes(layout, cell, METALS[metal])
    source = lines
    if metal == "TopMetal2":
        # inductors are exempt from TM2.bR
        source = lines - shapes(layout, cell, IND)

    # opening by half the width keeps only parts wider than the limit
    half = to_dbu(layout, width / 2)
    wide = source.sized(-half).sized(half)

    # shielding is off because the wide region shares edges with the lines, and klayout
    # then drops real pairs depending on shape order
    pairs = lines.separation_check(
        wide,
        to_dbu(layout, space),
        min_projection=to_dbu(layout, run + 0.001),
        shielded=False,
    )

    # both lines wide gives each gap twice, once from either side
    boxes = {pair.bbox() for pair in pairs.each()}
    ordered = sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))
    return [box.to_dtype(layout.dbu) for box in ordered]


def cut_outside(layout, cell, cut, metal):
    outside = shapes(layout, cell, CUTS[cut]) - shapes(layout, cell, ENCLOSING[metal])
    boxes = [polygon.bbox() for polygon in outside.each()]
    ordered = sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))
    return [box.to_dtype(layout.dbu) for box in ordered]


def check(layout, cell):
    results = [("LU.b", lu_b(layout, cell))]
    for rule, metal, space, width, run in WIDE_RULES:
        results.append((rule, wide_spacing(layout, cell, metal, space, width, run)))
    for rule, cut, metal in CUT_RULES:
        results.append((rule, cut_outside(layout, cell, cut, metal)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m layout.rules",
        description="Check LU.b, the wide-metal spacing rules and the cuts' metal enclosures of SG13G2 on a GDS.",
    )
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check, needed when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    present = [name for name, layer in METALS.items() if not shapes(layout, cell, layer).is_empty()]
    has_activ = not shapes(layout, cell, ACTIV).is_empty()
    has_cuts = any(not shapes(layout, cell, layer).is_empty() for layer in CUTS.values())
    if not present and not has_activ and not has_cuts:
        print(f"error: {cell.name} has no Activ, metal or cut, nothing to check", file=sys.stderr)
        return 2

    if nplus_and_ties(layout, cell)[0].is_empty():
        print("note: no N+ active outside NWell, LU.b has nothing to check")
    missing = [name for name in METALS if name not in present]
    if missing:
        print(f"note: no shapes on {', '.join(missing)}, their spacing rules have nothing to check")

    results = check(layout, cell)
    for rule, boxes in results:
        print(f"{rule} violations = {len(boxes)}")
        for box in boxes:
            print(f"  {rule} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    return 1 if any(boxes for _, boxes in results) else 0


if __name__ == "__main__":
    sys.exit(main())
