import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import isf  # noqa: E402
from spicerun import BenchError  # noqa: E402
from checks import check, finish, raised  # noqa: E402


def raises(action):
    return raised(action, BenchError)


# KICKED EDGE TRAINS
# Four edge classes of a 333 ps ring, three kicks of +0.5, -0.3 and +1.2 ps. An edge inside the kick's
# transient is moved by a further 0.4 ps, which the fit must leave out.
PERIOD = 333e-12
OFFSETS = {"a": 10e-12, "b": 90e-12, "c": 170e-12, "d": 250e-12}
KICKS = [1.30e-9, 1.80e-9, 2.25e-9]
SHIFTS = [0.5e-12, -0.3e-12, 1.2e-12]


def train(shifts, kicks=KICKS, transient=0.4e-12):
    edges = {}
    for name, offset in OFFSETS.items():
        instants = []
        for n in range(12):
            instant = offset + n * PERIOD
            instant += sum(shift for kick, shift in zip(kicks, shifts) if instant >= kick)
            if any(kick <= instant < kick + isf.EXCLUDE * PERIOD for kick in kicks):
                instant += transient
            instants.append(instant)
        edges[name] = instants
    return edges


found, residual = isf.kick_shifts(train(SHIFTS), KICKS, PERIOD)
check(all(abs(a - b) < 1e-15 for a, b in zip(found, SHIFTS)), "three kicks recovered within 1 fs",
      ", ".join(f"{value * 1e12:.4f}" for value in found))
check(residual < 1e-15, "no residual on an exact train")
found, _ = isf.kick_shifts(train([-value for value in SHIFTS]), KICKS, PERIOD)
check(all(abs(a + b) < 1e-15 for a, b in zip(found, SHIFTS)), "kicks that advance the ring read negative")
found, _ = isf.kick_shifts(train(SHIFTS), KICKS, PERIOD * 1.001)
check(all(abs(a - b) < 1e-15 for a, b in zip(found, SHIFTS)), "a period guess 0.1% off is fitted out")
check(raises(lambda: isf.kick_shifts(train(SHIFTS), list(reversed(KICKS)), PERIOD)), "kicks out of order fail")
garbled = train(SHIFTS)
garbled["b"] = garbled["b"][::-1]
check(raises(lambda: isf.kick_shifts(garbled, KICKS, PERIOD)), "edges out of order fail")
check(raises(lambda: isf.kick_shifts({"a": [1e-9, 2e-9]}, KICKS, PERIOD)), "a class of two edges fails")
check(raises(lambda: isf.kick_shifts(train(SHIFTS), [1.30e-9, 1.35e-9, 1.40e-9], PERIOD)),
      "kicks closer than their transient fail")

# CROSSINGS AND PHASE
times = [k * 1e-12 for k in range(11)]
ramp = [0.1 * k for k in range(11)]
check(abs(isf.crossings(times, ramp, 0.35, "rise")[0] - 3.5e-12) < 1e-18, "rising crossing interpolated")
check(isf.crossings(times, ramp, 0.35, "fall") == [], "a rising ramp has no falling crossing")
check(abs(isf.crossings(times, ramp[::-1], 0.35, "fall")[0] - 6.5e-12) < 1e-18, "falling crossing interpolated")
check(abs(isf.own_phase(1.25e-9, [0.2e-9, 0.9e-9, 1.2e-9], 0.2e-9) - 0.25) < 1e-9, "phase after the last rise")
check(raises(lambda: isf.own_phase(0.1e-9, [0.2e-9], 0.2e-9)), "an instant before the first rise fails")

# WHITE AND FLICKER
white, flicker = 4e-24, 2e-18
density = lambda f: math.sqrt(white + flicker / f)  # noqa: E731
got = isf.white_and_flicker(density(isf.NOISE_LOW_HZ), density(isf.NOISE_HIGH_HZ))
check(abs(got[0] / white - 1) < 1e-9 and abs(got[1] / flicker - 1) < 1e-9, "white level and flicker coefficient",
      f"{got[0]:.4g}, {got[1]:.4g}")
got = isf.white_and_flicker(density(isf.NOISE_HIGH_HZ), density(isf.NOISE_LOW_HZ))
check(got[1] == 0.0, "densities given in the wrong order read no flicker")

# CYCLE GRID
points = [(k / 40, math.sin(2 * math.pi * k / 40)) for k in range(40)]
check(abs(float((isf.on_grid(points) ** 2).mean()) - 0.5) < 0.01, "mean square of a sine is one half")
check(abs(float(isf.on_grid(points).mean())) < 1e-9, "mean of a sine is zero")
shuffled = points[1::2] + points[0::2]
check(abs(isf.on_grid(shuffled) - isf.on_grid(points)).max() < 1e-12, "points in any order give the same grid")
check(abs(isf.on_grid([(0.9, 1.0), (0.1, 0.0), (0.5, 0.0)], 10)[0] - 0.5) < 1e-9, "the grid wraps round the cycle")
check(raises(lambda: isf.on_grid(points[:2])), "two points fail")

finish()
