import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "views/tiq_adc.sym"
OUTPUT = ROOT / "doc/tiq_adc_symbol.png"

BODY = "black"
PIN = "#bb2200"
# xschem draws a text of size 1 about 50 units high
TEXT_UNITS = 50


def elements(text):
    """(kind, fields outside braces, [brace blocks]) for each element of an xschem file."""
    found, at = [], 0
    while at < len(text):
        if text[at].isspace():
            at += 1
            continue
        kind, at = text[at], at + 1
        fields, blocks = "", []
        while at < len(text) and text[at] != "\n":
            if text[at] == "{":
                depth, start = 0, at
                while True:
                    if text[at] == "\\":
                        at += 2
                        continue
                    depth += {"{": 1, "}": -1}.get(text[at], 0)
                    at += 1
                    if depth == 0:
                        break
                    if at >= len(text):
                        raise ValueError(f"unclosed brace in the element {kind} at character {start}")
                blocks.append(text[start + 1:at - 1])
            else:
                fields += text[at]
                at += 1
        found.append((kind, fields.split(), blocks))
    return found


def attributes(block):
    return dict(re.findall(r'(\w+)=("[^"]*"|\S+)', block))


def plot(symbol=SYMBOL, output=OUTPUT):
    parsed = elements(Path(symbol).read_text())
    template = next((attributes(blocks[0]) for kind, _, blocks in parsed if kind == "K"), {})
    names = {"@symname": Path(symbol).stem, "@name": template.get("name", "x1")}

    figure, axes = plt.subplots(figsize=(3.2, 3.2), dpi=150)
    axes.set_aspect("equal")
    axes.axis("off")
    texts, span = [], [[], []]
    for kind, fields, blocks in parsed:
        if kind in "vGKVSE":
            continue
        if kind == "L":
            x0, y0, x1, y1 = map(float, fields[1:5])
            axes.plot([x0, x1], [-y0, -y1], color=BODY, linewidth=1.2, solid_capstyle="round")
        elif kind == "B":
            x0, y0, x1, y1 = map(float, fields[1:5])
            color = PIN if "name=" in blocks[0] else BODY
            axes.add_patch(plt.Rectangle((x0, -y1), x1 - x0, y1 - y0, color=color))
        elif kind == "T":
            texts.append((blocks[0], [float(value) for value in fields[:6]], attributes(blocks[1])))
            continue
        else:
            raise ValueError(f"{symbol}: the element {kind} is not drawn by this script")
        span[0] += [x0, x1]
        span[1] += [-y0, -y1]

    # frame around the drawing with room for the texts above
    margin = 30
    left, right = min(span[0]) - margin, max(span[0]) + margin
    bottom, top = min(span[1]) - margin, max(span[1]) + margin
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    figure.subplots_adjust(0, 0, 1, 1)
    points_per_unit = figure.get_figheight() * 72 / (top - bottom)

    for text, (x, y, rotation, flip, _, size), options in texts:
        for key, value in names.items():
            text = text.replace(key, value)
        if "@" in text:
            continue
        if rotation:
            raise ValueError(f"{symbol}: the rotated text {text} is not drawn by this script")
        align = "center" if options.get("hcenter") == "true" else "right" if flip else "left"
        axes.text(x, -y, text, ha=align, va="top", fontsize=size * TEXT_UNITS * points_per_unit * 0.75,
                  family="DejaVu Sans")

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, facecolor="white")
    plt.close(figure)


if __name__ == "__main__":
    plot(*sys.argv[1:])
