#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from wire_table import (Run, TableError, limit_text, margin, number, read_config, read_failures,  # noqa: E402
                        read_provenance, read_toml, read_values, worst, write_output)

# signoff sim's reason for a run that gave no value, with any settings of --at after the corner: a bench that
# stopped, or one that printed no line for the row's figure
FAILED_AT = re.compile(r"at (\S+(?: [^\s,=]+=[^\s,]+)*), ((?:the command of bench \S+ exited with \d+: error: )?.*?)(?:; see |$)")
STOPPED = re.compile(r"^the command of bench \S+ exited with \d+: error: ")
RUN_NAME = re.compile(r"^(\w+)\.(\w+)$")


@dataclass
class Crossing:
    name: str
    corner: str
    at: dict
    about: str
    benches: list


# CROSSINGS

def read_crossings(path, corners=None):
    """The crossings of a list, in order, and its blocks that no crossing runs {block: reason}."""
    data = read_toml(path)
    crossings = []
    for entry in data.get("crossing", []):
        name = entry.get("name", "")
        if not re.fullmatch(r"\w+", name):
            raise TableError(f"{path}: crossing name '{name}' is not a single word")
        if any(crossing.name == name for crossing in crossings):
            raise TableError(f"{path}: crossing {name} is listed twice")
        if corners is not None and entry.get("corner") not in corners:
            raise TableError(f"{path}: crossing {name} names corner '{entry.get('corner')}', which is no corner")
        at = {key: number(value, f"{path}: crossing {name}, {key}") for key, value in (entry.get("at") or {}).items()}
        if not at:
            raise TableError(f"{path}: crossing {name} sets nothing")
        benches = entry.get("benches") or []
        if not benches or not all(re.fullmatch(r"\w+", bench) for bench in benches):
            raise TableError(f"{path}: crossing {name} names no bench, or a bench that is not a single word")
        crossings.append(Crossing(name, entry["corner"], at, entry.get("about", ""), list(benches)))
    if not crossings:
        raise TableError(f"{path}: no [[crossing]]")
    return crossings, dict(data.get("unrun", {})), dict(data.get("covers", {}))


def run_names(crossings):
    """Every run as CROSSING.BENCH, a bench's runs together, in the order of the benches' first mention."""
    benches = list(dict.fromkeys(bench for crossing in crossings for bench in crossing.benches))
    return [f"{crossing.name}.{bench}" for bench in benches for crossing in crossings if bench in crossing.benches]


def arguments_of(crossings, run):
    """The bench and settings of signoff sim for one run."""
    match = RUN_NAME.match(run)
    found = [crossing for crossing in crossings if match and crossing.name == match[1]]
    if not found or match[2] not in found[0].benches:
        raise TableError(f"'{run}' is no run of the crossing list")
    crossing = found[0]
    return f"{match[2]} --corner {crossing.corner} " + " ".join(f"--at {key}={value:g}" for key, value in crossing.at.items())


def locator(crossing):
    """Checks that a values or log entry lies at the crossing, and keys it by the crossing's name."""
    def locate(where, place):
        corner, *settings = where.split() or [""]
        found = {}
        for setting in settings:
            key, equals, value = setting.partition("=")
            if not equals:
                raise TableError(f"{place}: '{where}' has a setting without a value")
            found[key] = number(value, place)
        same = corner == crossing.corner and found.keys() == crossing.at.keys() and all(
            math.isclose(found[key], crossing.at[key], rel_tol=1e-9, abs_tol=1e-12) for key in found)
        if not same:
            raise TableError(f"{place}: '{where}' is not crossing {crossing.name} ({crossing.corner} "
                             + " ".join(f"{key}={value:g}" for key, value in crossing.at.items()) + ")")
        return crossing.name
    return locate


# RUNS

def read_run(folder, crossing, bench, scales):
    """The figures, provenance and stopped rows of one run folder CROSSING.BENCH with its log beside it."""
    name = f"{crossing.name}.{bench}"
    run = Run(label=name)
    provenance = read_provenance(folder / name / "run.txt")
    if provenance is None:
        raise TableError(f"{folder / name / 'run.txt'}: no such file, so the run is not known")
    run.commit, run.command = provenance["commit"], provenance["command"]
    run.status = provenance.get("status", "")
    run.cpu = provenance.get("cpu_seconds", "")
    locate = locator(crossing)
    run.failures = read_failures(folder / f"{name}.log", scales, 1.0, locate, FAILED_AT)
    values = folder / name / "spec" / "values.csv"
    if values.is_file() or not run.failures:
        read_values(values, run, scales, 1.0, locate)
    return run


# TABLE

