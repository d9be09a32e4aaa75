import math
import re
import sys
import threading
from pathlib import Path

import spicerun
from spicerun import BenchError, emit, note, parallel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import band_table  # noqa: E402
import bench_dac  # noqa: E402

CODES = 128
BITS = 7
DETAIL_CODES = [0, 64, 127]
MIDDLE_CODE = 64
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
# node (doc/failures/ff_timestep_rerun.md). With the bank nodes held when off, 4 ps held at ff, while
# 16 ps at ss still stopped. The latch out_buffer, since replaced, needed 2 ps at ff.
LONGEST_STEP_S = {"tt": 8e-12, "ss": 8e-12, "ff": 4e-12}
# At the top of the supply range tt stopped in the same way at 8 ps (band 0, I = 0, 0.735 V), and passed at
# 4 ps, so every corner takes the ff limit there.
FAST_SUPPLY_V = 0.735
FAST_SUPPLY_STEP_S = 4e-12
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
# The detail windows run at that length. Every other window takes its period from the detail windows at its
# own code, on a parabola over the bands, and stops soon after its third rising edge. On the windows of
# the runs of a635a1a the parabola came within 2.8% of the ring at every corner, where a line between
# neighbouring detail bands put bands 21 to 27 at ss up to 4.5% too fast.
DETAIL_BANDS = (0, 16, 31)
PREDICTED_FIRST_EDGE_CYCLES = 0.7
PREDICTED_TAIL_CYCLES = 0.05
PREDICTION_MARGIN = 1.03


# DECK
# Every window (cap word and weight codes) is a transient of its own from the held operating point,
# releasing ring_en. Codes that changed under a running or held ring stopped the run with "Timestep too
# small" at tt with 6 ps steps (doc/failures/dco_code_change_timestep.md).

# One ngspice run at a time. signoff gives each bench a core and starts eight at once, the dco and tdc
# benches at every corner with the power bench and the loop at tt, so a second worker would put more
# runs than cores on the machine and slow every bench, the loop among them.
WORKERS = 1


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


def _driver(name, source, wire="{wire_cap}"):
    """A logic input through one logic_driver. The driver inverts, so the source carries the complement."""
    return [f"V{name}_b {name}_b 0 {source}", f"xdrive_{name} {name}_b {name} vdd 0 logic_driver",
            f"Cwire_{name} {name} 0 {wire}"]


def _complement(high, vdd):
    return 0.0 if high else vdd


def window_levels(word, code):
    """Every code bit of a window as (name, high)."""
    levels = [(f"cap{bit}", word >> bit & 1) for bit in range(8)]
    levels += [(f"wint{bit}", code >> bit & 1) for bit in range(BITS)]
    levels += [(f"wmain{bit}", (CODES - 1 - code) >> bit & 1) for bit in range(BITS)]
    return levels


