import importlib.util
import io
import math
import os
import sys
import tempfile
import threading
import time
import contextlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "spicerun"
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

passed = 0
failed = 0


def check(condition, name):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}")


def raises(action, name, text=""):
    try:
        action()
    except BenchError as error:
        check(text.lower() in str(error).lower(), f"{name} (message: {error})")
        return
    check(False, name)


# FIXTURES

scratch = Path(tempfile.mkdtemp(prefix="caiven_spicerun_"))
fake = scratch / "bin" / "ngspice"
fake.parent.mkdir()
fake.write_text('#!/bin/sh\n[ -n "$FAKE_SLEEP" ] && sleep "$FAKE_SLEEP"\ncat "$FAKE_LOG"\nexit "${FAKE_EXIT:-0}"\n')
fake.chmod(0o755)
os.environ["PATH"] = f"{fake.parent}:{os.environ['PATH']}"
os.environ["SPICE_USERINIT_DIR"] = str(scratch)


def context(folder_name="work"):
    folder = scratch / folder_name
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text("* header\n.param vdd=0.7\n")
    (folder / "cells.spice").write_text("* cells\n")
    return spicerun.Context(bench="fake", corner="tt", folder=folder, header=folder / "header.spice",
                            netlist=folder / "cells.spice", vdd=0.7, temp=25, params={"cap_scale": 1.0})


def fake_run(log, exit_code=0, sleep="", **options):
    os.environ["FAKE_LOG"] = str(CASES / log)
    os.environ["FAKE_EXIT"] = str(exit_code)
    os.environ["FAKE_SLEEP"] = sleep
    work = context()
    deck = work.write_deck("probe", "V1 a 0 0\n.tran 1p 10p\n")
    return work, work.run_ngspice(deck, **options)


# LOG CHECKS

text = (CASES / "clean.log").read_text()
try:
    spicerun.check_log(text)
    check(True, "clean log passes")
except BenchError:
    check(False, "clean log passes")
values = spicerun.parse_measures(text)
check(math.isclose(values.get("period", 0), 3e-10), "period parsed")
check(math.isclose(values.get("rise1", 0), 5e-12), "rise1 parsed")
check("total" not in values and "doing" not in values, "no stray values")

raises(lambda: spicerun.check_log((CASES / "abort_exit0.log").read_text()), "abort line", "Timestep too small")
raises(lambda: spicerun.check_log((CASES / "failed_measure.log").read_text()), "failed measure", "bad")
raises(lambda: spicerun.check_log((CASES / "error_line.log").read_text()), "error line", "error")
try:
    spicerun.check_log((CASES / "failed_measure.log").read_text(), may_fail=["bad"])
    check(True, "allowed failed measure")
except BenchError:
    check(False, "allowed failed measure")

# RUNS WITH A FAKE NGSPICE

work, measures = fake_run("clean.log")
check(math.isclose(measures.need("period"), 3e-10), "run returns measures")
check(measures.cpu_seconds >= 0 and work.cpu_seconds == measures.cpu_seconds, "cpu seconds counted")
check(measures.log.is_file(), "log kept")
raises(lambda: measures.need("absent"), "missing measure", "absent")

raises(lambda: fake_run("abort_exit0.log"), "abort with exit 0", "Timestep too small")
raises(lambda: fake_run("failed_measure.log"), "run with failed measure", "measure bad failed")
raises(lambda: fake_run("clean.log", exit_code=1), "non-zero exit", "exited with 1")
raises(lambda: fake_run("clean.log", sleep="5", minutes=0.01), "time-out", "not finished")

missing = context("missing")
missing.netlist.unlink()
raises(lambda: missing.write_deck("probe", "V1 a 0 0\n"), "missing netlist", "cells.spice")
written = context("written")
deck = written.write_deck("probe", "V1 a 0 0\n")
written.netlist.unlink()
raises(lambda: written.run_ngspice(deck), "netlist gone before the run", "missing")

os.environ.pop("SPICE_USERINIT_DIR")
raises(lambda: fake_run("clean.log"), "no start-up file", "SPICE_USERINIT_DIR")
os.environ["SPICE_USERINIT_DIR"] = str(scratch)

# DECKS

work = context("decks")
body = "V1 a 0 0\n.tran 1p 10p\n.control\nrun\nwrdata out.txt v(a)\n.endc\n"
deck_text = work.write_deck("control", body).read_text()
lines = deck_text.splitlines()
check(lines[0].startswith("*"), "title line")
check(lines[1] == f'.include "{work.header}"' and lines[2] == f'.include "{work.netlist}"', "header then netlist")
check("wrdata out.txt v(a)\nquit\n.endc" in deck_text, "quit closes the control block")
check(deck_text.rstrip().endswith(".end"), "deck ends with .end")
already = work.write_deck("quitting", body.replace(".endc", "quit\n.endc")).read_text()
check(already.splitlines().count("quit") == 1, "quit not doubled")

