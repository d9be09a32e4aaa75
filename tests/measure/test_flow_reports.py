import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import flow_reports  # noqa: E402
from spicerun import BenchError  # noqa: E402
from checks import check, finish  # noqa: E402

CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


def fails(action, name, text=""):
    try:
        action()
    except BenchError as error:
        check(text.lower() in str(error).lower(), f"{name} (message: {error})")
        return
    check(False, name, "no error")


def near(value, expected):
    return abs(value - expected) < 1e-9


# CORNER SLACK
slacks = flow_reports.corner_slacks(case("slack_slow_setup_fast_hold.rpt"), CORNERS)
check(near(slacks["slow", "setup"], -4.55437), "negative setup slack in ns, worst path of its section",
      f"{slacks['slow', 'setup']}")
check(near(slacks["slow", "hold"], 0.04481), "positive hold slack in ns", f"{slacks['slow', 'hold']}")
check(near(slacks["fast", "setup"], -1.2345), "fast setup slack", f"{slacks['fast', 'setup']}")
check(flow_reports.worst(slacks, "setup") == (slacks["slow", "setup"], "slow"), "setup worst at slow, slow first")
check(flow_reports.worst(slacks, "hold") == (slacks["fast", "hold"], "fast"), "hold worst at fast, slow first")

slacks = flow_reports.corner_slacks(case("slack_fast_first.rpt"), CORNERS)
check(flow_reports.worst(slacks, "setup") == (-0.31025, "fast"), "setup worst at fast, fast first",
      f"{flow_reports.worst(slacks, 'setup')}")
check(flow_reports.worst(slacks, "hold") == (-0.00825, "slow"), "negative hold worst at slow, fast first",
      f"{flow_reports.worst(slacks, 'hold')}")
reordered = dict(reversed(list(slacks.items())))
check(flow_reports.worst(reordered, "hold") == (-0.00825, "slow"), "same worst in the other order")

slacks = flow_reports.corner_slacks(case("slack_ns_unit.rpt"), CORNERS)
check(near(slacks["slow", "setup"], 0.25), "a report in ns is not scaled", f"{slacks['slow', 'setup']}")

fails(lambda: flow_reports.corner_slacks(case("slack_missing_corner.rpt"), CORNERS), "a missing corner fails",
      "no fast setup")
fails(lambda: flow_reports.corner_slacks(case("slack_garbled.rpt"), CORNERS), "a garbled slack fails", "not a number")
fails(lambda: flow_reports.corner_slacks(case("slack_sign_mismatch.rpt"), CORNERS), "a sign against its status fails",
      "marked MET")
fails(lambda: flow_reports.corner_slacks(case("slack_no_unit.rpt"), CORNERS), "a report without its unit fails",
      "time unit")
fails(lambda: flow_reports.corner_slacks(case("slack_no_paths.rpt"), CORNERS), "a section without paths fails",
      "no path")
fails(lambda: flow_reports.corner_slacks(case("slack_empty.rpt"), CORNERS), "an empty report fails", "time unit")
fails(lambda: flow_reports.worst({}, "setup"), "no slack at all fails", "no setup")

# VIOLATIONS
counts = flow_reports.electrical_violations(case("finish_counts.rpt"))
check(counts == {"slew": 0, "fanout": 2, "cap": 1}, "slew, fanout and cap counts", f"{counts}")
fails(lambda: flow_reports.electrical_violations(case("finish_missing_cap.rpt")), "a missing count fails",
      "max cap")
check(flow_reports.antenna_violations(case("antenna_clean.log")) == 0, "no antenna violation")
check(flow_reports.antenna_violations(case("antenna_two.log")) == 2, "the last antenna check counts, net and pin")
fails(lambda: flow_reports.antenna_violations(case("antenna_missing.log")), "a log without the pin count fails",
      "pin violations")

route = flow_reports.metrics(case("route_metrics.json"), ["detailedroute__route__drc_errors"], "route")
check(route["detailedroute__route__drc_errors"] == 3, "routing violations from the metrics", f"{route}")
fails(lambda: flow_reports.metrics(case("route_metrics.json"), ["finish__design__instance__count__stdcell"], "route"),
      "a missing metric fails", "has no")
fails(lambda: flow_reports.metrics(case("garbled_metrics.json"), ["detailedroute__route__drc_errors"], "route"),
      "a garbled metrics file fails", "not JSON")

finish()
