import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import bench_model  # noqa: E402
from spicerun import BenchError  # noqa: E402
from checks import check, finish, raised  # noqa: E402


def raises(action):
    return raised(action, BenchError)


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

# NEAREST BAND AT MID CODE
check(bench_model.nearest_at_mid([far, near], 12) == 1 and bench_model.nearest_at_mid([near, far], 12) == 0,
      "nearest mid code, both orders")
check(bench_model.nearest_at_mid([{64: 2.9e9}, {64: 3.05e9}], 12) == 1, "a band measured at mid code alone counts")
check(bench_model.settled_band([{64: 3.0e9}, far], 12) == (1, bench_model.interpolate(far, 3.0e9)),
      "a band measured at one code is passed over by the settled band")
check(raises(lambda: bench_model.nearest_at_mid([{0: 3e9, 127: 3.2e9}], 12)), "no band at mid code fails")
# A ring 8.5% slow needs 3.279 GHz at mid code for FCW 12.
slow_bands = [{64: 3.0e9}, {64: 3.25e9}, {64: 3.5e9}]
check(bench_model.nearest_at_mid(slow_bands, 12, slowed=-0.085) == 1
      and bench_model.nearest_at_mid(slow_bands[::-1], 12, slowed=-0.085) == 1, "slowed ring, both orders")
check(bench_model.nearest_at_mid(slow_bands, 12) == 0, "unslowed ring keeps the nearest band")
# 3.0 GHz lies between the first two bands, whichever order they are listed in.
check(bench_model.bracketing_at_mid(slow_bands, 12) == {0, 1}
      and bench_model.bracketing_at_mid(slow_bands[::-1], 12) == {1, 2}, "bands around the target, both orders")
check(bench_model.bracketing_at_mid(slow_bands, 12, slowed=-0.085) == {1, 2}, "bands around the slowed target")
check(bench_model.bracketing_at_mid(slow_bands, 20) == {2}, "a target above every band gives the top band")
check(raises(lambda: bench_model.bracketing_at_mid([{0: 3e9}], 12)), "no band at mid code fails")

# BANDS OF THE OTHER LEVELS
# Mid-code frequencies of a tt model bench run, 1.25 to 3.05 GHz. After the ring step of -8.5% FCW 6
# needs 1.639 GHz, between bands 12 (1.620 GHz) and 13.
middles = [1.296e9, 1.373e9, 1.457e9, 1.536e9, 1.620e9, 1.716e9, 1.811e9, 1.926e9, 2.014e9, 2.158e9, 2.249e9,
           2.396e9, 2.522e9, 2.678e9, 2.821e9, 2.993e9]
tuning = [{} for _ in range(8)] + [{64: hz} for hz in middles]
found = bench_model.level_bands(tuning)
check(found == [10, 11, 12, 13, 14, 15, 16, 18, 19, 20, 21, 22, 23], "bands around FCW 6 to 12 and FCW 6 after the ring step",
      str(found))
check(bench_model.level_bands(tuning[::-1]) == sorted(len(tuning) - 1 - band for band in found),
      "bands of the other levels, bands in reverse order")
check(12 not in bench_model.level_bands(tuning[:12] + [{}] + tuning[13:]),
      "a band not run at mid code is not chosen")

# VBP SETTLING
# 1 Mohm into 50 pF has its corner at 3.18 kHz, 50 us.
hz = [10 ** (k / 40) for k in range(0, 321)]
rc = [1e6 / abs(complex(1, 2 * math.pi * f * 1e6 * 50e-12)) for f in hz]
tau = bench_model.time_constant(hz, rc)
check(abs(tau - 50e-6) < 0.2e-6, "time constant of 1 Mohm into 50 pF", f"{tau * 1e6:.2f} us")
double = bench_model.time_constant(hz, [1e6 / abs(complex(1, 2 * math.pi * f * 1e6 * 100e-12)) for f in hz])
check(abs(double / tau - 2) < 0.02, "twice the capacitor, twice the time constant", f"{double * 1e6:.2f} us")
check(raises(lambda: bench_model.time_constant(hz[:50], rc[:50])), "a sweep that never falls 3 dB fails")
check(raises(lambda: bench_model.time_constant(hz[::-1], rc[::-1])), "a falling sweep fails")
check(raises(lambda: bench_model.time_constant(hz, rc[:-1])), "a ragged sweep fails")
check(raises(lambda: bench_model.time_constant(hz, [0.0] + rc[1:])), "a zero magnitude fails")

