import math
import sys
import threading
from pathlib import Path

import spicerun
from spicerun import BenchError, emit, note, parallel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import band_table  # noqa: E402

CODES = 128
BITS = 7
DETAIL_CODES = [0, 64, 127]
WIDEST_FINE_RANGE = 1.4
TARGET_HZ = 3.0e9
# The first rising edge of n0 comes about 0.6 of a period after the release. The count starts at 0.3 of a
# period and so takes in the first whole period, which in band 31 differs from the second by up to 0.4% at
# tt and 2% at ss.
SETTLE_CYCLES = 0.3
MEASURE_CYCLES = 2.0
FIRST_EDGE_CYCLES = 0.6
STEPS_PER_CYCLE = 30
# Longest step of a ring run. At ff an 8 ps cap stopped ring runs with "Timestep too small" at the bank
# node (doc/failures/ff_timestep_rerun.md). With the bank nodes held when off, 4 ps holds at ff, while
# 16 ps at ss still stopped.
LONGEST_STEP_S = {"tt": 8e-12, "ss": 8e-12, "ff": 4e-12}
RELEASE_S = 20e-12
# At ff a 10 ps release stopped runs with "Timestep too small" at 4 ps steps the moment the hold let go,
# and at tt a 50 ps release stopped band 0 at 8 ps, so the edge is set by corner.
RELEASE_EDGE_S = {"tt": 10e-12, "ss": 10e-12, "ff": 50e-12}
TILE_LOAD_F = 20e-15

# Run length only: speed of a corner against the typical table at the slowest and fastest band, taken a
# little under the dco bench's figures (ss 0.55 to 0.69, ff 1.65 to 1.42 at I = 0).
CORNER_SPEED = {"tt": (1.0, 1.0), "ss": (0.53, 0.64), "ff": (1.5, 1.3)}
SPEED_ENDS_HZ = (0.83e9, 4.7e9)
LENGTH_MARGIN = 1.1


# DECK
# Every window (cap word and weight codes) is a transient of its own from the held operating point,
# releasing ring_en. Codes that changed under a running or held ring stopped the run with "Timestep too
# small" at tt with 6 ps steps (doc/failures/dco_code_change_timestep.md).

WORKERS = 2


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


def _driver(name, source):
    """A logic input through one logic_driver. The driver inverts, so the source carries the complement."""
    return [f"V{name}_b {name}_b 0 {source}", f"xdrive_{name} {name}_b {name} vdd 0 logic_driver",
            f"Cwire_{name} {name} 0 {{wire_cap}}"]


def _complement(high, vdd):
    return 0.0 if high else vdd


def window_levels(word, code):
    """Every code bit of a window as (name, high)."""
    levels = [(f"cap{bit}", word >> bit & 1) for bit in range(8)]
    levels += [(f"wint{bit}", code >> bit & 1) for bit in range(BITS)]
    levels += [(f"wmain{bit}", (CODES - 1 - code) >> bit & 1) for bit in range(BITS)]
    return levels


def circuit(context, word, code):
    """Ring with its real bias, weights, drivers and loads, held, at one cap word and weight code."""
    vdd = context.vdd
    lines = ["Vdd vdd 0 {vdd}", "", "* CODES"]
    for name, high in window_levels(word, code):
        lines += _driver(name, f"dc {_complement(high, vdd):.6g}")
    for unit in range(15):
        lines += _driver(f"prop{unit}", "dc {vdd}")
    lines += _driver("range0", "dc {vdd}") + _driver("range1", "dc {vdd}")
    # The filter bypass is open as in closed loop, and the operating point settles vbp through the resistor.
    lines += _driver("bypass", "dc {vdd}")
    lines += _driver("fref_s", "dc {vdd}")
    edge = RELEASE_EDGE_S.get(context.corner)
    if edge is None:
        raise BenchError(f"no release edge for corner {context.corner}")
    lines += _driver("ring_en", f"pwl(0 {{vdd}} {RELEASE_S:.4g} {{vdd}} {RELEASE_S + edge:.4g} 0)")

    lines += ["", "* BIAS AND WEIGHTS", "xbias vbp vtop vfloor bypass vdd 0 bias_mirror",
              f"xdac_int {bus('wint', BITS)} vtop vfloor vw_int vdd 0 weight_dac",
              f"xdac_main {bus('wmain', BITS)} vtop vfloor vw_main vdd 0 weight_dac"]
    lines += [f"Cwire_{net} {net} 0 {{wire_cap}}" for net in ("vbp", "vtop", "vfloor", "vw_int", "vw_main")]

    lines += ["", "* RING AND ITS LOADS",
              f"xring {bus('n', 9)} {bus('cap', 8)} {bus('prop', 15)} range0 range1 ring_en vbp vw_main vw_int vdd 0 dco_ring",
              f"xsampler {bus('n', 9)} fref_s {bus('state', 9)} vdd 0 tdc_sampler",
              "xbuffer n0 clk_out vdd 0 out_buffer",
              f"Ctile clk_out 0 {TILE_LOAD_F:g}"]
    lines += [f"Cwire_state{bit} state{bit} 0 {{wire_cap}}" for bit in range(9)]
    # Nodes behind off switches need a DC path for the operating point. Source stepping alone found it in a
    # fifth of the iterations at tt, but at ff its point stopped the first time step of the transient.
    lines.append(".option rshunt=1e10")
    return lines


