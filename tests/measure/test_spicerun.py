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
sys.path.insert(0, str(ROOT / "tests"))

import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402
from checks import check, finish  # noqa: E402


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

# DAC MEASUREMENTS

import bench_dac  # noqa: E402

lsb = 0.15 / 128
ideal = [0.47 + code * lsb for code in range(128)]
dnl, inl = bench_dac.linearity(ideal, 0.47, 0.62)
check(max(abs(value) for value in dnl + inl) < 1e-9, "linearity of an ideal string")
dnl, inl = bench_dac.linearity([0.47 + 2 * code * lsb for code in range(128)], 0.47, 0.62)
check(all(abs(value - 1) < 1e-9 for value in dnl) and abs(inl[127] - 127) < 1e-6, "linearity at twice the LSB")
raised = [level + (0.3 * lsb if code >= 20 else 0) - (0.6 * lsb if code >= 100 else 0) for code, level in enumerate(ideal)]
dnl, inl = bench_dac.linearity(raised, 0.47, 0.62)
check(abs(dnl[19] - 0.3) < 1e-9 and abs(dnl[99] + 0.6) < 1e-9 and abs(min(dnl) + 0.6) < 1e-9 and abs(max(dnl) - 0.3) < 1e-9,
      "linearity finds a high step low and a low step high")
dnl, inl = bench_dac.linearity([level + (0.6 * lsb if code >= 20 else 0) - (0.3 * lsb if code >= 100 else 0)
                                for code, level in enumerate(ideal)], 0.47, 0.62)
check(abs(dnl[19] - 0.6) < 1e-9 and abs(dnl[99] + 0.3) < 1e-9 and abs(inl[50] - 0.6) < 1e-9, "linearity in the other order")
raises(lambda: bench_dac.linearity(ideal[:127], 0.47, 0.62), "linearity with a code missing", "128 levels")
raises(lambda: bench_dac.linearity(ideal[:60] + [math.nan] + ideal[61:], 0.47, 0.62), "linearity with a NaN", "finite")
raises(lambda: bench_dac.linearity(ideal, 0.62, 0.47), "linearity with the ends swapped", "above floor")


def wave(tau, ripple=0.0, period=0.3e-9, sign=1.0, step=2e-12, end=6e-9):
    times = [index * step for index in range(int(end / step) + 1)]
    values = []
    for time in times:
        level = 0.0 if time < 1e-9 else sign * (1 - math.exp(-(time - 1e-9) / tau))
        values.append(0.5 + level + ripple * math.sin(2 * math.pi * time / period))
    return times, values


expected = 0.2e-9 * math.log(100)
times, values = wave(0.2e-9)
settle = bench_dac.settling(times, values, 1e-9, 6e-9, 0.01, 0.02e-9)
check(abs(settle - expected) < 0.02 * expected, f"settling of a 0.2 ns exponential ({settle:.4g} s)")
times, values = wave(0.4e-9)
settle = bench_dac.settling(times, values, 1e-9, 6e-9, 0.01, 0.02e-9)
check(abs(settle - 2 * expected) < 0.04 * expected, f"settling of a 0.4 ns exponential ({settle:.4g} s)")
times, values = wave(0.2e-9, sign=-1.0)
settle = bench_dac.settling(times, values, 1e-9, 6e-9, 0.01, 0.02e-9)
check(abs(settle - expected) < 0.02 * expected, f"settling of a falling exponential ({settle:.4g} s)")
times, values = wave(0.2e-9, ripple=0.1)
settle = bench_dac.settling(times, values, 1e-9, 6e-9, 0.01, 0.3e-9)
check(abs(settle - expected) < 0.1 * expected, f"settling through ripple of one window ({settle:.4g} s)")
settle = bench_dac.settling(times, values, 1e-9, 6e-9, 0.01, 0.02e-9)
check(settle > 4e-9, "ripple not averaged is never settled")
raises(lambda: bench_dac.settling(times[::-1], values, 1e-9, 6e-9, 0.01, 0.3e-9), "settling with falling times", "rising")
raises(lambda: bench_dac.settling(times, values[:-1], 1e-9, 6e-9, 0.01, 0.3e-9), "settling with a short list", "equal")
raises(lambda: bench_dac.settling(times, values[:5] + [math.inf] + values[6:], 1e-9, 6e-9, 0.01, 0.3e-9),
       "settling with an infinite sample", "finite")
