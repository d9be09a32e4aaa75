"""One level change of the loop model, traced cycle by cycle: clk_out frequency and the time from fref_s to the
next clk_out rise, against the time from the level request."""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "caiven_model"
COLUMNS = ("time_s", "frequency_hz", "phase_s", "phase_error_steps", "integral")


def trace(parameters, start, end, after):
    done = subprocess.run([str(MODEL), str(parameters), "trace", f"from={start}", f"to={end}", f"after={after}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"caiven_model trace failed: {done.stderr.strip()[-300:]}")
    lines = done.stdout.splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        sys.exit("caiven_model trace printed no header")
    rows = []
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(COLUMNS):
            sys.exit(f"caiven_model trace printed a garbled line: {line}")
        rows.append(dict(zip(COLUMNS, map(float, values))))
    if not rows:
        sys.exit("caiven_model trace printed no cycles")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file of the model bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--start", type=int, default=6, help="FCW before the request")
    parser.add_argument("--end", type=int, default=12, help="FCW requested")
    parser.add_argument("--after", type=int, default=200, help="reference cycles after the request")
    parser.add_argument("--title", default="", help="title line")
    options = parser.parse_args()

    rows = trace(options.parameters, options.start, options.end, options.after)
    time_ns = [row["time_s"] * 1e9 for row in rows]
    target = [(options.end if row["time_s"] >= 0 else options.start) * 250e6 for row in rows]
    error = [(row["frequency_hz"] / hz - 1.0) * 100.0 for row, hz in zip(rows, target)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time_ns, error, lw=1.0)
    top.axhspan(-0.1, 0.1, color="0.9")
    top.set_ylim(-1.0, 1.0)
    top.set_ylabel("f error per cycle (%)")
    bottom.plot(time_ns, [row["phase_s"] * 1e12 for row in rows], lw=1.0)
    bottom.axhspan(-30.0, 30.0, color="0.9")
    bottom.set_ylabel("fref_s to clk_out (ps)")
    bottom.set_xlabel("time from the level request (ns)")
    for axis in (top, bottom):
        axis.axvline(500.0, color="k", lw=0.6, ls="--")
        axis.grid(True, lw=0.3)
    top.set_title(options.title or f"Level change from FCW {options.start} to {options.end}", fontsize=10)
    figure.tight_layout()
    figure.savefig(options.output, dpi=80)


if __name__ == "__main__":
    main()
