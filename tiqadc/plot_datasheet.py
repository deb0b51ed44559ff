"""The datasheet's curves, from the run folders of a sign-off run (build/signoff/tiq_adc/spec)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

from . import measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p32V_85C", "fs_1p08V_85C"]
LABELS = {"tt_1p20V_27C": "tt 1.2 V 27 C", "ss_1p08V_m40C": "ss 1.08 V -40 C", "ff_1p32V_85C": "ff 1.32 V 85 C",
          "sf_1p32V_85C": "sf 1.32 V 85 C", "fs_1p08V_85C": "fs 1.08 V 85 C"}
CHANNEL_NUMBERS = np.arange(1, measure.CHANNELS + 1)


def read(folder, bench, where, names):
    """Figures that one run printed, from its post.log (decks) or command.log (command benches)."""
    run = Path(folder) / bench / where
    logs = [run / name for name in ("post.log", "command.log") if (run / name).exists()]
    if len(logs) != 1:
        raise measure.MeasureError(f"{run} holds no single post.log or command.log")
    return np.array(measure.printed(logs[0].read_text(), names))


def bank_thresholds(folder, where):
    return read(folder, "bank", where, [f"thr{k}_v" for k in CHANNEL_NUMBERS])


def samples(folder, corner):
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    found = sorted((int(match[1]), path.name) for path in (Path(folder) / "bank").iterdir()
                   if (match := pattern.match(path.name)))
    if not found:
        raise measure.MeasureError(f"no mismatch samples of {corner} in {folder}/bank")
    return [name for _, name in found]


def _save(figure, path):
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def plot_thresholds(folder, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        axes.plot(CHANNEL_NUMBERS, bank_thresholds(folder, corner) * 1e3, ".-", label=LABELS[corner])
    axes.axhline(200, color="0.6", linestyle="--", linewidth=0.8)
    axes.axhline(1000, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("channel")
    axes.set_ylabel("threshold (mV)")
    axes.set_xticks(CHANNEL_NUMBERS)
    axes.legend(fontsize=8)
    axes.set_title("DC thresholds, extracted array")
    _save(figure, path)


def plot_dnl(folder, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    codes = np.arange(1, measure.CHANNELS)
    for color, corner in (("C0", "tt_1p20V_27C"), ("C1", "ss_1p08V_m40C")):
        for index, sample in enumerate(samples(folder, corner)):
            label = f"{LABELS[corner]}, 20 seeds" if index == 0 else None
            axes.plot(codes, measure.dnl(bank_thresholds(folder, sample)), ".-", color=color, alpha=0.35,
                      linewidth=0.8, label=label)
    axes.axhline(0.75, color="0.6", linestyle="--", linewidth=0.8)
    axes.axhline(-0.75, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL, endpoint fit (LSB)")
    axes.set_xticks(codes)
    axes.legend(fontsize=8)
    axes.set_title("DNL over the mismatch seeds, extracted array")
    _save(figure, path)


def plot_model(folder, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        errors = read(folder, "model", corner, [f"error{k}_lsb" for k in CHANNEL_NUMBERS])
        axes.plot(CHANNEL_NUMBERS, errors, ".-", label=LABELS[corner])
    axes.axhline(0.2, color="0.6", linestyle="--", linewidth=0.8)
    axes.axhline(-0.2, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("channel")
    axes.set_ylabel("model less transistors (LSB)")
    axes.set_xticks(CHANNEL_NUMBERS)
    axes.set_ylim(-0.25, 0.25)
    axes.legend(fontsize=8)
    axes.set_title("Threshold model against the extracted bank")
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a sign-off run of tiq_adc")
    parser.add_argument("output", help="folder for the PNG files")
    args = parser.parse_args(argv)
    output = Path(args.output)
    plot_thresholds(args.folder, output / "thresholds.png")
    plot_dnl(args.folder, output / "dnl_seeds.png")
    plot_model(args.folder, output / "model_errors.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