raises(lambda: bench_dac.settling(times, values, 1e-9, 6e-9, 0.01, 2e-9), "settling window too long", "does not fit")

columns_file = scratch / "columns.txt"
columns_file.write_text(" time n0 vw_int\n 0.0 0.1 0.5\n 1e-12 0.2 0.6\n")
columns = bench_dac.read_columns(columns_file)
check(columns == {"time": [0.0, 1e-12], "n0": [0.1, 0.2], "vw_int": [0.5, 0.6]}, "wrdata columns by name")
columns_file.write_text(" time n0 vw_int\n 0.0 0.1 0.5\n 1e-12 0.2\n")
raises(lambda: bench_dac.read_columns(columns_file), "wrdata with a short row", "fields")
columns_file.write_text(" time n0 vw_int\n 0.0 0.1 x\n")
raises(lambda: bench_dac.read_columns(columns_file), "wrdata with a word", "not numeric")
raises(lambda: bench_dac.read_columns(scratch / "absent.txt"), "wrdata missing", "missing")

# HELD OPERATING POINT

point_file = scratch / "held.txt"
point_file.write_text("n0 = 6.978728e-01\nn1 = 1.135181e-01\nxring.bank0_2 = 6.97e-01\nxring.bank1_3 = 1.0e-06\n"
                      "cap2 = 6.99e-01\ncap3 = 9.6e-07\ncap2_b = 0.0\nxring.cap_b3 = 0.7\n"
                      "n.xring.nbank0_2#di = 0.5\nvdd#branch = -1.2e-03\n")
point = spicerun.operating_point(point_file)
check(abs(point["n1"] - 0.1135181) < 1e-9 and len(point) == 8, "operating point without device-internal nodes")
guess = {line.split()[1].split("=")[0]: float(line.split("=")[-1]) for line in spicerun.ring_nodeset(point, 0b00001000, 0.7)}
check(guess["v(xring.bank1_3)"] == point["n1"] and guess["v(xring.bank0_2)"] == 0.0, "bank nodes follow the word")
check(guess["v(cap3)"] == 0.7 and guess["v(cap2)"] == 0.0, "bank bits follow the word")
check(guess["v(xring.cap_b3)"] == 0.0 and guess["v(cap2_b)"] == 0.7, "bank complements follow the word")
guess = {line.split()[1].split("=")[0]: float(line.split("=")[-1]) for line in spicerun.ring_nodeset(point, 0b00000100, 0.7)}
check(guess["v(xring.bank0_2)"] == point["n0"] and guess["v(xring.bank1_3)"] == 0.0, "bank nodes in the other word")
check(guess["v(n0)"] == point["n0"], "other nodes as found")
point_file.write_text("n0 = 6.97e-01\nn1 = garbled\n")
raises(lambda: spicerun.operating_point(point_file), "garbled operating point", "not a node voltage")
point_file.write_text("Warning: nothing\n")
raises(lambda: spicerun.operating_point(point_file), "empty operating point", "no node voltage")
raises(lambda: spicerun.operating_point(scratch / "absent_point.txt"), "missing operating point", "not written")
raises(lambda: spicerun.ring_nodeset({"xring.bank4_1": 0.1}, 2, 0.7), "bank node without its main node", "no node n4")

# DCO HOLD

import bench_dco  # noqa: E402

check(bench_dco.snake([(0, 1), ("a", "b", "c")]) == [(0, "a"), (0, "b"), (0, "c"), (1, "c"), (1, "b"), (1, "a")],
      "snake order of two groups")
settings = bench_dco.hold_settings(list(range(32)))
check(len(set(settings)) == 16 and {(band, code) for band, code, _, _ in settings} == {(0, 0), (0, 127), (31, 0), (31, 127)},
      "hold settings cover both bands and both codes")
check({(loads, unit_range) for _, _, loads, unit_range in settings} == {(0, 0), (15, 0), (15, 1), (15, 2)},
      "hold settings cover loads off and every range with loads on")
check(all(sum(a != b for a, b in zip((x[0], x[1], x[2:]), (y[0], y[1], y[2:]))) == 1 for x, y in zip(settings, settings[1:])),
      "neighbouring hold settings differ in one group")

