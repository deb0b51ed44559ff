"""Input-referred transition noise of every channel, in LSB, from the noise bench's .noise runs."""

import os
import re
import sys
from pathlib import Path

from . import measure
from .post_bank import CHANNELS

ROOT = Path(__file__).resolve().parent.parent
# cap_cmim density, and its spread at the passive corners
CMIM_F_PER_UM2 = 1.5e-15
CMIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
UM = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


def _microns(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u|n|m)?", word.lower())
    if not match:
        raise measure.MeasureError(f"can't read the size {word!r}")
    return float(match[1]) * UM[match[2] or ""]


def hold_capacitance(path, corner="typ"):
    """Sum of the cap_cmim plates in the sample block, in farads."""
    text = Path(path).read_text()
    total = 0.0
    for line in text.replace("\n+", " ").splitlines():
        if re.search(r"\bcap_cmim\b", line) and not line.lstrip().startswith("*"):
            sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line))
            if set(sizes) != {"w", "l"}:
                raise measure.MeasureError(f"cap_cmim without w and l: {line.strip()}")
            total += _microns(sizes["w"]) * _microns(sizes["l"]) * CMIM_F_PER_UM2
    if total <= 0:
        raise measure.MeasureError(f"no cap_cmim in {path}")
    return total * CMIM_CORNER[corner]


def read_noise(path):
    rows = []
    lines = Path(path).read_text().split("\n") if Path(path).exists() else []
    if not lines or lines[0].split() != ["channel", "vbias_v", "onoise_v", "gain"]:
        raise measure.MeasureError(f"{path} is missing or has no header")
    for line in filter(str.strip, lines[1:]):
        words = line.split()
        try:
            channel, bias, onoise, gain = int(words[0]), *map(float, words[1:])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"{path}: can't read {line!r}") from None
        if len(words) != 4:
            raise measure.MeasureError(f"{path}: can't read {line!r}")
        rows.append((channel, bias, onoise, gain))
    if [row[0] for row in rows] != list(range(1, 16)):
        raise measure.MeasureError(f"{path} does not hold channels 1 to 15 in order")
    return rows


def figures(folder, vdd, temp, cap_corner):
    data = measure.read_wrdata(folder / "bank.txt", ["v-sweep", *CHANNELS])
    lsb = measure.lsb(measure.thresholds(data["v-sweep"], [data[name] for name in CHANNELS], vdd))
    c_hold = hold_capacitance(ROOT / "spice" / "tiq_sample.sp", cap_corner)
    lines, worst = [], 0.0
    for channel, bias, onoise, gain in read_noise(folder / "noise.txt"):
        noise = measure.input_noise(onoise, gain, c_hold, temp, lsb)
        worst = max(worst, noise)
        lines += [f"bias{channel}_v = {bias:.6f}", f"gain{channel} = {gain:.3f}", f"noise{channel}_lsb = {noise:.6f}"]
    lines += [f"c_hold_pf = {c_hold * 1e12:.4f}", f"noise_lsb = {worst:.6f}"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print("\n".join(figures(folder, vdd, temp, os.environ.get("SIGNOFF_CAP", "typ"))))


if __name__ == "__main__":
    sys.exit(main())
