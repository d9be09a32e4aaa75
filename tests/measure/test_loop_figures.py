import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_loop  # noqa: E402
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

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