sources = bench_dco.hold_sources([(236, 0, 0, 0), (236, 0, 15, 2)], [0.0, 8e-9], 0.7)
check(sources["cap2"] == "dc 0" and sources["cap0"] == "dc 0.7", "unchanged bits stay at their complement")
prop = sources["prop14"]
check(prop.startswith("pwl(0 0.7 8e-09 0.7 ") and prop.endswith(" 8.02e-09 0)"), f"a load switched on falls at its driver input ({prop})")
check(sources["range1"].startswith("pwl(0 0.7 ") and sources["wint0"] == "dc 0.7", "range and code inputs")
ramp = [float(value) for value in prop[4:-1].split()[3::2]]
check(ramp == sorted(ramp, reverse=True) and len(ramp) == bench_dco.HOLD_EDGE_PARTS + 1, "the edge ramps in equal parts")

times = [index * 0.1e-9 for index in range(201)]
record = {"time": times}
for node in range(9):
    record[f"n{node}"] = [0.1 + 0.05 * node] * len(times)
record["n3"] = [0.4 + (0.05 * math.sin(2 * math.pi * time / 1.3e-9) if time > 10e-9 else 0.0) for time in times]
record["n5"] = [0.35 + (0.002 if time > 5e-9 else 0.0) for time in times]
record["n6"] = [0.4 + (0.001 if time > 5e-9 else 0.0) - (0.003 if time > 17e-9 else 0.0) for time in times]
found = bench_dco.hold_swings(record, [(1e-9, 9e-9), (11e-9, 19e-9), (0.0, 4e-9)])
check(abs(found[0][0] - 0.002) < 1e-12 and found[0][1] == "n5", f"a 2 mV step beats a 1 mV one ({found[0]})")
check(found[1][1] == "n3" and abs(found[1][0] - 0.1) < 0.002, f"a running node gives twice its amplitude ({found[1]})")
check(found[2][0] == 0.0, "a static record gives no swing")
record["n3"] = [0.4] * len(times)
found = bench_dco.hold_swings(record, [(1e-9, 9e-9), (11e-9, 19e-9)])
check(found[0][1] == "n5" and found[1][1] == "n6" and abs(found[1][0] - 0.003) < 1e-12, f"the worst node in the other order ({found})")
raises(lambda: bench_dco.hold_swings({key: value for key, value in record.items() if key != "n7"}, [(1e-9, 9e-9)]),
       "hold record without a node", "n7")
raises(lambda: bench_dco.hold_swings(record | {"n2": record["n2"][:100]}, [(1e-9, 9e-9)]), "hold record with a short column", "n2")
raises(lambda: bench_dco.hold_swings(record | {"n4": [math.nan] * len(times)}, [(1e-9, 9e-9)]), "hold record with NaN", "finite")
raises(lambda: bench_dco.hold_swings(record, [(15e-9, 25e-9)]), "hold window past the record", "outside")
held = {"time": times} | {f"n{node}": [level] * len(times) for node, level in enumerate((0.7, 0.1, 0.6, 0.1, 0.7, 0.1, 0.7, 0.1, 0.2))}
pairs = bench_dco.hold_pairs(held, [(1e-9, 9e-9)])
check(pairs[0][1] == "n7" and abs(pairs[0][0] - 0.1) < 1e-9, f"the closest pair of a held ring ({pairs})")
pairs = bench_dco.hold_pairs(held | {"n8": [0.65] * len(times)}, [(1e-9, 9e-9)])
check(pairs[0][1] == "n8" and abs(pairs[0][0] - 0.05) < 1e-9, f"the pair that wraps from n8 to n0 ({pairs})")
metastable = {"time": times} | {f"n{node}": [0.45 + 0.004 * node] * len(times) for node in range(9)}
pairs = bench_dco.hold_pairs(metastable, [(1e-9, 9e-9)])
check(abs(pairs[0][0] - 0.004) < 1e-9 and pairs[0][1] != "n8", f"a metastable ring gives close pairs ({pairs})")
raises(lambda: bench_dco.hold_pairs(record, [(1.01e-9, 1.09e-9)]), "hold pairs without points", "no time point")
raises(lambda: bench_dco.hold_swings(record, [(1.01e-9, 1.09e-9)]), "hold window without points", "time points")
raises(lambda: bench_dco.hold_swings(record | {"time": times[::-1]}, [(1e-9, 9e-9)]), "hold record with falling times", "rise")
raises(lambda: bench_dco.hold_swings({"n0": [0.1]}, [(1e-9, 9e-9)]), "hold record without time", "time")

