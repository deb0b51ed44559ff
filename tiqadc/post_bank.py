"""Figures of the bank's DC sweep: thresholds, span, DNL by endpoint fit and missing codes."""

import os
import sys
from pathlib import Path

from . import measure
from .spicerun import FALLBACK

CHANNELS = [f"v(t{k})" for k in range(1, 16)]


def start_note(log, data, vdd):
    """How the sweep started. A transient operating point stands only with every channel on a rail.

    ngspice falls back to it when gmin and source stepping fail, and it can leave nodes unsettled.
    """
    if not FALLBACK.search(log):
        return "# bank: operating point"
    off = [k for k, name in enumerate(CHANNELS, 1) if measure.rail(float(data[name][0]), vdd) is None]
    if off:
        raise measure.MeasureError(f"channels {off} are off their rails at the first point of the sweep, "
                                   "which started from a transient operating point")
    return "# bank: transient operating point, every channel on a rail at the first point"


def figures(path, vdd, log=""):
    data = measure.read_wrdata(path, ["v-sweep", *CHANNELS])
    lines = [start_note(log, data, vdd)]
    thresholds = measure.thresholds(data["v-sweep"], [data[name] for name in CHANNELS], vdd)
    lines += [f"thr{k}_v = {level:.6f}" for k, level in enumerate(thresholds, 1)]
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
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"no ngspice log {log} beside the sweep")
    print("\n".join(figures(folder / "bank.txt", vdd, log.read_text())))


if __name__ == "__main__":
    sys.exit(main())