def circuit(context, word, code, sources=None):
    """Ring with its real bias, weights, drivers and loads, held, at one cap word and weight code.

    sources replaces the driver input of the named logic inputs, as the hold run does."""
    vdd = context.vdd
    sources = sources or {}
    lines = ["Vdd vdd 0 {vdd}", "", "* CODES"]
    for name, high in window_levels(word, code):
        lines += _driver(name, sources.get(name, f"dc {_complement(high, vdd):.6g}"))
    for unit in range(15):
        lines += _driver(f"prop{unit}", sources.get(f"prop{unit}", "dc {vdd}"))
    lines += _driver("range0", sources.get("range0", "dc {vdd}")) + _driver("range1", sources.get("range1", "dc {vdd}"))
    # The filter bypass is open as in closed loop, and the operating point settles vbp through the resistor.
    lines += _driver("bypass", sources.get("bypass", "dc {vdd}"))
    lines += _driver("fref_s", "dc {vdd}", wire="{wire_cap*wire_scale}")
    edge = RELEASE_EDGE_S.get(context.corner)
    if edge is None:
        raise BenchError(f"no release edge for corner {context.corner}")
    lines += _driver("ring_en", sources.get("ring_en", f"pwl(0 {{vdd}} {RELEASE_S:.4g} {{vdd}} {RELEASE_S + edge:.4g} 0)"))

    lines += ["", "* BIAS AND WEIGHTS", "xbias vbp vtop vfloor bypass vdd 0 bias_mirror",
              f"xdac_int {bus('wint', BITS)} vtop vfloor vw_int vdd 0 weight_dac",
              f"xdac_main {bus('wmain', BITS)} vtop vfloor vw_main vdd 0 weight_dac"]
    lines += [f"Cwire_{net} {net} 0 {{wire_cap}}" for net in ("vbp", "vtop", "vfloor", "vw_int", "vw_main")]

    lines += ["", "* RING AND ITS LOADS",
              f"xring {bus('n', 9)} {bus('cap', 8)} {bus('prop', 15)} range0 range1 ring_en vbp vw_main vw_int vdd 0 dco_ring",
              f"xsampler {bus('n', 9)} fref_s {bus('state', 9)} vdd 0 tdc_sampler",
              "xbuffer n0 n1 n7 n8 clk_out vdd 0 out_buffer",
              f"Ctile clk_out 0 {TILE_LOAD_F:g}"]
    lines += [f"Cwire_state{bit} state{bit} 0 {{wire_cap*wire_scale}}" for bit in range(9)]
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
    """Node voltages of the held ring at one weight code, from spicerun.held_point."""
    key = (str(context.folder), code)
    with _lock:
        lock = _reference_locks.setdefault(key, threading.Lock())
    with lock:
        if key not in _references:
            name = f"held_i{code}"
            try:
                _references[key] = spicerun.held_point(context, name, circuit(context, word, code),
                                                       ("dco_ring.sp", "tdc_sampler.sp"))
            except BenchError as error:
                if code == MIDDLE_CODE:
                    raise
                # At ff with resistors and capacitors 20% high, gmin and source stepping found no point at
                # I = 0, while Newton from the point at I = 64 did. Only the weight codes differ.
                note(f"{name}: {error}; the ring starts again from the point at I = {MIDDLE_CODE}")
                middle = reference_point(context, word, MIDDLE_CODE)
                start = {net: value for net, value in middle.items()
                         if not net.startswith("xbuffer.") and not re.match(r"(wint|wmain)\d", net)}
                _references[key] = spicerun.held_point(context, f"{name}_again", circuit(context, word, code),
                                                       ("dco_ring.sp", "tdc_sampler.sp"), start=start)
        return _references[key]


def longest_step(context):
    if context.corner not in LONGEST_STEP_S:
        raise BenchError(f"no step limit for corner {context.corner}")
    if context.vdd >= FAST_SUPPLY_V - 1e-9:
        return min(LONGEST_STEP_S[context.corner], FAST_SUPPLY_STEP_S)
    return LONGEST_STEP_S[context.corner]


def period_guess(context, typical_hz):
    if context.corner not in CORNER_SPEED:
        raise BenchError(f"no speed estimate for corner {context.corner}")
    slow, fast = CORNER_SPEED[context.corner]
    low, high = SPEED_ENDS_HZ
    share = min(1.0, max(0.0, math.log(typical_hz / low) / math.log(high / low)))
    return 1.0 / (typical_hz * (slow + share * (fast - slow)))


def run_length(period, predicted=False):
    """Stop time of a window, from a period estimate or from a period predicted by the detail windows."""
    if predicted:
        return RELEASE_S + (PREDICTED_FIRST_EDGE_CYCLES + MEASURE_CYCLES + PREDICTED_TAIL_CYCLES) * period * PREDICTION_MARGIN
    return RELEASE_S + (FIRST_EDGE_CYCLES + MEASURE_CYCLES + 0.4) * period * LENGTH_MARGIN


def predicted_period(detail, typical, band, code):
    """Period (s) of a window from the detail windows at its code: their frequency over the typical table,
    on the parabola through the detail bands."""
    bands = sorted({known for known, _ in detail})
    if len(bands) < 3:
        raise BenchError(f"a parabola needs three detail bands, not {bands}")
    if not bands[0] <= band <= bands[-1]:
        raise BenchError(f"band {band} lies outside the detail bands {bands}")
    ratio = 0.0
    for known in bands:
        if (known, code) not in detail:
            raise BenchError(f"no detail window at band {known}, I = {code}")
        hz = detail[(known, code)]
        if not (math.isfinite(hz) and hz > 0 and typical[known] > 0):
            raise BenchError(f"the detail window at band {known}, I = {code} gave {hz} Hz")
        weight = math.prod((band - other) / (known - other) for other in bands if other != known)
        ratio += weight * hz / typical[known]
    return 1.0 / (typical[band] * ratio)


