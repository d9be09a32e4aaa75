#!/usr/bin/env python3
import argparse
import random
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "caiven_model"


def perturbed(text, rng, relative):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "band" and len(fields) == 4:
            hz = float(fields[3]) * (1.0 + rng.uniform(-relative, relative))
            line = f"band {fields[1]} {fields[2]} {hz:.12g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(model, parameters, command):
    run = subprocess.run([str(model), str(parameters)] + command, capture_output=True, text=True)
    if run.returncode != 0:
        reason = next((line for line in run.stderr.splitlines() if line.startswith("error:")), "no message")
        raise RuntimeError(f"{' '.join(command)}: {reason}")
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters")
    parser.add_argument("command", nargs="+", help="model command and options, e.g. bandwidth fcw=12")
    parser.add_argument("--trials", type=int, default=10)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--relative", type=float, default=1e-7)
    parser.add_argument("--model", default=str(MODEL))
    args = parser.parse_args()

    text = Path(args.parameters).read_text()
    rng = random.Random(args.seed)
    table = {}
    failures = []
    with tempfile.TemporaryDirectory() as folder:
        for trial in range(args.trials):
            path = Path(folder) / f"trial{trial}.txt"
            path.write_text(text if trial == 0 else perturbed(text, rng, args.relative))
            try:
                values = figures(args.model, path, args.command)
            except RuntimeError as error:
                failures.append(f"file {trial}: {error}")
                continue
            for name, value in values.items():
                table.setdefault(name, []).append(value)
    for failure in failures:
        print(f"failed, {failure}")
    for name, values in table.items():
        print(f"{name}: first {values[0]:.4g}, min {min(values):.4g}, max {max(values):.4g}, "
              f"mean {statistics.fmean(values):.4g}, stdev {statistics.pstdev(values):.3g} over {len(values)} files")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
