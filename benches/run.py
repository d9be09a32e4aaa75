#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import sys
import traceback
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spicerun  # noqa: E402


def overrides(items):
    table = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            table[name.strip().lower()] = float(value)
        except ValueError:
            raise spicerun.BenchError(f"--at {item}: expected NAME=NUMBER") from None
    return table


def load(name):
    if not re.fullmatch(r"\w+", name):
        raise spicerun.BenchError(f"'{name}' is not a bench name")
    path = HERE / f"bench_{name}.py"
    if not path.is_file():
        known = sorted(item.stem[len("bench_"):] for item in HERE.glob("bench_*.py"))
        raise spicerun.BenchError(f"unknown bench '{name}' (known: {', '.join(known) or 'none'})")
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "main", None)):
        raise spicerun.BenchError(f"{path.name} has no main(context)")
    return module


def main():
    parser = argparse.ArgumentParser(description="Run one Caiven bench, under signoff or standalone.")
    parser.add_argument("name")
    parser.add_argument("--corner", help="standalone corner (tt, ss, ff); signoff sets its own")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="standalone override of vdd, temp or a corner parameter")
    arguments = parser.parse_args()

    try:
        module = load(arguments.name)
        if os.environ.get("SIGNOFF_DIR"):
            if arguments.corner and arguments.corner != os.environ.get("SIGNOFF_CORNER"):
                raise spicerun.BenchError("--corner is set by signoff, not on the command line")
            if arguments.at:
                raise spicerun.BenchError("--at is set by signoff, not on the command line")
            context = spicerun.from_signoff(arguments.name)
        else:
            context = spicerun.standalone(arguments.name, arguments.corner or "tt", overrides(arguments.at))
            spicerun.note(f"standalone run in {context.folder}")
        module.main(context)
        spicerun.note(f"bench {arguments.name} at {context.corner}: {context.cpu_seconds:.1f} s CPU in ngspice")
    except spicerun.BenchError as error:
        print(f"error: bench {arguments.name}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"error: bench {arguments.name}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