# OPERATING POINTS
# Gmin stepping takes about 800 Newton iterations for the held ring, a third of a typical window's CPU,
# and Newton alone does not converge from zero. So the held point is found once a corner for each weight
# code, and every window starts Newton from it through nodesets, with the bank nodes moved to the
# window's cap word. Each window's point is still solved in full, and falls back to gmin stepping when
# Newton fails.

_references = {}
_reference_locks = {}
_lock = threading.Lock()


def reference_point(context, word, code):
    """Node voltages of the held ring at one weight code, from one operating point found by gmin stepping."""
    key = (str(context.folder), code)
    with _lock:
        lock = _reference_locks.setdefault(key, threading.Lock())
    with lock:
        if key not in _references:
            name = f"held_i{code}"
            control = [".control", "op", f"print all > {name}.txt", ".endc"]
            deck = context.write_deck(name, "\n".join(circuit(context, word, code) + control),
                                      include=("dco_ring.sp", "tdc_sampler.sp"))
            context.run_ngspice(deck, minutes=20)
            _references[key] = spicerun.operating_point(context.path(f"{name}.txt"))
        return _references[key]


def longest_step(context):
    if context.corner not in LONGEST_STEP_S:
        raise BenchError(f"no step limit for corner {context.corner}")
    return LONGEST_STEP_S[context.corner]


def period_guess(context, typical_hz):
    if context.corner not in CORNER_SPEED:
        raise BenchError(f"no speed estimate for corner {context.corner}")
    slow, fast = CORNER_SPEED[context.corner]
    low, high = SPEED_ENDS_HZ
    share = min(1.0, max(0.0, math.log(typical_hz / low) / math.log(high / low)))
    return 1.0 / (typical_hz * (slow + share * (fast - slow)))


def run_window(context, tag, word, code, period, step=None):
    """Frequency (Hz) of one window, counted over two periods from 0.3 of a period after the release."""
    stop = RELEASE_S + (FIRST_EDGE_CYCLES + MEASURE_CYCLES + 0.4) * period * LENGTH_MARGIN
    # BSIM-CMG through OSDI has no voltage limiting, so a long step can stop the run with "Timestep too
    # small" where an inverter swings within one step.
    step = step or min(period / STEPS_PER_CYCLE, longest_step(context))
    nodeset = spicerun.ring_nodeset(reference_point(context, word, code), word, context.vdd)
    control = [".control", "set noaskquit", "set wr_singlescale", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               f"wrdata {tag}.txt v(n0)", ".endc"]
    deck = context.write_deck(tag, "\n".join(circuit(context, word, code) + nodeset + control),
                              include=("dco_ring.sp", "tdc_sampler.sp"))
    # A run that stops fails the bench: its figures are never taken from a second, finer run.
    context.run_ngspice(deck, minutes=60)
    wave = context.path(f"{tag}.txt")
    if not wave.is_file():
        raise BenchError(f"{wave.name} was not written: the transient of word {word}, code {code} failed")
    start = RELEASE_S + SETTLE_CYCLES * period
    edges = spicerun.measure("edges", wave, 1, "mid", f"{start:.6g}", f"{stop:.6g}", "rise")
    if edges.get("count", 0) < MEASURE_CYCLES + 1:
        raise BenchError(f"{tag}: word {word}, code {code} gave {edges.get('count', 0):.0f} rising edges, fewer "
                         f"than {MEASURE_CYCLES + 1:.0f}, so the corner is slower than its estimate")
    return spicerun.measure("freq", wave, 1, "mid", f"{start:.6g}", f"{stop:.6g}")["frequency_hz"]


def run_windows(context, name, windows):
    """windows: (word, code, period_s), run one after the other. Returns the frequency (Hz) of each."""
    # Windows of one deck shared its step, so a list of windows keeps the shortest.
    step = min(min(window[2] for window in windows) / STEPS_PER_CYCLE, longest_step(context))
    return [run_window(context, f"{name}_{k}", word, code, period, step) for k, (word, code, period) in enumerate(windows)]


def run_band(context, band_index, word, typical_hz, codes):
    """One band at the listed weight codes."""
    period = period_guess(context, typical_hz)
    return dict(zip(codes, run_windows(context, f"band{band_index}", [(word, code, period) for code in codes])))


# CHECKS

