"""Figures of the bank's DC sweep: thresholds, span, DNL by endpoint fit and missing codes."""

import os
import sys
from pathlib import Path

from . import measure

CHANNELS = [f"v(t{k})" for k in range(1, 16)]


def figures(path, vdd):
    data = measure.read_wrdata(path, ["v-sweep", *CHANNELS])
    thresholds = measure.thresholds(data["v-sweep"], [data[name] for name in CHANNELS], vdd)
    lines = [f"thr{k}_v = {level:.6f}" for k, level in enumerate(thresholds, 1)]
    lines += [
        f"thr_first_v = {min(thresholds):.6f}",
        f"thr_last_v = {max(thresholds):.6f}",
        f"span_v = {thresholds[-1] - thresholds[0]:.6f}",
        f"lsb_mv = {measure.lsb(thresholds) * 1e3:.4f}",
        f"dnl_max_lsb = {measure.dnl_max(thresholds):.4f}",
        f"missing_codes = {measure.missing_codes(thresholds)}",
    ]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print("\n".join(figures(folder / "bank.txt", vdd)))


if __name__ == "__main__":
    sys.exit(main())
