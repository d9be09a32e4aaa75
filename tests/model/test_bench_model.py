import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import bench_model  # noqa: E402
from spicerun import BenchError  # noqa: E402

passed = 0
failed = 0


def check(good, name, detail=""):
    global passed, failed
    if good:
        passed += 1
    else:
        failed += 1
    print(f"{'PASS' if good else 'FAIL'} {name}{': ' + detail if detail else ''}")


def raises(action):
    try:
        action()
    except BenchError:
        return True
    return False


# INTERPOLATION
band = {0: 2.0e9, 64: 3.0e9, 127: 3.2e9}
check(abs(bench_model.interpolate(band, 2.5e9) - 32.0) < 1e-9, "code inside the lower segment")
check(abs(bench_model.interpolate(band, 3.1e9) - 95.5) < 1e-9, "code inside the upper segment")
check(abs(bench_model.interpolate(band, 1.9e9) + 6.4) < 1e-9, "code below the band, extended")
check(abs(bench_model.interpolate(band, 3.4e9) - 190.0) < 1e-9, "code above the band, extended")
check(raises(lambda: bench_model.interpolate({0: 1e9}, 1e9)), "one point fails")

# SETTLED BAND
# 3.0 GHz lies at code 64 of one band and at code 20 of the other, in both orders of the bands.
near = {0: 2.5e9, 64: 3.0e9, 127: 3.5e9}
far = {0: 2.8e9, 64: 3.44e9, 127: 4.0e9}
check(bench_model.settled_band([far, near], 12) == (1, 64.0), "nearest mid code wins, listed second")
check(bench_model.settled_band([near, far], 12) == (0, 64.0), "nearest mid code wins, listed first")
check(bench_model.settled_band([{}, near], 12)[0] == 1, "an unmeasured band is passed over")
check(raises(lambda: bench_model.settled_band([far], 6)), "no band within its codes fails")

# VBP SETTLING
# 0.52 mV of drop at -19.4 GHz/V slows a 3.05 GHz ring by 10.1 MHz, 0.331%, with 50 us at tt.
class Corner:
    def __init__(self, corner):
        self.corner = corner


change, tau = bench_model.vbp_settling(Corner("tt"))
check(abs(change + 0.0033075) < 1e-6 and tau == 50e-6, "typed-in vbp settling at tt", f"{change * 100:.4f}%, {tau * 1e6:.0f} us")
slow, slow_tau = bench_model.vbp_settling(Corner("ss"))
check(slow < change < 0 and slow_tau > tau, "ss settles further and slower than tt", f"{slow * 100:.4f}%, {slow_tau * 1e6:.0f} us")
check(raises(lambda: bench_model.vbp_settling(Corner("nocorner"))), "a corner without figures fails")

# WAVEFORM FILES
with tempfile.TemporaryDirectory() as folder:
    good = Path(folder) / "good.txt"
    good.write_text("".join(f"{k * 1e-12:.3e} {0.1 * k:.3f} {1.0 - 0.1 * k:.3f}\n" for k in range(12)))
    columns = bench_model.read_columns(good)
    check(len(columns) == 3 and abs(columns[1][5] - 0.5) < 1e-12, "columns read back")
    points = bench_model.window(columns, 1, 2, 5e-12, span=2.5e-12)
    check([round(point[0] * 1e12, 6) for point in points] == [0.5, 1.5, 2.5, 3.5, 4.5] and abs(points[2][2] - 0.5) < 1e-12,
          "window around a crossing", str([round(point[0] * 1e12, 3) for point in points]))
    ragged = Path(folder) / "ragged.txt"
    ragged.write_text(good.read_text() + "1e-11 0.3\n")
    check(raises(lambda: bench_model.read_columns(ragged)), "a ragged file fails")
    garbled = Path(folder) / "garbled.txt"
    garbled.write_text(good.read_text().replace("0.500", "x"))
    check(raises(lambda: bench_model.read_columns(garbled)), "a garbled file fails")
    check(raises(lambda: bench_model.window(columns, 1, 2, 5e-12, span=0.5e-12)), "too few samples in a window fail")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
