import contextlib
import io
import json
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import datasheet  # noqa: E402
import device_count  # noqa: E402
from checks import check, finish  # noqa: E402


def run(folder, *arguments, report=None, pending=None):
    """Exit status, datasheet text and error text of one call on a copy of the cases in folder."""
    out = Path(folder) / "datasheet.md"
    if not out.exists():
        shutil.copy(CASES / "datasheet.md", out)
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        status = datasheet.main(["--config", str(CASES / "signoff" / "caiven.toml"),
                                 "--pending", str(pending or CASES / "pending"),
                                 "--report", str(report or CASES / "report" / "report.json"),
                                 "--wire-loads", str(Path(folder) / "none.md"), "--out", str(out),
                                 *map(str, arguments)])
    return status, out.read_text(), errors.getvalue()


def table_rows(text):
    """{row: cells} of the lines of the specification tables."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            rows[cells[0]] = cells
    return rows


def fails(name, text, *arguments, **options):
    with tempfile.TemporaryDirectory() as temporary:
        status, output, errors = run(temporary, *arguments, **options)
        check(status != 0 and text in errors and output == (CASES / "datasheet.md").read_text(),
              f"{name} (status {status}, error {errors.strip()!r})")


# KNOWN REPORT
with tempfile.TemporaryDirectory() as temporary:
    status, output, errors = run(temporary)
    rows = table_rows(output)
    check(status == 0, f"known report runs ({errors.strip()})")
    check(rows.get("band_low", [""] * 8)[3:6] == ["0.785 (+0.715)", "1.7 (-0.2)", "1.4 (+0.1)"],
          f"max row, margins of both signs, worst of two at ff ({rows.get('band_low')})")
    check(rows.get("band_high", [""] * 8)[3:6] == ["3.5 (+0.5)", "2.9 (-0.1)", "3.3 (+0.3)"],
          f"min row, margins of both signs, worst of two at ff ({rows.get('band_high')})")
    check(rows.get("band_high", [""] * 8)[7] == "not met, open" and rows.get("band_low", [""] * 8)[7] == "not met",
          "a missed row is open only when pending lists it")
    check(rows.get("power", [""] * 8)[3:8] == ["8.77 (+21.23)", "not judged", "not judged", "schematic", "met"],
          f"a row judged at tt alone ({rows.get('power')})")
    check(rows.get("jitter_stretch", [""] * 8)[7] == "missed" and "gate nothing" in output, "a stretch row")
    check("Figures of the run of 1111111 (`signoff run signoff/caiven.toml`" in output, "names the run")
    check("Rows with no bench yet, so no figure (open in signoff/pending): flow_slack (bench flow)." in output,
          "a row with no bench is named with its pending entry")
    check("stale figures" not in output and "Hand-written text after the figures." in output,
          "replaces the generated parts and keeps the rest")
    check("| ring, bias and weight DACs | dco_ring, bias_mirror, both weight_dac | 5.5 | 62.71% |" in output,
          "power group and share")
    check("| total (power_mw) | | 8.77 | 100% |" in output and "run of 1111111" in output, "power total and run")
    check("is not run yet" in output, "a missing wire-load study says so")

    status, again, errors = run(temporary)
    check(status == 0 and again == output, "a second run gives the same file")

# A ROW WITH NO FIGURE, UNDER A PENDING KEY WITH *
with tempfile.TemporaryDirectory() as temporary:
    report = Path(temporary) / "report"
    shutil.copytree(CASES / "report", report)
    values = report / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "band_high" not in line) + "\n")
    data = json.loads((report / "report.json").read_text())
    data["figures"].pop("spec.band_high")
    data["checks"]["spec"]["items"].append({"name": "band_high", "status": "fail", "text":
                                            "1 of 3 runs gave no value: at ss, no line 'high_ghz = number' was "
                                            "printed (only: low_ghz); see build/command.log"})
    (report / "report.json").write_text(json.dumps(data))
    pending = Path(temporary) / "pending"
    pending.write_text((CASES / "pending").read_text().replace("caiven:spec:band_high", "caiven:spec:band_*"))
    status, output, errors = run(temporary, report=report / "report.json", pending=pending)
    check(status != 0 and "Known limits" in errors, f"the datasheet's limits must name the key with * ({errors.strip()!r})")
    datasheet_text = (CASES / "datasheet.md").read_text().replace("`caiven:spec:band_high`", "`caiven:spec:band_*`")
    (Path(temporary) / "datasheet.md").write_text(datasheet_text)
    status, output, errors = run(temporary, report=report / "report.json", pending=pending)
    check(status == 0 and table_rows(output).get("band_high", [""] * 8)[3:6] == ["not measured"] * 3
          and table_rows(output)["band_high"][7] == "not met, open",
          f"a row with no figure reads not measured at every corner, open under band_* ({errors.strip()!r})")

# POWER FROM ITS OWN RUN
with tempfile.TemporaryDirectory() as temporary:
    status, output, errors = run(temporary, "--power", CASES / "power")
    check(status == 0 and "| total (power_mw) | | 9 | 100% |" in output and "run of 2222222" in output,
          f"a power run of its own ({errors.strip()})")

# FOLDER OF SIM RUNS
with tempfile.TemporaryDirectory() as temporary:
    sims = Path(temporary) / "sims"
    lines = (CASES / "report" / "spec" / "values.csv").read_text().splitlines()
    for bench, rows in (("dco", "band_"), ("power", "power,"), ("model", "jitter_")):
        (sims / bench / "spec").mkdir(parents=True)
        (sims / bench / "spec" / "values.csv").write_text(
            "\n".join([lines[0], *(line for line in lines if line.startswith(rows))]) + "\n")
        (sims / bench / "run.txt").write_text(f"commit = 333{len(bench)}\ncommand = signoff sim {bench}\n")
    shutil.copytree(CASES / "report" / "spec" / "power", sims / "power" / "spec" / "power")
    status, output, errors = run(temporary, report=sims)
    check(status == 0 and table_rows(output).get("band_low", [""] * 8)[4] == "1.7 (-0.2)"
          and "| dco | 3333 | `signoff sim dco` |" in output and "run of 3335" in output,
          f"a folder of sim runs, each bench with its commit ({errors.strip()})")
    log = sims / "power" / "spec" / "power" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_mw = 8.77", "power_mw = 8.7").replace("5.5", "5.43"))
    fails("a power split of the same run whose total is not the power row's", "is not the power row's figure",
          report=sims)

# WIRE LOADS
with tempfile.TemporaryDirectory() as temporary:
    shutil.copy(CASES / "wire_loads.md", Path(temporary) / "none.md")
    status, output, errors = run(temporary)
    check(status == 0 and "| band_high | tt | at least 3 | GHz | 3.5 | 0.5 | 3.3 | 0.3 | -0.2 |" in output
          and "| Bench | wire_scale |" not in output, f"the wire-load table is copied without its runs ({errors.strip()})")
    (Path(temporary) / "none.md").write_text("# Margins\n\nno table\n")
    status, output, errors = run(temporary)
    check(status != 0 and "no table of margins" in errors, "a wire-load file without a table fails")

# MISSING AND GARBLED INPUT
with tempfile.TemporaryDirectory() as temporary:
    report = Path(temporary) / "report"
    shutil.copytree(CASES / "report", report)
    values = report / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "band_high,tt" not in line) + "\n")
    fails("a missing figure", "no figure for band_high at tt", report=report / "report.json")

    values.write_text((CASES / "report" / "spec" / "values.csv").read_text().replace("0.785", "0.78.5"))
    fails("a garbled figure", "is not a number", report=report / "report.json")

    shutil.copy(CASES / "report" / "spec" / "values.csv", values)
    (report / "run.txt").unlink()
    fails("a report without its run", "run.txt", report=report / "report.json")

    shutil.copy(CASES / "report" / "run.txt", report / "run.txt")
    shutil.copy(CASES / "garbled_report.json", report / "report.json")
    fails("a garbled report", "not JSON", report=report / "report.json")

fails("a missing report", "no such report", report=CASES / "none" / "report.json")

with tempfile.TemporaryDirectory() as temporary:
    power = Path(temporary) / "power"
    shutil.copytree(CASES / "power", power)
    log = power / "spec" / "power" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_tdc_mw = 1.75\n", ""))
    fails("a power log without a group", "printed no power_tdc_mw", "--power", power)
    log.write_text((CASES / "power" / "spec" / "power" / "tt" / "command.log").read_text().replace("1.75", "2.75"))
    fails("power groups that do not add up", "add up to", "--power", power)

# DATASHEET AND PENDING LIST
with tempfile.TemporaryDirectory() as temporary:
    sheet = Path(temporary) / "datasheet.md"
    sheet.write_text((CASES / "datasheet.md").read_text().replace("<!-- generated part power -->\n", ""))
    status, output, errors = run(temporary)
    check(status != 0 and "markers of part power" in errors, "a missing marker fails")

with tempfile.TemporaryDirectory() as temporary:
    pending = Path(temporary) / "pending"
    pending.write_text((CASES / "pending").read_text() + "ci_time   a new open item\n")
    fails("a pending key that Known limits lacks", "not in the datasheet ['ci_time']", pending=pending)
    pending.write_text((CASES / "pending").read_text().replace("caiven:spec:flow_slack", "caiven:spec:flow_other"))
    fails("a row with no bench and no pending entry", "does not list it", pending=pending)

# DEVICE COUNT
def count_run(folder):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = device_count.main(["--spice", str(folder)])
    return status, output.getvalue(), errors.getvalue()


# Three blocks in two cells, one dummy on a continuation line, one rvt device each
status, text, errors = count_run(CASES / "spice")
check(status == 0 and "| ring | pair | 5 | 1 |" in text and "| drivers | inverter | 2 | 0 |" in text
      and "| tdc | none | 0 | 0 |" in text and "| caiven_analog | | 12 | 2 |" in text,
      f"known counts by group ({errors.strip()})")
check("nmos_lvt 5, nmos_rvt 2, pmos_lvt 5" in text, "counts by model")
with tempfile.TemporaryDirectory() as temporary:
    shutil.copy(CASES / "spice" / "top.sp", Path(temporary) / "top.sp")
    cells = Path(temporary) / "cells.sp"
    cells.write_text((CASES / "spice" / "cells.sp").read_text().replace("nmos_rvt", "nmos_ideal"))
    status, text, errors = count_run(temporary)
    check(status != 0 and not text and "no kit transistor" in errors, f"a device of another model fails ({errors.strip()})")
    cells.write_text((CASES / "spice" / "cells.sp").read_text().replace(".subckt inverter", ".subckt buffer"))
    status, text, errors = count_run(temporary)
    check(status != 0 and "no subcircuit inverter" in errors, f"a missing subcircuit fails ({errors.strip()})")

finish()