def result(row, value):
    if margin(row, value) >= 0:
        return "met"
    return "missed (stretch row)" if row.stretch else "missed"


def write_table(crossings, rows, runs, unrun, covers):
    lines = ["Generated by tools/crossing_table.py (make crossings). Edit the script or rerun it, never this file.", "",
             "# Block benches at the crossings of the specification's ranges", "",
             "Each block's shortest bench runs once at each crossing, one signoff sim of one corner with its "
             "settings changed by --at, on the schematic. The margin is the distance to the limit in the row's unit, "
             "negative where the row is missed. A bench that stopped gives no figure, and its reason is given.", "",
             "| Crossing | Bench | Row | Figure | Limit | Unit | Margin | Result | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for crossing in crossings:
        for bench in crossing.benches:
            run = runs[(crossing.name, bench)]
            chosen = [row for row in rows if row.bench == bench and crossing.corner in row.corners]
            if not chosen:
                raise TableError(f"bench {bench} has no row at corner {crossing.corner}")
            for row in chosen:
                values = run.values.get((row.name, crossing.name))
                stopped = run.failures.get((row.name, crossing.name))
                if not values and stopped is None:
                    raise TableError(f"{run.label}: no figure for {row.name}")
                if values:
                    value = worst(row, values)
                    cells = [f"{value:.4g}", limit_text(row), row.unit, f"{margin(row, value):.4g}", result(row, value)]
                elif STOPPED.match(stopped):
                    cells = ["none", limit_text(row), row.unit, "", f"stopped: {STOPPED.sub('', stopped)}"]
                else:
                    cells = ["none", limit_text(row), row.unit, "", f"not measured: {stopped.split(' (only: ')[0]}"]
                lines.append(f"| {crossing.name} | {bench} | {row.name} | " + " | ".join(cells) + f" | {run.label} |")

    lines += ["", "## Crossings", "", "| Crossing | Corner | Settings | Conditions |", "|---|---|---|---|"]
    for crossing in crossings:
        settings = ", ".join(f"{key} = {value:g}" for key, value in crossing.at.items())
        lines.append(f"| {crossing.name} | {crossing.corner} | {settings} | {crossing.about} |")

    benches = list(dict.fromkeys(bench for crossing in crossings for bench in crossing.benches))
    lines += ["", "## Benches", "", "| Bench | Blocks |", "|---|---|"]
    lines += [f"| {bench} | {covers.get(bench, 'not stated')} |" for bench in benches]

    lines += ["", "## Runs", "", "| Run | Commit | Command | Exit status | CPU (s) | Source |", "|---|---|---|---|---|---|"]
    for crossing in crossings:
        for bench in crossing.benches:
            run = runs[(crossing.name, bench)]
            sources = sorted(set(run.netlists.values())) or ["none"]
            lines.append(f"| {run.label} | {run.commit} | `{run.command}` | {run.status or 'not recorded'} | "
                         f"{run.cpu or 'not recorded'} | {', '.join(sources)} |")
    if unrun:
        lines += ["", "## Blocks not run", "", "| Block | Reason |", "|---|---|"]
        lines += [f"| {block} | {reason} |" for block, reason in unrun.items()]
    return "\n".join(lines) + "\n"


def build(arguments):
    benches, rows, scales = read_config(arguments.config)
    crossings, unrun, covers = read_crossings(arguments.crossings, scales)
    for crossing in crossings:
        for bench in crossing.benches:
            if bench not in benches:
                raise TableError(f"crossing {crossing.name} names bench {bench}, which is no bench of {arguments.config}")
    folder = Path(arguments.runs)
    runs = {(crossing.name, bench): read_run(folder, crossing, bench, scales)
            for crossing in crossings for bench in crossing.benches}
    return write_table(crossings, rows, runs, unrun, covers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the block benches at the crossings of the corners.")
    parser.add_argument("--config", default="signoff/caiven.toml")
    parser.add_argument("--crossings", default="benches/crossings.toml")
    parser.add_argument("--runs", default="build/crossings", help="the signoff sim folders CROSSING.BENCH")
    parser.add_argument("--out", help="Markdown file to write; standard output without it")
    parser.add_argument("--list", action="store_true", help="print every run CROSSING.BENCH and stop")
    parser.add_argument("--arguments", metavar="RUN", help="print the bench and settings of one run and stop")
    arguments = parser.parse_args(argv)

    try:
        if arguments.list:
            print(" ".join(run_names(read_crossings(arguments.crossings)[0])))
            return 0
        if arguments.arguments:
            print(arguments_of(read_crossings(arguments.crossings)[0], arguments.arguments))
            return 0
        text = build(arguments)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_output(text, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
