import json
import math
import re

from spicerun import BenchError

TIME_SCALE = {"ps": 1e-3, "ns": 1.0}
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CHECKS = {"setup": "max", "hold": "min"}


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {value}")
    return value


# CORNER SLACK

def corner_slacks(text, corners):
    """{(corner, check): worst slack in ns} from the report that flow/corner_slack.tcl writes."""
    unit = re.match(r"time unit (\w+)\s*$", text.splitlines()[0] if text.strip() else "")
    if not unit or unit.group(1) not in TIME_SCALE:
        raise BenchError("the corner slack report does not start with a time unit of ps or ns")
    scale = TIME_SCALE[unit.group(1)]

    sections = {}
    current = None
    for line in text.splitlines()[1:]:
        heading = re.match(r"== (\w+) (\w+)\s*$", line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current[1] not in CHECKS:
                raise BenchError(f"the corner slack report has an unknown check '{current[1]}'")
            if current in sections:
                raise BenchError(f"the corner slack report has {current[0]} {current[1]} twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)

    slacks = {}
    for corner in corners:
        for check, delay in CHECKS.items():
            lines = sections.get((corner, check))
            if lines is None:
                raise BenchError(f"the corner slack report has no {corner} {check} section")
            slacks[corner, check] = _section_slack(lines, corner, check, delay) * scale
    return slacks


def _section_slack(lines, corner, check, delay):
    where = f"{corner} {check}"
    paths = 0
    values = []
    for line in lines:
        if line.startswith("Path Type:"):
            paths += 1
            if line.split(":", 1)[1].strip() != delay:
                raise BenchError(f"{where}: a path of type '{line.split(':', 1)[1].strip()}', not {delay}")
        elif line.startswith("Corner:"):
            if line.split(":", 1)[1].strip() != corner:
                raise BenchError(f"{where}: a path timed at corner '{line.split(':', 1)[1].strip()}'")
        elif "slack (" in line:
            found = SLACK.match(line)
            if not found:
                raise BenchError(f"{where}: unreadable slack line '{line.strip()}'")
            value = _number(found.group(1), f"{where} slack")
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise BenchError(f"{where}: slack {value} marked {found.group(2)}")
            values.append(value)
    if not values:
        raise BenchError(f"{where}: no path was reported")
    if len(values) != paths:
        raise BenchError(f"{where}: {paths} paths but {len(values)} slack lines")
    return min(values)


def worst(slacks, check):
    """Worst slack of one check over the corners, and its corner."""
    found = [(value, corner) for (corner, name), value in slacks.items() if name == check]
    if not found:
        raise BenchError(f"no {check} slack at any corner")
    return min(found)


# VIOLATIONS

def electrical_violations(text):
    """Max slew, fanout and capacitance violations from the flow's final report."""
    counts = {}
    for kind in ("slew", "fanout", "cap"):
        found = re.findall(rf"(?m)^max {kind} violation count (\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the final report has {len(found)} 'max {kind} violation count' lines, not one")
        counts[kind] = int(_number(found[0], f"max {kind} violation count"))
    return counts


def antenna_violations(text):
    """Net and pin violations of the last antenna check in a stage's log."""
    total = 0
    for kind in ("net", "pin"):
        found = re.findall(rf"(?m)^\[INFO ANT-\d+\] Found (\S+) {kind} violations\.?\s*$", text)
        if not found:
            raise BenchError(f"the log has no antenna check ('Found N {kind} violations')")
        total += int(_number(found[-1], f"antenna {kind} violations"))
    return total


def metrics(text, names, what):
    """Named numbers from a stage's metrics file (JSON)."""
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{what} is not JSON: {error}") from None
    values = {}
    for name in names:
        if name not in table:
            raise BenchError(f"{what} has no {name}")
        values[name] = _number(str(table[name]), f"{what} {name}")
    return values
