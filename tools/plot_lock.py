"""Lock transient of the typical transistor loop: P from the logic and the output phase, per reference cycle."""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "build" / "bin" / "caiven_measure"


def figures(*arguments):
    done = subprocess.run([str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"caiven_measure {arguments[0]} failed: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def series(values, prefix, count):
    return [values[f"{prefix}_{index}"] for index in range(1, int(count) + 1)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="loop.txt written by the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Lock transient, transistor loop, tt")
    arguments = parser.parse_args()

    data = Path(arguments.data)
    end = figures("info", data)["stop_s"]
    word = figures("word", data, "clk_ref", "mid", 1e-9, end, 4, *[f"p{bit}" for bit in range(14)])
    phase = figures("phase-cycles", data, "fref_s", "clk_out", "mid", 30e-9, end)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.step([t * 1e9 for t in series(word, "time", word["samples"])], series(word, "word", word["samples"]),
             where="post")
    top.axhspan(-2, 2, color="0.9")
    top.set_ylabel("P (TDC steps)")
    top.set_title(arguments.title)
    bottom.plot([t * 1e9 for t in series(phase, "time", phase["cycles"])],
                [e * 1e12 for e in series(phase, "error", phase["cycles"])], marker=".")
    bottom.set_ylabel("clk_out after fref_s (ps)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
