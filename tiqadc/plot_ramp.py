"""Plot of the ramp's code sequence against the input, with the DC thresholds."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    rows = [line.split() for line in (folder / "codes.txt").read_text().split("\n")[1:] if line.strip()]
    inputs = [float(level) for level, _ in rows]
    codes = [float(code) if code != "x" else float("nan") for _, code in rows]
    thresholds = [float(line) for line in (folder / "thresholds.txt").read_text().split()]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for level in thresholds:
        axes.axvline(level * 1e3, color="0.85", linewidth=0.8)
    axes.step([level * 1e3 for level in inputs], codes, where="post", color="C0", linewidth=1.2)
    axes.plot([level * 1e3 for level in inputs], codes, ".", color="C0", markersize=3)
    axes.set_xlabel("input at the sampling instant (mV)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(16))
    axes.set_title("128-conversion ramp at 100 kS/s, tt 1.2 V 27 C")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