# DCO RUN LENGTH

typical = [1e9 + 0.1e9 * band for band in range(32)]
rising = lambda band: 0.8 + 0.02 * band - 0.0002 * band ** 2   # noqa: E731
falling = lambda band: 1.2 - 0.02 * band + 0.0002 * band ** 2  # noqa: E731
detail = {(band, 0): typical[band] * rising(band) for band in (0, 16, 31)}
detail |= {(band, 127): typical[band] * falling(band) for band in (0, 16, 31)}
period = bench_dco.predicted_period(detail, typical, 4, 0)
check(abs(period * 1.4e9 * rising(4) - 1) < 1e-12, f"predicted period on the parabola of the detail bands ({period:.4g} s)")
period = bench_dco.predicted_period(detail, typical, 4, 127)
check(abs(period * 1.4e9 * falling(4) - 1) < 1e-12, f"predicted period with the ratios the other way ({period:.4g} s)")
period = bench_dco.predicted_period(detail, typical, 26, 0)
check(abs(period * 3.6e9 * rising(26) - 1) < 1e-12, f"predicted period between bands 16 and 31 ({period:.4g} s)")
check(abs(bench_dco.predicted_period(detail, typical, 16, 0) * typical[16] * rising(16) - 1) < 1e-12,
      "a detail band predicts itself")
raises(lambda: bench_dco.predicted_period(detail, typical, 4, 64), "prediction without a detail window at the code", "no detail window")
raises(lambda: bench_dco.predicted_period(detail | {(0, 0): math.nan}, typical, 4, 0), "prediction from a garbled window", "gave nan")
raises(lambda: bench_dco.predicted_period(detail, typical, 32, 0), "prediction outside the detail bands", "outside")
raises(lambda: bench_dco.predicted_period({(0, 0): 1e9, (31, 0): 4e9}, typical, 4, 0), "prediction from two bands", "three detail bands")
stop = bench_dco.run_length(1e-9, predicted=True)
check(abs(stop - (bench_dco.RELEASE_S + 2.75 * 1.03e-9)) < 1e-18, f"predicted run length ({stop:.4g} s)")
check(abs(bench_dco.run_length(1e-9) - (bench_dco.RELEASE_S + 3.3e-9)) < 1e-18, "estimated run length")

# POWER SEARCH

import bench_power  # noqa: E402

check(bench_power.next_setting({(23, 73): 2.97e9}, 23) == (23, 86), "one run below the target steps up by the nominal slope")
check(bench_power.next_setting({(23, 73): 3.03e9}, 23) == (23, 61), "one run above the target steps down")
runs = {(23, 73): 2.97e9, (23, 86): 3.02e9}
check(bench_power.next_setting(runs, 23) == (23, 81), f"secant of two runs ({bench_power.next_setting(runs, 23)})")
check(bench_power.next_setting(dict(reversed(list(runs.items()))), 23) == (23, 81), "secant of two runs in the other order")
check(bench_power.next_setting({(23, 73): 2.7e9}, 23) == (25, 64), "a slow band moves up by the band ratio")
check(bench_power.next_setting({(23, 73): 3.3e9}, 23, 70) == (21, 70), "a fast band moves down")
check(bench_power.next_setting({(23, 73): 3.0e9, (24, 20): 2.5e9}, 23) == (23, 73), "runs of another band are left out")
raises(lambda: bench_power.next_setting({}, 23), "power search without a run", "no power run")
raises(lambda: bench_power.next_setting({(23, 73): math.nan}, 23), "power search with a garbled frequency", "no frequency")
raises(lambda: bench_power.next_setting({(22, 73): 2.9e9}, 23), "power search without a run in the band", "band 23")

# TUNING BRACKET
import bench_tdc  # noqa: E402

stepped = {(23, 69): 2.863e9, (24, 56): 2.931e9, (24, 72): 2.970e9, (24, 78): 3.076e9, (24, 84): 3.045e9}
check(bench_tdc.bracket_setting(stepped, 24) == (24, 75), "a step back at a carry bisects the closest bracket")
check(bench_tdc.bracket_setting(dict(reversed(list(stepped.items()))), 24) == (24, 75), "bracket in the other order")
check(bench_tdc.bracket_setting({(24, 72): 2.97e9, (24, 78): 3.08e9, (24, 90): 2.9e9}, 24) == (24, 75),
      "the narrower of two brackets")