raises(lambda: work.write_deck("leaf", "V1 a 0 0\n", include=["nor_stage.sp"]), "leaf cell refused", "leaf cell")
raises(lambda: work.write_deck("absent", "V1 a 0 0\n", include=["no_such_level.sp"]), "missing level", "missing")

# FIGURES

stream = io.StringIO()
with contextlib.redirect_stdout(stream):
    spicerun.emit("low_ghz", 1.234567891)
check(stream.getvalue() == "low_ghz = 1.23457\n", "emit format")
raises(lambda: spicerun.emit("low_ghz", float("nan")), "emit nan", "nan")
raises(lambda: spicerun.emit("low_ghz", None), "emit none", "no numeric value")
raises(lambda: spicerun.emit("low ghz", 1.0), "emit bad name", "identifier")

# PARALLEL

active = 0
peak = 0
lock = threading.Lock()


def job(item):
    global active, peak
    with lock:
        active += 1
        peak = max(peak, active)
    time.sleep(0.05)
    with lock:
        active -= 1
    return item * 10


check(spicerun.parallel(job, range(6)) == [0, 10, 20, 30, 40, 50], "parallel keeps order")
check(peak == 2, "at most two at once")


def broken(item):
    if item == 2:
        raise BenchError("run 2 failed")
    return item


raises(lambda: spicerun.parallel(broken, range(4)), "parallel passes a failure on", "run 2 failed")

# SIGNOFF ENVIRONMENT

signoff_dir = context("signoff")
environment = {"SIGNOFF_DIR": str(signoff_dir.folder), "SIGNOFF_HEADER": str(signoff_dir.header),
               "SIGNOFF_NETLIST": str(signoff_dir.netlist), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665",
               "SIGNOFF_TEMP": "125", "SIGNOFF_RES_SCALE": "1.2", "SIGNOFF_CAP_SCALE": "1.2",
               "SIGNOFF_WIRE_CAP": "1.5e-16", "SIGNOFF_WIRE_SCALE": "2"}
os.environ.update(environment)
made = spicerun.from_signoff("fake")
check(made.corner == "ss" and made.vdd == 0.665 and made.param("wire_scale") == 2.0, "signoff context")
raises(lambda: made.param("unknown"), "unknown parameter", "unknown")
os.environ.pop("SIGNOFF_NETLIST")
raises(lambda: spicerun.from_signoff("fake"), "signoff without netlist", "SIGNOFF_NETLIST")
os.environ["SIGNOFF_NETLIST"] = str(signoff_dir.netlist)

# RUNNER

specification = importlib.util.spec_from_file_location("runner", ROOT / "benches" / "run.py")
runner = importlib.util.module_from_spec(specification)
specification.loader.exec_module(runner)
benches = scratch / "benches"
benches.mkdir()
(benches / "bench_good.py").write_text("from spicerun import emit\n\ndef main(context):\n    emit('answer', 42)\n")
(benches / "bench_bad.py").write_text("def main(context):\n    raise ValueError('broken bench')\n")
(benches / "bench_empty.py").write_text("value = 1\n")
runner.HERE = benches


def run_bench(*arguments):
    sys.argv = ["run.py", *arguments]
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = runner.main()
    return code, output.getvalue(), errors.getvalue()


code, output, errors = run_bench("good")
check(code == 0 and output == "answer = 42\n", "bench runs under signoff")
code, output, errors = run_bench("bad")
check(code != 0 and "broken bench" in errors, "exception gives non-zero exit")
code, output, errors = run_bench("missing")
check(code != 0 and "unknown bench 'missing'" in errors, "unknown bench")
code, output, errors = run_bench("empty")
check(code != 0 and "no main" in errors, "bench without main")
code, output, errors = run_bench("../x")
check(code != 0, "bench name with a path")
code, output, errors = run_bench("good", "--corner", "ff")
check(code != 0 and "set by signoff" in errors, "corner clash under signoff")

for key in environment:
    os.environ.pop(key, None)
raises(lambda: spicerun.standalone("fake", "xx"), "unknown standalone corner", "unknown corner")
raises(lambda: spicerun.standalone("fake", "tt", {"wire_size": 2}), "unknown override", "not a corner parameter")

os.system(f"rm -rf '{scratch}'")
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
