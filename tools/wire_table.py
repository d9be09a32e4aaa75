#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Benches whose figures do not come from the schematic alone.
SOURCES = {"model": "model, from block runs on the schematic", "logic": "model, typed-in nominal figures",
           "reset": "RTL"}


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    corners: list
    stretch: bool


@dataclass
class Run:
    """Figures of one report, {(row, corner): [values]}, with where they came from."""
    label: str
    values: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)
    commit: str = ""
    command: str = ""
    failures: dict = field(default_factory=dict)


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_config(path):
    """The benches {name: sees wire_scale} and the rows of a configuration and the files it includes."""
    path = Path(path)
    root = path.resolve().parent.parent
    config = read_toml(path)
    parts = [config]
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append(read_toml(root / include))

    scales = {corner["name"]: corner.get("params", {}).get("wire_scale") for part in parts
              for corner in part.get("corner", [])}
    corners = list(scales)
    benches = {bench["name"]: "no_corners" not in bench for part in parts for bench in part.get("bench", [])}
    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            figure = spec.get("figure", "")
            if "." not in figure:
                raise TableError(f"row {spec.get('name')}: figure '{figure}' names no bench")
            rows.append(Row(name=spec["name"], bench=figure.split(".")[0], low=spec.get("min"), high=spec.get("max"),
                            unit=spec.get("unit", ""), corners=spec.get("corners", corners),
                            stretch=bool(spec.get("stretch", False))))
    if not rows:
        raise TableError(f"{path}: no [[spec]] row")
    return benches, rows, scales


# REPORTS

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: '{text}' is not a finite number")
    return value


def corner_of(where, scales, scale, place):
    """The corner of a values entry ("tt", or "tt wire_scale=2.0" under --at), which must be at scale."""
    corner, *settings = where.split() or [""]
    if corner not in scales:
        raise TableError(f"{place}: '{where}' names no corner")
    found = scales[corner]
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or name != "wire_scale":
            raise TableError(f"{place}: '{where}' sets more than wire_scale")
        found = number(value, place)
    if found is None:
        raise TableError(f"{place}: corner {corner} gives no wire_scale")
    if not math.isclose(float(found), scale):
        raise TableError(f"{place}: '{where}' is at wire_scale {found:g}, not {scale:g}")
    return corner


def read_values(path, run, scales, scale, locate=None):
    """Add the rows of a signoff spec/values.csv, all at wire_scale scale, to run. locate(where, place) can
    replace the check of the where column, and returns the key that the values go under."""
    locate = locate or (lambda where, place: corner_of(where, scales, scale, place))
    if not path.is_file():
        raise TableError(f"{path}: no such report")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (header {reader.fieldnames})")
        for line, entry in enumerate(reader, start=2):
            if None in entry.values() or None in entry:
                raise TableError(f"{path}:{line}: ragged line")
            key = (entry["row"], locate(entry["where"], f"{path}:{line}"))
            run.values.setdefault(key, []).append(number(entry["value"], f"{path}:{line}"))
            run.netlists[key] = entry.get("netlist") or ""


def read_provenance(path):
    if not path.is_file():
        return None
    fields = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            fields[name.strip()] = value.strip()
    if not fields.get("commit") or not fields.get("command"):
        raise TableError(f"{path}: no commit or command")
    return fields


def git(*arguments):
    try:
        return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return ""


def cells_commit(report):
    """HEAD, when every cell that the report hashed is unchanged since, else a note that it is unknown."""
    head = git("rev-parse", "--short", "HEAD").strip()
    inputs = report.get("inputs") or {}
    if not head or not inputs:
        return "not recorded"
    for name, digest in inputs.items():
        try:
            if hashlib.sha256(Path(name).read_bytes()).hexdigest() != digest:
                return f"not recorded, cells differ from {head}"
        except OSError:
            return f"not recorded, {name} is missing"
    if git("status", "--porcelain", "--untracked-files=no", *inputs):
        return f"not recorded, cells differ from {head}"
    return f"not recorded, cells as at {head}"


def read_signoff_run(path, scales):
    """A signoff run's report.json with the spec/values.csv beside it."""
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such report") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "spec" not in (report.get("checks") or {}):
        raise TableError(f"{path}: the report has no spec check")
    run = Run(label="wire_scale 1")
    read_values(path.parent / "spec" / "values.csv", run, scales, 1.0)
    for item in report["checks"]["spec"].get("items") or []:
        text = item.get("text") or ""
        if item.get("status") in ("fail", "error") and "gave no value" in text:
            for corner, reason in FAILED_ITEM.findall(text):
                if corner not in scales:
                    raise TableError(f"{path}: item {item.get('name')} names no corner in '{text}'")
                run.failures[(item.get("name"), corner)] = reason.strip().replace("|", "/")
            if not any(name == item.get("name") for name, _ in run.failures):
                raise TableError(f"{path}: item {item.get('name')} gave no value, and no run that failed is named")
    provenance = read_provenance(path.parent / "run.txt")
    if provenance:
        run.commit, run.command = provenance["commit"], provenance["command"]
    else:
        run.commit, run.command = cells_commit(report), "signoff run"
    return run, report.get("figures") or {}


