import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import bench_loop  # noqa: E402
import loop_deck  # noqa: E402
from spicerun import BenchError  # noqa: E402
from checks import check, finish  # noqa: E402


def raises(function, name):
    try:
        function()
    except BenchError:
        check(True, name)
    else:
        check(False, name)


# STEP RESPONSES
# Eight samples in lock, then a reference step of 5 steps at FCW 12 and the loop's pull back.
STEP = 5 / 3.0e9 / 18
CORRECTION = [0.0, 0.0, 10e-12, 20e-12, 30e-12, 40e-12, 45e-12, 50e-12, 52e-12, 54e-12]


def response(before, correction, scale=1.0, step=STEP):
    return [before] * 8 + [before - step + scale * value for value in correction]


model = response(10e-12, CORRECTION)
check(abs(bench_loop.agreement(response(3e-12, CORRECTION), model, 7, STEP)) < 1e-9, "same response, other start")
check(abs(bench_loop.agreement(response(3e-12, CORRECTION, 1.2), model, 7, STEP) - 20.0) < 1e-6, "gain 1.2 reads 20%")
check(abs(bench_loop.agreement(response(3e-12, CORRECTION, 0.5), model, 7, STEP) - 50.0) < 1e-6, "gain 0.5 reads 50%")
check(abs(bench_loop.agreement(response(3e-12, CORRECTION, 0.0), model, 7, STEP) - 100.0) < 1e-6, "dead loop reads 100%")
check(abs(bench_loop.agreement(response(3e-12, CORRECTION, 1.2, -STEP), model, 7, STEP) - 20.0) > 50, "step of the wrong sign")

# The worst sample is taken wherever it lies.
early = list(model)
early[9] += 27e-12
late = list(model)
late[17] += 27e-12
check(abs(bench_loop.agreement(early, model, 7, STEP) - 50.0) < 1e-6, "worst on the second sample after the step")
check(abs(bench_loop.agreement(late, model, 7, STEP) - 50.0) < 1e-6, "worst on the last sample")
check(abs(bench_loop.agreement(model, early, 7, STEP) - 50.0) < 1e-6, "model and transistors in the other order")

raises(lambda: bench_loop.agreement(model[:-1], model, 7, STEP), "responses of unequal length")
raises(lambda: bench_loop.agreement(model, model, 17, STEP), "no sample after the step")
raises(lambda: bench_loop.agreement(model, response(10e-12, [0.0] * 10), 7, STEP), "a model that does not correct")

# JUDGED SAMPLES IN LOCK
# Open samples ramp 8 ps a cycle towards the lock point at -3 ps, and the judged ones hold it.
OPEN = bench_loop.OPEN_SAMPLES
JUDGED = bench_loop.LOCKED_SAMPLES - OPEN
ramp = [-3e-12 - 8e-12 * (OPEN - k) for k in range(OPEN)]
after_step = [-90e-12] * 10
held = ramp + [-3e-12] * JUDGED + after_step
mean, drift = bench_loop.settled_phase(held)
check(abs(mean + 3e-12) < 1e-18 and abs(drift) < 1e-18, "a held lock point reads its own mean and no drift")
half = JUDGED // 2
creeping = ramp + [-3e-12 + 1e-12 * k for k in range(JUDGED)] + after_step
mean, drift = bench_loop.settled_phase(creeping)
check(abs(drift - half * 1e-12) < 1e-18, f"1 ps a sample reads {half} ps of drift ({drift * 1e12:.3f})")
falling = ramp + [-3e-12 - 1e-12 * k for k in range(JUDGED)] + after_step
check(abs(bench_loop.settled_phase(falling)[1] + half * 1e-12) < 1e-18, "a falling phase reads a negative drift")
check(abs(bench_loop.settled_phase(creeping)[0] + 3e-12 - (JUDGED - 1) * 0.5e-12) < 1e-18, "the mean is over the judged samples only")
raises(lambda: bench_loop.settled_phase(held[:bench_loop.LOCKED_SAMPLES - 1]), "too few samples in lock")

# START FROM THE MODEL
PERIOD_OUT = 1 / 3.0e9
near = [-30e-12] * OPEN + [-2e-12, -4e-12, -3e-12, -1e-12, -5e-12, -3e-12][:JUDGED] + [0.0] * (JUDGED - 6)
far = [-3e-12] * OPEN + [12e-12] * JUDGED
check(bench_loop.best_start([far, near], -3e-12, PERIOD_OUT) == 1, "the trial nearest the lock point after the open samples")
check(bench_loop.best_start([near, far], -3e-12, PERIOD_OUT) == 0, "the same trial listed first")
wrapped_trial = [0.0] * OPEN + [-PERIOD_OUT / 2 + 1e-12] * JUDGED
other = [0.0] * OPEN + [150e-12] * JUDGED
check(bench_loop.best_start([other, wrapped_trial], PERIOD_OUT / 2 - 1e-12, PERIOD_OUT) == 1, "nearness taken across the wrap")
raises(lambda: bench_loop.best_start([[0.0] * OPEN], 0.0, PERIOD_OUT), "trials without samples after the open ones")
raises(lambda: bench_loop.best_start([], 0.0, PERIOD_OUT), "no trial")