check(bench_tdc.bracket_setting({(24, 72): 2.9e9, (24, 73): 3.1e9}, 24) == (24, None), "adjacent codes leave nothing to try")
check(bench_tdc.bracket_setting({(24, 72): 2.9e9, (24, 80): 2.95e9}, 24) == (24, None), "no bracket")
check(bench_tdc.bracket_setting(stepped, 23) == (23, None), "runs of another band are left out")
raises(lambda: bench_tdc.bracket_setting({(24, 72): 2.9e9, (24, 80): math.nan}, 24), "bracket with a garbled frequency",
       "no frequency")

# MISMATCH DRAW
devices = [("xring.nstage0", 2), ("xbuffer.nfirst", 2), ("xsampler.nplus0", 8)]
first = bench_tdc.offsets(devices, 1)
check(first == bench_tdc.offsets(devices, 1), "one seed gives the same offsets twice")
check(first == bench_tdc.offsets(list(reversed(devices)), 1), "offsets do not depend on the device order")
check(all(first[path] != bench_tdc.offsets(devices, 2)[path] for path, _ in devices), "two seeds give different offsets")
fewer = bench_tdc.offsets([device for device in devices if device[0] != "xbuffer.nfirst"], 1)
check(all(fewer[path] == first[path] for path in fewer), "removing a device leaves the other offsets")
check(abs(bench_tdc.offsets([("x.n", 4)] * 1, 3)["x.n"]) < 0.05, "a 4-fin offset within 5 sigma")

# HELD OUTPUT BUFFER
def held_levels(text, inputs):
    """Levels of a static inverter netlist from its held inputs, as fractions of vdd."""
    levels = dict(inputs, vdd=1, vss=0)
    gates = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "Nn" and len(fields) > 5 and fields[1] != "vss":
            gates.setdefault(fields[1], set()).add((fields[2], fields[5][:4]))
    for _ in gates:
        for drain, pairs in gates.items():
            inputs_of = {gate for gate, _ in pairs}
            if len(inputs_of) != 1 or {kind for _, kind in pairs} != {"nmos", "pmos"}:
                raise ValueError(f"{drain} is not driven by one inverter")
            gate = inputs_of.pop()
            if gate in levels:
                levels[drain] = 1 - levels[gate]
    return {net: level for net, level in levels.items() if net not in inputs and net not in ("vdd", "vss", "out")}


held_inputs = {"n0": 1, "n1": 0, "n7": 0, "n8": 0}
buffer_text = (ROOT / "spice" / "out_buffer.sp").read_text()
check(spicerun.HELD_BUFFER == held_levels(buffer_text, held_inputs),
      f"held levels of out_buffer's own nodes ({held_levels(buffer_text, held_inputs)})")
check(held_levels("Na x a vss vss nmos_lvt\nNb x a vdd vdd pmos_lvt\nNc y x vss vss nmos_lvt\nNd y x vdd vdd pmos_lvt",
                  {"a": 1}) == {"x": 0, "y": 1}, "held levels of a two-inverter chain")
check(held_levels("\n".join(reversed(buffer_text.splitlines())), held_inputs) == spicerun.HELD_BUFFER,
      "held levels with the netlist lines reversed")
try:
    held_levels("Na x a vss vss nmos_lvt\nNb x c vdd vdd pmos_lvt", {"a": 1})
    check(False, "a split gate is not an inverter")
except ValueError:
    check(True, "a split gate is not an inverter")
deck = bench_tdc.ring_body(114, 80, 1e-9, []).splitlines()
check(not any(line.startswith(".ic") for line in deck), "the ring run starts from its operating point alone")
raises(lambda: spicerun.held_point(context("held"), "held", ["Vdd vdd 0 {vdd}", "xring n0 dco_ring"], ()),
       "held point of a deck without out_buffer", "no out_buffer")
check(set(bench_tdc.TUNING_STEP_S) == {"tt", "ss", "ff"}, "a tuning step for every corner")

os.system(f"rm -rf '{scratch}'")
finish()