def read_sims(folder, benches, scales, scale):
    """One signoff sim folder a bench, each with spec/values.csv and run.txt."""
    runs = {}
    for bench in benches:
        run = Run(label=f"wire_scale {scale:g}")
        read_values(folder / bench / "spec" / "values.csv", run, scales, scale)
        provenance = read_provenance(folder / bench / "run.txt")
        if provenance is None:
            raise TableError(f"{folder / bench / 'run.txt'}: no such file, so the run is not known")
        run.commit, run.command = provenance["commit"], provenance["command"]
        run.failures = read_failures(folder / f"{bench}.log", scales, scale)
        runs[bench] = run
    return runs


# A run that gave no figure, as signoff sim reports it:
# row power, not measured: 1 of 3 runs gave no value: at ss wire_scale=2.0, the command of bench power exited
# with 1: error: bench power: ...; see ...
FAILED_ROW = re.compile(r"^row (\S+), not measured: ")
FAILED_REASON = (r", (?:the command of bench \S+ exited with \d+: error: )?"
                 r"((?:(?<=error: ).*?)|no line '[^']*' was printed)(?:; see | \(only|$)")
FAILED_RUN = re.compile(r"at (\S+ wire_scale=\S+)" + FAILED_REASON)
# The same in a report's item, where the corner carries no settings.
FAILED_ITEM = re.compile(r"at (\S+)" + FAILED_REASON)


def read_failures(path, scales, scale, locate=None, pattern=FAILED_RUN):
    """{(row, corner): reason} of the rows that a sim's log reports as not measured; none without a log."""
    locate = locate or (lambda where, place: corner_of(where, scales, scale, place))
    failures = {}
    if not path.is_file():
        return failures
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        row = FAILED_ROW.match(line)
        if not row:
            continue
        runs = pattern.findall(line)
        if not runs:
            raise TableError(f"{path}:{number}: a row not measured without a run that failed")
        for where, reason in runs:
            corner = locate(where, f"{path}:{number}")
            failures[(row[1], corner)] = reason.strip().replace("|", "/")
    return failures


def is_pending(key, pending):
    """Whether a key of the pending list, which may hold *, covers key."""
    return any(fnmatch.fnmatchcase(key, entry) for entry in pending)


def pending_keys(path):
    """The keys of a pending list, the first word of each line that is not blank or a comment."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such pending list") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


# TABLE

def worst(row, values):
    if row.high is not None and row.low is None:
        return max(values)
    if row.low is not None and row.high is None:
        return min(values)
    return min(values, key=lambda value: margin(row, value))


def margin(row, value):
    margins = []
    if row.high is not None:
        margins.append(row.high - value)
    if row.low is not None:
        margins.append(value - row.low)
    return min(margins)


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts)


def figure(run, row, corner):
    values = run.values.get((row.name, corner))
    if not values:
        raise TableError(f"{run.label}: no figure for {row.name} at {corner}")
    return worst(row, values)


def not_measured(run, row, corner):
    """Why run has no figure of row at corner, or None where it has one. signoff keeps no value of a row
    whose run gave none at some corner, so the other corners of that row are not measured either."""
    if run.values.get((row.name, corner)):
        return None
    if (row.name, corner) in run.failures:
        return run.failures[(row.name, corner)]
    failed = [where for name, where in run.failures if name == row.name]
    if failed:
        return f"signoff keeps no value of a row that gave none at {', '.join(failed)}"
    return None


def source(run, row, corner):
    return SOURCES.get(row.bench) or run.netlists.get((row.name, corner)) or "not stated"


def check_figures(base, figures, rows):
    """The report's worst figure of each row must be among the values beside it."""
    for row in rows:
        reported = figures.get(f"spec.{row.name}")
        if reported is None:
            continue
        values = [value for (name, _), entries in base.values.items() if name == row.name for value in entries]
        if not any(math.isclose(reported, value, rel_tol=1e-6, abs_tol=1e-12) for value in values):
            raise TableError(f"report figure spec.{row.name} = {reported:g} is not among its values {values}")