# Rises every period from 10 ps after an fref_s rise at 21 ns: a target of -3 ps needs the rise at +10 ps (shift
# 13 ps), and one of +20 ps the next rise (shift 323.3 ps).
FREF = 21e-9
edges = [FREF - 2 * PERIOD_OUT + 10e-12 + k * PERIOD_OUT for k in range(5)]
check(abs(bench_loop.placement(edges, FREF, -3e-12, PERIOD_OUT) - 13e-12) < 1e-18, "placement on the next rise")
check(abs(bench_loop.placement(edges, FREF, 20e-12, PERIOD_OUT) - (PERIOD_OUT - 10e-12)) < 1e-18,
      "placement on the rise after a late target")
raises(lambda: bench_loop.placement(edges[:2], FREF, -3e-12, PERIOD_OUT), "no rise after the target")
raises(lambda: bench_loop.placement([edges[0], edges[4]], FREF, -3e-12, PERIOD_OUT), "a missing rise")

# clk_out after fref_s, taken within half a period of zero
found = bench_loop.phases_after([1e-9, 2e-9], [0.99e-9, 1.005e-9, 2.3e-9], PERIOD_OUT)
check(abs(found[0] - 5e-12) < 1e-18 and abs(found[1] - (0.3e-9 - PERIOD_OUT)) < 1e-18, "phases after fref_s, wrapped")
raises(lambda: bench_loop.phases_after([3e-9], [1e-9], PERIOD_OUT), "no clk_out rise after fref_s")

# MODEL BUILD
# A tree without the model's makefile must fail the build
class Folder:
    def __init__(self, path):
        self.folder = Path(path)
        self.cpu_seconds = 0.0

    def path(self, name):
        return self.folder / name

    def _add_cpu(self, seconds):
        self.cpu_seconds += seconds


with tempfile.TemporaryDirectory() as empty:
    kept = bench_loop.bench_model.ROOT
    bench_loop.bench_model.ROOT = Path(empty)
    try:
        raises(lambda: bench_loop.build_model(Folder(empty), 3), "a model build that fails")
    finally:
        bench_loop.bench_model.ROOT = kept

# RETIME SEARCH
# A stand-in retime flop: the first ckv fall no more than lead before fref_s takes it, and ckr rises
# 21 ps after the clk_out rise that follows that fall. The search must return the clk_out rise half a
# period and lead before fref_s.
PERIOD = 1 / 3.0e9
FREF = 0.924e-9
BUFFER = 30e-12


class RetimeStandIn:
    vdd = 0.7

    def __init__(self, lead):
        self.lead = lead
        self.delay = None
        self.cpu_seconds = 0.0

    def param(self, name):
        return 1.0

    def path(self, name):
        return name

    def write_deck(self, name, body, include=()):
        self.delay = float(re.search(r"pulse\(0 \S+ (\S+) ", body)[1])
        return name

    def run_ngspice(self, deck, minutes=30, may_fail=()):
        return None

    def rises(self, context, wave, column, start, stop):
        clock = [self.delay + BUFFER + k * PERIOD for k in range(8) if self.delay + BUFFER + k * PERIOD <= stop]
        fall = min(time + 0.5 * PERIOD for time in clock if time + 0.5 * PERIOD >= FREF - self.lead)
        ckr = min(time for time in clock if time > fall) + 21e-12
        return {1: [FREF], 2: clock, 3: [ckr] if ckr >= start else []}[column]


def retime_search(lead):
    stand_in = RetimeStandIn(lead)
    kept = bench_loop.bench_model.rises
    bench_loop.bench_model.rises = stand_in.rises
    try:
        return bench_loop.retime_instant(stand_in, PERIOD)
    finally:
        bench_loop.bench_model.rises = kept


resolution = 2 * bench_loop.RETIME_SEARCH / 2 ** bench_loop.RETIME_ITERATIONS
for lead in (6e-12, -20e-12, 40e-12):
    found = retime_search(lead)
    check(abs(found - (-0.5 * PERIOD - lead)) <= resolution,
          f"retime {found * 1e12:.2f} ps for a fall that decides up to {lead * 1e12:.0f} ps before fref_s")
raises(lambda: retime_search(100e-12), "a retime decision beyond the search")

# TUNING FIT
# A known parabola through the search codes, then measured residuals of +3 and +4 MHz at codes 51 and 53.
curve = lambda code: 3.0e9 + 4.6e6 * (code - 64) - 1.0e3 * (code - 64) ** 2
search = {code: curve(code) for code in (24, 64, 104)}
check(all(abs(loop_deck.fitted(search, code) - curve(code)) < 1e-3 for code in (0, 24, 40, 52, 64, 90, 127)),
      "the parabola through the search codes")
near = {**search, 51: curve(51) + 3e6, 53: curve(53) + 4e6}
expected = {51: 3e6, 52: 3.5e6, 53: 4e6, 30: 3e6 * 6 / 27, 58: 4e6 * 6 / 11, 64: 0.0, 80: 0.0, 10: 0.0}
misses = [code for code, residual in expected.items() if abs(loop_deck.fitted(near, code) - curve(code) - residual) > 1e-3]
check(not misses, f"residuals of the codes near the target, taken linearly to the search codes (off at {misses})")
reordered = {code: near[code] for code in (53, 104, 24, 51, 64)}
check(all(loop_deck.fitted(reordered, code) == loop_deck.fitted(near, code) for code in range(128)), "any order of the points")
raises(lambda: loop_deck.fitted({24: 2.9e9, 64: 3.0e9, 51: 2.98e9}, 52), "tuning points without a search code fail")

finish()
