#!/usr/bin/env python3
import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_curves(path):
    curves = defaultdict(list)
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            curves[(int(row["band"]), int(row["word"]))].append((int(row["code"]), float(row["frequency_hz"])))
    if not curves:
        raise SystemExit(f"{path} holds no tuning points")
    return {key: sorted(points) for key, points in sorted(curves.items())}


def main():
    parser = argparse.ArgumentParser(description="Plot f(I) of every band from the dco bench's tuning points.")
    parser.add_argument("--csv", default=str(ROOT / "build" / "bench" / "dco" / "tt" / "dco_tuning.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "tuning_tt.png"))
    arguments = parser.parse_args()

    curves = read_curves(arguments.csv)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (band, word), points in curves.items():
        codes = [code for code, _ in points]
        ghz = [hz / 1e9 for _, hz in points]
        axes.plot(codes, ghz, marker="." if len(points) > 3 else None, linewidth=0.8, color=plt.cm.viridis(band / 31))
    axes.axhspan(1.5, 3.0, color="0.9", zorder=0)
    axes.set_yscale("log")
    axes.set_yticks([0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0])
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("integral code I")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO bands at tt (schematic, dco bench)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