def run_window(context, tag, word, code, period, step=None, predicted=False, longer=False):
    """Frequency (Hz) of one window, counted over two periods from 0.3 of a period after the release.

    A predicted window that ends before its third rising edge runs again at the estimated length, and an
    estimated window runs again twice as long."""
    stop = run_length(period, predicted)
    if longer:
        stop = RELEASE_S + 2 * (stop - RELEASE_S)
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
    if predicted and edges.get("count", 0) < MEASURE_CYCLES + 1:
        note(f"{tag}: {edges.get('count', 0):.0f} rising edges in the predicted length, run again at the estimated length")
        return None
    # The corner speeds hold at the three corners only. A crossing such as ff at 0.665 V and 125 °C runs the
    # ring about 25% below the ff estimate, so a short window runs once more at twice the length.
    if edges.get("count", 0) < MEASURE_CYCLES + 1 and not longer:
        note(f"{tag}: {edges.get('count', 0):.0f} rising edges in the estimated length, run again twice as long")
        return run_window(context, f"{tag}_long", word, code, period, step, longer=True)
    if edges.get("count", 0) < MEASURE_CYCLES + 1:
        raise BenchError(f"{tag}: word {word}, code {code} gave {edges.get('count', 0):.0f} rising edges, fewer "
                         f"than {MEASURE_CYCLES + 1:.0f} in twice the estimated length")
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


# HOLD
# The held ring is stepped through the extreme settings in one transient, with ring_en low and the filter
# bypass closed as the sequencer holds it. Each setting changes one input group from the one before, so
# every setting starts with a real disturbance. Over the window that follows its settling time, every main
# node must stay within HOLD_SWING_V, and every sampler pair must stay HOLD_PAIR_V apart. A ring that ran
# would swing by several tenths of a volt, and a ring that sat at its metastable point would hold its
# nodes within a few tens of millivolts of each other. 5 mV is a quarter of the sampler pair's offset
# sigma (20 mV), and 50 mV is two and a half sigma, so every flop reads a settled state.

HOLD_CODES = (0, CODES - 1)
# Loads off at range 0, then all loads on at every range. With the loads off, a range only switches units
# behind open switches.
HOLD_LOADS = ((0, 0), (15, 0), (15, 1), (15, 2))
HOLD_SETTLE_S = 3e-9
HOLD_WINDOW_S = 5e-9
HOLD_STEP_S = 400e-12
HOLD_SWING_V = 5e-3
HOLD_PAIR_V = 50e-3
# A code edge is written as five ramps of 4 ps, so that every ramp end is a breakpoint and no step spans
# more than 4 ps of an edge. With one 20 ps ramp, ff stopped with "Timestep too small" 6 ps into a range edge at 200 and 400 ps
# limits alike, and slower edges stopped in the same way.
HOLD_EDGE_S = 20e-12
HOLD_EDGE_PARTS = 5
NODES = [f"n{node}" for node in range(9)]


def snake(groups):
    """Every combination of the groups' values, ordered so that neighbours differ in one group only."""
    if not groups:
        return [()]
    rest = snake(groups[1:])
    order = []
    for index, value in enumerate(groups[0]):
        order += [(value,) + item for item in (rest if index % 2 == 0 else rest[::-1])]
    return order


def hold_settings(words):
    """(band, code, loads, range) of every hold setting, in run order."""
    return [(band, code, loads, unit_range)
            for band, code, (loads, unit_range) in snake([(0, len(words) - 1), HOLD_CODES, HOLD_LOADS])]


def setting_levels(word, code, loads, unit_range):
    """Every stepped logic input of one hold setting as name: high."""
    levels = dict(window_levels(word, code))
    levels.update({f"prop{unit}": unit < loads for unit in range(15)})
    levels.update({f"range{bit}": unit_range > bit for bit in range(2)})
    return levels


