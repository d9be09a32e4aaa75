"""Phase noise of the locked loop at 3.0 GHz by source, from the spectrum file of the model bench."""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "ring_white": "ring devices, thermal",
    "ring_flicker": "ring devices, flicker (bound)",
    "tdc": "TDC quantisation",
    "proportional_dither": "proportional dither",
    "integral_dither": "integral dither",
    "vbp": "bias (vbp)",
    "vw_int": "weight DAC (vw_int)",
    "vw_main": "weight DAC (vw_main)",
}


def read(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        sys.exit(f"{path} is missing")
    if not rows or "hz" not in rows[0]:
        sys.exit(f"{path} holds no spectrum")
    columns = {name: [float(row[name]) for row in rows] for name in rows[0]}
    return columns.pop("hz"), columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", help="phase_noise.csv written by the model bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Phase noise at 3.0 GHz by source (estimate)")
    arguments = parser.parse_args()

    hz, columns = read(arguments.spectrum)
    total = [10 * math.log10(sum(10 ** (columns[name][k] / 10) for name in columns)) for k in range(len(hz))]

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for name, values in sorted(columns.items(), key=lambda item: -max(item[1])):
        axis.semilogx(hz, values, label=LABELS.get(name, name))
    axis.semilogx(hz, total, "k", linewidth=2, label="sum")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(max(min(total) - 60, -200), max(total) + 10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