def write_table(rows, benches, base, study, corners, left_out, unbuilt, scale):
    lines = ["Generated by tools/wire_table.py (make wire-study). Edit the script or rerun it, never this file.", "",
             f"# Margins with the ring and TDC wire loads at {scale:g} times the estimate", "",
             f"Every row is read at wire_scale 1 and {scale:g} at each of its corners. The margin is the distance to "
             "the limit in the row's unit, negative where the row is not met, and the move is the change of the "
             f"figure from wire_scale 1 to {scale:g}. The runs that made each figure are listed below the table.", "",
             f"| Row | Corner | Limit | Unit | wire_scale 1 | Margin | wire_scale {scale:g} | Margin | Move | Source | Note |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for corner in [corner for corner in row.corners if corner in corners]:
            reasons = [(label, not_measured(run, row, corner))
                       for label, run in (("1", base[row.bench]), (f"{scale:g}", study[row.bench]))]
            if any(reason is not None for _, reason in reasons):
                cells = []
                for (_, reason), run in zip(reasons, (base[row.bench], study[row.bench])):
                    value = None if reason is not None else figure(run, row, corner)
                    cells.append("not measured | " if value is None else f"{value:.5g} | {margin(row, value):.5g}")
                notes = [f"no figure at wire_scale {label}: {reason}" for label, reason in reasons if reason is not None]
                lines.append(f"| {row.name} | {corner} | {limit_text(row)} | {row.unit} | {cells[0]} | {cells[1]} | | "
                             f"{source(base[row.bench], row, corner)} | {', '.join(notes)} |")
                continue
            first = figure(base[row.bench], row, corner)
            origin = source(base[row.bench], row, corner)
            notes = []
            if not benches[row.bench]:
                notes.append("the bench does not see wire_scale")
            if row.stretch:
                notes.append("stretch row")
            second = figure(study[row.bench], row, corner)
            if source(study[row.bench], row, corner) != origin:
                origin += " / " + source(study[row.bench], row, corner)
            lines.append(f"| {row.name} | {corner} | {limit_text(row)} | {row.unit} | {first:.5g} | "
                         f"{margin(row, first):.5g} | {second:.5g} | {margin(row, second):.5g} | "
                         f"{second - first:+.5g} | {origin} | {', '.join(notes)} |")

    lines += ["", "## Runs", "", "| Bench | wire_scale | Commit | Command |", "|---|---|---|---|"]
    for bench in dict.fromkeys(row.bench for row in rows):
        lines.append(f"| {bench} | 1 | {base[bench].commit} | `{base[bench].command}` |")
        lines.append(f"| {bench} | {scale:g} | {study[bench].commit} | `{study[bench].command}` |")
    if left_out:
        lines += ["", "Left out of this run: " + ", ".join(left_out) + "."]
    if unbuilt:
        lines += ["", "No bench yet, so no figure at either wire_scale (open in signoff/pending): "
                  + ", ".join(unbuilt) + "."]
    return "\n".join(lines) + "\n"


def build(arguments):
    benches, rows, scales = read_config(arguments.config)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    chosen = arguments.benches.split(",") if arguments.benches else None

    left_out = []
    unbuilt = []
    for bench in chosen or []:
        if bench not in benches:
            raise TableError(f"--benches names {bench}, which is no bench of {arguments.config}")
    selected = []
    for row in rows:
        if row.bench not in benches:
            if not is_pending(f"{Path(arguments.config).stem}:spec:{row.name}", pending_keys(arguments.pending)):
                raise TableError(f"row {row.name}: no bench {row.bench} in {arguments.config}, and "
                                 f"{arguments.pending} does not list it")
            unbuilt.append(f"{row.name} (bench {row.bench})")
        elif chosen is not None and row.bench not in chosen:
            left_out.append(f"{row.name} (bench {row.bench})")
        elif not any(corner in corners for corner in row.corners):
            left_out.append(f"{row.name} (corners {', '.join(row.corners)})")
        else:
            selected.append(row)
    if not selected:
        raise TableError("no row is left to tabulate")

    used = list(dict.fromkeys(row.bench for row in selected))
    base_path = Path(arguments.base)
    if base_path.is_dir():
        base = read_sims(base_path, used, scales, 1.0)
    else:
        run, figures = read_signoff_run(base_path, scales)
        check_figures(run, figures, selected)
        base = {bench: run for bench in used}
    study = read_sims(Path(arguments.study), used, scales, arguments.scale)
    return write_table(selected, benches, base, study, corners, left_out, unbuilt, arguments.scale)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate every row at wire_scale 1 and 2.")
    parser.add_argument("--config", default="signoff/caiven.toml")
    parser.add_argument("--base", default="build/signoff/caiven/report.json",
                        help="a signoff run's report.json, or a folder of signoff sim folders, at wire_scale 1")
    parser.add_argument("--study", default="build/wire", help="the signoff sim folders at --scale")
    parser.add_argument("--scale", type=float, default=2.0, help="the wire_scale of the study")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list that holds rows with no bench")
    parser.add_argument("--benches", help="only the rows of these benches, the others named as left out")
    parser.add_argument("--out", help="Markdown file to write; standard output without it")
    parser.add_argument("--list-benches", action="store_true", help="print the benches that the rows name and stop")
    arguments = parser.parse_args(argv)

    try:
        if arguments.list_benches:
            benches, rows, _ = read_config(arguments.config)
            print(" ".join(bench for bench in benches if any(row.bench == bench for row in rows)))
            return 0
        text = build(arguments)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_output(text, arguments.out)
    return 0


def write_output(text, out):
    """The table into the file out, or to standard output without one."""
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    sys.exit(main())
