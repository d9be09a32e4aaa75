#!/usr/bin/env python3
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from bench_power import GROUPS, group_of  # noqa: E402
from spicerun import BenchError  # noqa: E402

KIT_MODEL = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$")


class CountError(Exception):
    pass


def read_subcircuits(folder):
    """{name: [lines]} of every .subckt in the folder's .sp files, continuation lines joined, lower case."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        lines = []
        for line in path.read_text().lower().splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
        name = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                if name:
                    raise CountError(f"{path}: .subckt {words[1]} inside {name}")
                name = words[1]
                if name in subcircuits:
                    raise CountError(f"{path}: {name} is defined twice")
                subcircuits[name] = []
            elif words[0] == ".ends":
                name = None
            elif name:
                subcircuits[name].append(words)
        if name:
            raise CountError(f"{path}: {name} has no .ends")
    return subcircuits


def count(subcircuits, name, memo=None):
    """Counter of kit transistors in one instance of name, by model, with the dummies under 'dummy'."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in subcircuits:
        raise CountError(f"no subcircuit {name}")
    total = Counter()
    for words in subcircuits[name]:
        if words[0].startswith("n"):
            if len(words) < 6 or not KIT_MODEL.match(words[5]):
                raise CountError(f"{name}: {words[0]} is no kit transistor ({' '.join(words[:6])})")
            total[words[5]] += 1
            if "dummy" in words[0]:
                total["dummy"] += 1
        elif words[0].startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            total += count(subcircuits, cell, memo)
    memo[name] = total
    return total


def transistors(counter):
    return sum(value for key, value in counter.items() if key != "dummy")


def table(folder, top):
    subcircuits = read_subcircuits(folder)
    groups = {group: Counter() for group in GROUPS}
    rows = []
    for words in subcircuits[top]:
        if not words[0].startswith("x"):
            if words[0].startswith("n"):
                raise CountError(f"{top}: transistor {words[0]} outside any block")
            continue
        cell = [word for word in words[1:] if "=" not in word][-1]
        found = count(subcircuits, cell)
        group = group_of(words[0])
        groups[group] += found
        rows.append((group, words[0], cell, found))

    lines = ["| Group | Blocks | Transistors | Of them dummies |", "|---|---|---|---|"]
    for group, found in groups.items():
        blocks = Counter(cell for owner, _, cell, _ in rows if owner == group)
        names = ", ".join(f"{number} {cell}" if number > 1 else cell for cell, number in blocks.items())
        lines.append(f"| {group} | {names or 'none'} | {transistors(found)} | {found['dummy']} |")
    whole = sum(groups.values(), Counter())
    lines.append(f"| {top} | | {transistors(whole)} | {whole['dummy']} |")

    lines += ["", "| Block | Instances | Transistors each | Of them dummies |", "|---|---|---|---|"]
    for cell, number in Counter(cell for _, _, cell, _ in rows).items():
        found = count(subcircuits, cell)
        lines.append(f"| {cell} | {number} | {transistors(found)} | {found['dummy']} |")
    models = ", ".join(f"{key} {value}" for key, value in sorted(whole.items()) if key != "dummy")
    return "\n".join(lines) + f"\n\nBy model: {models}.\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the kit transistors of the analog top by supply group.")
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--top", default="caiven_analog")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(table(arguments.spice, arguments.top))
    except (CountError, BenchError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