def hold_sources(settings, starts, vdd):
    """Driver input of every stepped logic input, each setting's level from its start on."""
    table = [setting_levels(*setting) for setting in settings]
    sources = {}
    for name in table[0]:
        levels = [bool(row[name]) for row in table]
        points = [f"0 {_complement(levels[0], vdd):.6g}"]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                before, after = _complement(levels[index - 1], vdd), _complement(levels[index], vdd)
                for part in range(HOLD_EDGE_PARTS + 1):
                    share = part / HOLD_EDGE_PARTS
                    points.append(f"{starts[index] + share * HOLD_EDGE_S:.6g} {before + share * (after - before):.6g}")
        sources[name] = f"dc {_complement(levels[0], vdd):.6g}" if len(points) == 1 else f"pwl({' '.join(points)})"
    return sources


def hold_swings(columns, windows, nodes=NODES):
    """Peak-to-peak (V) and node of the widest swinging main node over each (start, end) window."""
    times = columns.get("time")
    if not times:
        raise BenchError("the hold record has no time column")
    for node in nodes:
        if len(columns.get(node, [])) != len(times):
            raise BenchError(f"the hold record has no full column for {node}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the hold record's times do not rise")
    found = []
    for start, end in windows:
        if not (times[0] <= start < end and end <= times[-1] + 1e-6 * (end - start)):
            raise BenchError(f"hold window {start:g} to {end:g} s lies outside the record")
        inside = [index for index, time in enumerate(times) if start <= time <= end]
        if len(inside) < 3:
            raise BenchError(f"the hold window {start:g} to {end:g} s holds {len(inside)} time points")
        swings = []
        for node in nodes:
            values = [columns[node][index] for index in inside]
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{node} is not finite in the hold window from {start:g} s")
            swings.append((max(values) - min(values), node))
        found.append(max(swings))
    return found


def hold_pairs(columns, windows, nodes=NODES):
    """Least difference (V) of adjacent main nodes, the pairs the samplers compare, and the pair's first node
    over each (start, end) window. The record must hold the nodes, as hold_swings checks."""
    times = columns["time"]
    found = []
    for start, end in windows:
        inside = [index for index, time in enumerate(times) if start <= time <= end]
        if not inside:
            raise BenchError(f"the hold window {start:g} to {end:g} s holds no time point")
        found.append(min((abs(columns[node][index] - columns[nodes[(position + 1) % len(nodes)]][index]), node)
                         for position, node in enumerate(nodes) for index in inside))
    return found


def hold_deck(context, words, settings, name="hold"):
    """Deck of the held ring stepped through settings (band, code, loads, range). Returns it and the windows."""
    span = HOLD_SETTLE_S + HOLD_WINDOW_S
    starts = [index * span for index in range(len(settings))]
    sources = hold_sources([(words[band], code, loads, unit_range) for band, code, loads, unit_range in settings],
                           starts, context.vdd)
    sources.update({"ring_en": "dc {vdd}", "bypass": "dc 0"})

    # The run starts from the held point of the first setting, which differs from the band runs' point by
    # the closed bypass and by the sampler latches. That point leaves every hold latch at its metastable
    # balance (q = qb), which rang from point to point at long steps and stopped the run, so each latch is
    # set to the decision its flop would take on the held ring.
    band, code, loads, unit_range = settings[0]
    reference = reference_point(context, words[band], code)
    vdd = context.vdd
    fixed = {"bypass": vdd, "bypass_b": 0.0}
    for flop in range(9):
        high = reference[f"n{flop}"] > reference[f"n{(flop + 1) % 9}"]
        fixed[f"state{flop}"] = vdd if high else 0.0
        fixed[f"xsampler.xflop{flop}.qb"] = 0.0 if high else vdd
    dropped = fixed.keys() | {f"xsampler.xflop{flop}.{net}" for flop in range(9) for net in ("ms", "mr")}
    nodeset = [line for line in spicerun.ring_nodeset(reference, words[band], vdd, loads, unit_range)
               if line[len(".nodeset v("):line.index(")=")] not in dropped]
    nodeset += [f".nodeset v({net})={value:.7g}" for net, value in fixed.items()]

    stop = starts[-1] + span
    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
               f"tran {HOLD_STEP_S:.4g} {stop:.6g} 0 {HOLD_STEP_S:.4g}", f"wrdata {name}.txt {' '.join(NODES)}", ".endc"]
    deck = context.write_deck(name, "\n".join(circuit(context, words[band], code, sources) + nodeset + control),
                              include=("dco_ring.sp", "tdc_sampler.sp"))
    return deck, [(start + HOLD_SETTLE_S, start + span) for start in starts]


