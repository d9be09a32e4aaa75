import resource
import shutil
import subprocess
import sys
from pathlib import Path

import flow_reports
from spicerun import BenchError, emit, note

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(context):
    # A fresh work folder each run, so every stage runs and its CPU is counted.
    work = context.path("orfs")
    shutil.rmtree(work, ignore_errors=True)
    begin = children_cpu()
    with open(context.path("flow.log"), "w") as log:
        done = subprocess.run([str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT, timeout=3000)
    cpu = children_cpu() - begin
    if done.returncode != 0:
        tail = read(context.path("flow.log")).strip().splitlines()[-5:]
        raise BenchError(f"the flow stopped with {done.returncode}: {' | '.join(tail)}")

    stage = Path("asap7") / "caiven" / "base"
    reports, logs = work / "reports" / stage, work / "logs" / stage
    for path in (work / "results" / stage / "6_final.gds", work / "results" / stage / "6_final.odb"):
        if not path.is_file():
            raise BenchError(f"the flow left no {path.name}")

    # SLACK
    slacks = flow_reports.corner_slacks(read(reports / "6_corner_slack.rpt"), CORNERS)
    for (corner, check), value in sorted(slacks.items()):
        note(f"{check} slack at {corner}: {value:.3f} ns")

    # VIOLATIONS
    route = flow_reports.metrics(read(logs / "5_2_route.json"), ["detailedroute__route__drc_errors"], "5_2_route.json")
    route_errors = int(route["detailedroute__route__drc_errors"])
    antenna = flow_reports.antenna_violations(read(logs / "5_2_route.log"))
    electrical = flow_reports.electrical_violations(read(reports / "6_finish.rpt"))

    # SIZE
    size = flow_reports.metrics(read(logs / "6_report.json"),
                                ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"],
                                "6_report.json")

    for corner in CORNERS:
        emit(f"setup_slack_{corner}_ns", slacks[corner, "setup"])
        emit(f"hold_slack_{corner}_ns", slacks[corner, "hold"])
    emit("setup_slack_ns", flow_reports.worst(slacks, "setup")[0])
    emit("hold_slack_ns", flow_reports.worst(slacks, "hold")[0])
    emit("route_violations", route_errors)
    emit("antenna_violations", antenna)
    for kind, count in electrical.items():
        emit(f"max_{kind}_violations", count)
    emit("violations", route_errors + antenna + sum(electrical.values()))
    emit("cells", size["finish__design__instance__count__stdcell"])
    emit("area_um2", size["finish__design__instance__area__stdcell"])
    emit("cpu_seconds", cpu)


if __name__ == "__main__":
    sys.exit("run through benches/run.py flow")