def in_mode(band, word, frequencies):
    """A fine range far above the design's means the interpolating branch switches stages on its own and
    the ring has jumped to another mode, which still rises with I. Such a band covers nothing."""
    codes = sorted(frequencies)
    ratio = frequencies[codes[-1]] / frequencies[codes[0]]
    if ratio > WIDEST_FINE_RANGE:
        note(f"band {band} (cap word {word}): f(I = {codes[-1]}) / f(I = {codes[0]}) is {ratio:.2f}, "
             "so the ring has left the interpolating mode; the band is left out of the coverage")
        return False
    return True


def check_monotonic(band, word, frequencies):
    codes = sorted(frequencies)
    for low, high in zip(codes, codes[1:]):
        if frequencies[high] <= frequencies[low]:
            raise BenchError(f"band {band} (cap word {word}): f falls from {frequencies[low] / 1e9:.4f} GHz at I = {low} "
                             f"to {frequencies[high] / 1e9:.4f} GHz at I = {high}, so f(I) is not monotonic")


def overlap_pct(bands):
    """Least overlap of adjacent bands as a share of their spacing. A band's centre is the geometric mean
    of its ends, over the pairs whose bands both stay in their mode."""
    worst = None
    for slow, fast in zip(bands, bands[1:]):
        if not (slow["in_mode"] and fast["in_mode"]):
            continue
        spacing = math.sqrt(fast["low"] * fast["high"]) - math.sqrt(slow["low"] * slow["high"])
        if spacing <= 0:
            raise BenchError(f"band {fast['band']} is not faster than band {slow['band']}")
        share = 100.0 * (slow["high"] - fast["low"]) / spacing
        worst = share if worst is None else min(worst, share)
    return worst


def preset(bands, target=TARGET_HZ):
    """The band whose range holds the target nearest its centre, and the code there by linear interpolation."""
    holding = [band for band in bands if band["in_mode"] and band["low"] <= target <= band["high"]]
    if not holding:
        return None
    best = min(holding, key=lambda band: abs(math.log(target / math.sqrt(band["low"] * band["high"]))))
    code = (CODES - 1) * (target - best["low"]) / (best["high"] - best["low"])
    return best, code


def main(context):
    words = band_table.read_table(ROOT / "rtl" / "band_table.sv")
    typical = band_table.read_frequencies(ROOT / "rtl" / "band_table.sv")
    if None in typical:
        raise BenchError("the band table gives no typical frequency for every band")

    detail = {0, len(words) // 2, len(words) - 1}
    windows = [(band, code) for band in range(len(words)) for code in (DETAIL_CODES if band in detail else [0, CODES - 1])]
    parallel(lambda code: reference_point(context, words[0], code), sorted({code for _, code in windows}), workers=WORKERS)
    # Slowest windows first, so the longest runs do not come last.
    windows.sort(key=lambda window: typical[window[0]])
    found = parallel(lambda window: run_window(context, f"band{window[0]}_i{window[1]}", words[window[0]], window[1],
                                               period_guess(context, typical[window[0]])), windows, workers=WORKERS)
    tuning = {}
    for (band, code), hz in zip(windows, found):
        tuning.setdefault(band, {})[code] = hz

    rows = ["band,word,code,frequency_hz"]
    for band, frequencies in sorted(tuning.items()):
        rows += [f"{band},{words[band]},{code},{hz:.6e}" for code, hz in sorted(frequencies.items())]
    context.path("dco_tuning.csv").write_text("\n".join(rows) + "\n")

    bands = []
    for band, word in enumerate(words):
        check_monotonic(band, word, tuning[band])
        bands.append({"band": band, "word": word, "low": tuning[band][0], "high": tuning[band][CODES - 1],
                      "in_mode": in_mode(band, word, tuning[band])})
        note(f"band {band:2d} word {word:3d}: {tuning[band][0] / 1e9:.4f} to {tuning[band][CODES - 1] / 1e9:.4f} GHz")

    covering = [band for band in bands if band["in_mode"]]
    if not covering:
        raise BenchError("no band stays in the interpolating mode")
    emit("low_ghz", min(band["low"] for band in covering) / 1e9)
    emit("high_ghz", max(band["high"] for band in covering) / 1e9)
    # A band out of its mode has no usable range, so no overlap figure is given and the row fails as not
    # measured, never as met.
    if len(covering) == len(bands):
        emit("overlap_pct", overlap_pct(bands))
    else:
        note(f"overlap_pct is not given: {len(bands) - len(covering)} bands are out of the interpolating mode; "
             f"the least overlap of the other pairs is {overlap_pct(bands):.1f}%")
    emit("fine_range_pct", min(100.0 * (band["high"] / band["low"] - 1) for band in covering))
    emit("mode_jump_bands", len(bands) - len(covering))

    chosen = preset(bands)
    if chosen is None:
        note("no band holds 3.0 GHz")
    else:
        band, code = chosen
        emit("preset_band", band["band"])
        emit("preset_code", code)
        emit("preset_word", band["word"])
        emit("lsb_at_target_mhz", (band["high"] - band["low"]) / (CODES - 1) / 1e6)
    emit("cpu_minutes", context.cpu_seconds / 60)