# 0.52 mV of drop at -19.4 GHz/V slows a 3.05 GHz ring by 10.1 MHz, 0.331%.
f0 = 3.05e9
change, slope = bench_model.bypass_change(0.2087, 0.20922, f0 + 19.4e9 * 2e-3, f0 - 19.4e9 * 2e-3, 2e-3, f0)
check(abs(change + 0.0033075) < 1e-6 and abs(slope + 19.4e9) < 1e3, "vbp step at tt", f"{change * 100:.4f}%")
check(raises(lambda: bench_model.bypass_change(0.2087, 0.20922, f0 - 19.4e9 * 2e-3, f0 + 19.4e9 * 2e-3, 2e-3, f0)),
      "ring runs in swapped order fail")
reverse, _ = bench_model.bypass_change(0.20922, 0.2087, f0 + 19.4e9 * 2e-3, f0 - 19.4e9 * 2e-3, 2e-3, f0)
check(abs(reverse - 0.0033075) < 1e-6, "a falling vbp speeds the ring up")
check(raises(lambda: bench_model.bypass_change(0.2087, float("nan"), f0, f0 - 1e6, 2e-3, f0)), "a missing level fails")

# ONE-CODE BANDS IN THE MODEL
# A band measured at mid code alone is read there and nowhere else; one measured at another code fails.
case = (ROOT / "tests" / "cases" / "model" / "ss_parameters.txt").read_text().splitlines()
settled_bands = {18, 19, 20, 29, 30, 31}


def one_code(lines, code):
    kept = []
    for line in lines:
        fields = line.split()
        if fields[:1] == ["band"] and int(fields[1]) not in settled_bands and int(fields[2]) != code:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def model(text, *command):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "parameters.txt"
        path.write_text(text)
        return subprocess.run([str(bench_model.MODEL), str(path), *command], capture_output=True, text=True)


if bench_model.MODEL.is_file():
    full = model("\n".join(case) + "\n", "cold-start", "fcw=12")
    mid = model(one_code(case, 64), "cold-start", "fcw=12")
    check(mid.returncode == 0 and mid.stdout == full.stdout, "cold start alike with the far bands at mid code alone",
          mid.stdout.replace("\n", " ") + mid.stderr.strip()[-120:])
    check(model(one_code(case, 0), "settled", "fcw=12").returncode != 0, "a band measured at code 0 alone fails")
else:
    check(False, "the model is built", str(bench_model.MODEL))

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

# WEIGHT GATES
# Two stages of 5 interpolating and 20 main weight fins give 10 and 40, whichever device comes first.
ring_text = "xstage0 a b c vbp vw_main vw_int vdd vss nor_stage\nxstage1 c d a vbp vw_main vw_int vdd vss nor_stage\n"
stage_int_first = "Nweight_int int vw_int vss vss nmos_lvt l=40n nfin=5\nNweight_main main vw_main vss vss nmos_lvt l=40n nfin=20 $ note\n"
stage_main_first = "\n".join(reversed(stage_int_first.strip().split("\n")))
expected = ["Nload_int 0 vw_int 0 0 nmos_lvt l=40n nfin=10", "Nload_main 0 vw_main 0 0 nmos_lvt l=40n nfin=40"]
check(bench_model.weight_loads(ring_text, stage_int_first) == expected, "weight gates, interpolating device first")
check(bench_model.weight_loads(ring_text, stage_main_first) == expected, "weight gates, main device first")
check(raises(lambda: bench_model.weight_loads("", stage_int_first)), "a ring without stages fails")
check(raises(lambda: bench_model.weight_loads(ring_text, "Nweight_int int vw_int vss vss nmos_lvt nfin=5\n")),
      "a stage without a readable weight device fails")
check(raises(lambda: bench_model.weight_loads(ring_text, stage_int_first + stage_int_first)), "two devices on one weight fail")

finish()