def hold_check(context, words):
    """Widest swing and closest sampler pair (V) over the hold windows. Raises BenchError if the held ring runs
    or sits without a settled state."""
    settings = hold_settings(words)
    deck, windows = hold_deck(context, words, settings)
    context.run_ngspice(deck, minutes=20)
    record = bench_dac.read_columns(context.path("hold.txt"))
    swings, pairs = hold_swings(record, windows), hold_pairs(record, windows)

    rows = ["band,word,code,loads,range,node,swing_v,pair,least_difference_v"]
    for (band, code, loads, unit_range), (swing, node), (difference, pair) in zip(settings, swings, pairs):
        rows.append(f"{band},{words[band]},{code},{loads},{unit_range},{node},{swing:.4e},{pair},{difference:.4e}")
    context.path("dco_hold.csv").write_text("\n".join(rows) + "\n")

    def describe(index):
        band, code, loads, unit_range = settings[index]
        return f"band {band}, I = {code}, {loads} proportional loads, range {unit_range}"

    widest = max(range(len(settings)), key=lambda index: swings[index][0])
    closest = min(range(len(settings)), key=lambda index: pairs[index][0])
    swing, node = swings[widest]
    difference, pair = pairs[closest]
    note(f"hold: widest swing {swing * 1e3:.3f} mV on {node} at {describe(widest)}; closest pair "
         f"{difference * 1e3:.1f} mV from {pair} at {describe(closest)}")
    emit("hold_swing_mv", swing * 1e3)
    emit("hold_pair_mv", difference * 1e3)
    if swing > HOLD_SWING_V:
        raise BenchError(f"the held ring runs: {node} swings by {swing * 1e3:.1f} mV at {describe(widest)}, against "
                         f"{HOLD_SWING_V * 1e3:.0f} mV")
    if difference < HOLD_PAIR_V:
        raise BenchError(f"the held ring has no settled state: {pair} and the next node lie {difference * 1e3:.1f} mV "
                         f"apart at {describe(closest)}, against {HOLD_PAIR_V * 1e3:.0f} mV")
    return swing, difference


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

    if DETAIL_BANDS != (0, len(words) // 2, len(words) - 1):
        raise BenchError(f"the detail bands {DETAIL_BANDS} do not match a table of {len(words)} bands")
    first = [(band, code) for band in DETAIL_BANDS for code in DETAIL_CODES]
    rest = [(band, code) for band in range(len(words)) if band not in DETAIL_BANDS for code in (0, CODES - 1)]
    parallel(lambda code: reference_point(context, words[0], code), DETAIL_CODES, workers=WORKERS)

    def window_run(window, predicted=None):
        band, code = window
        tag = f"band{band}_i{code}"
        if predicted is not None:
            hz = run_window(context, tag, words[band], code, predicted, predicted=True)
            if hz is not None:
                return hz
            tag += "_again"
        return run_window(context, tag, words[band], code, period_guess(context, typical[band]))

    # Slowest windows first, so the longest runs do not come last.
    first.sort(key=lambda window: typical[window[0]])
    detail = dict(zip(first, parallel(window_run, first, workers=WORKERS)))
    rest.sort(key=lambda window: typical[window[0]])
    found = parallel(lambda window: window_run(window, predicted_period(detail, typical, *window)), rest, workers=WORKERS)
    tuning = {}
    for (band, code), hz in list(detail.items()) + list(zip(rest, found)):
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

    # The hold run comes last, after every band run, and shares the held point of code 0 with them.
    hold_check(context, words)
    emit("cpu_minutes", context.cpu_seconds / 60)
