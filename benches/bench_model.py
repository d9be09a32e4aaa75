import json
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import spicerun
from spicerun import BenchError, emit, note, parallel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import band_table  # noqa: E402

MODEL = ROOT / "build" / "bin" / "caiven_model"
REFERENCE_HZ = 250e6
CODES = (0, 64, 127)
MID_CODE = 64
FINE_CODES = (32, 48, 80, 96)
FCWS = (6, 12)
LEVEL_FCWS = range(6, 13)
# Ring drift at FCW 12 and ring step at the change to FCW 6 of the level-switching run, as fractions
RING_DRIFT = -0.005
RING_STEP = -0.08
RELEASE_S = 20e-12
RUN_CYCLES = 3.0
STEPS_PER_CYCLE = 40
# Longest step of a ring run. At ff an 8 ps step stopped twelve ring runs of the dco bench, so ff takes 4 ps
# as the dco bench does. The latch out_buffer, since replaced, needed 2 ps there.
LONGEST_STEP_S = {"tt": 8e-12, "ss": 8e-12, "ff": 4e-12}
# Frequency against the band table's typical one, for the run length only (dco bench: low_ghz 0.78, 0.47
# and 1.29 at tt, ss and ff). The bench moves it to what the bands measure as it goes.
CORNER_SPEED = {"tt": 1.0, "ss": 0.6, "ff": 1.3}
TILE_LOAD = 20e-15
WORKERS = 2
LEVEL_FIGURES = (
    "relock_freq_error_pct", "relock_phase_error_ps", "level_switches",
    "level_worst_phase_from_fcw", "level_worst_phase_to_fcw", "level_slowest_settle_ns",
    "level_during_change_freq_error_pct", "level_during_change_phase_error_ps",
    "level_uncalibrated_lock_us", "level_drift_word_lsb",
    "level_drift_stale_freq_error_pct", "level_drift_stale_phase_error_ps",
    "level_drift_revisit_freq_error_pct", "level_drift_revisit_phase_error_ps",
    "level_drift_other_freq_error_pct", "level_drift_other_phase_error_ps",
    "level_lost_recalibrated", "level_lost_band", "level_lost_band_tuned", "level_lost_locked", "level_lost_cal_fail",
)


# PORTS

def ports(cell):
    path = ROOT / "spice" / f"{cell}.sp"
    match = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", path.read_text()) if path.is_file() else None
    if not match:
        raise BenchError(f"spice/{cell}.sp has no subcircuit")
    return match[2].split()


def ring_has_range():
    return "range0" in ports("dco_ring")


def bias_has_bypass():
    return "bypass" in ports("bias_mirror")


def input_pair_fins():
    """Fins of the sampler's input device, for the node dummies of the tuning runs."""
    match = re.search(r"(?im)^N\w+\s+\S+\s+inp\s+\S+\s+\S+\s+nmos_lvt\s+.*?nfin=(\d+)", (ROOT / "spice" / "sample_flop.sp").read_text())
    if not match:
        raise BenchError("spice/sample_flop.sp has no NMOS input device on inp")
    return int(match[1])


# WEIGHT VOLTAGES
# The bias and both weight DACs run as in the loop, driven by the logic drivers and loaded by the ring's
# weight gates, and each level is read 2.5 ns after its code.

HOLD_S = 2.5e-9


def weight_levels(context, codes):
    codes = sorted(set(codes))
    vdd = context.vdd
    lines = ["Vsupply vdd 0 {vdd}"]
    if bias_has_bypass():
        # Band points are taken with the bypass closed, as the ring starts. The model adds the settling
        # after it opens.
        lines += ["Vbypass_drive bypass_drive 0 0", "xdrive_bypass bypass_drive bypass vdd 0 logic_driver",
                  "xbias vbp vtop vfloor bypass vdd 0 bias_mirror"]
    else:
        lines.append("xbias vbp vtop vfloor vdd 0 bias_mirror")
    for bit in range(7):
        for name, bits in (("int", [code >> bit & 1 for code in codes]), ("main", [(127 - code) >> bit & 1 for code in codes])):
            points = []
            for index, high in enumerate(bits):
                level = 0.0 if high else vdd
                points += [f"{index * HOLD_S + (10e-12 if index else 0):.6g} {level:.6g}", f"{(index + 1) * HOLD_S:.6g} {level:.6g}"]
            lines.append(f"V{name}{bit} {name}_drive{bit} 0 pwl({' '.join(points)})")
            lines.append(f"xdrive_{name}{bit} {name}_drive{bit} w{name}{bit} vdd 0 logic_driver")
    lines.append("xdac_int " + " ".join(f"wint{bit}" for bit in range(7)) + " vtop vfloor vw_int vdd 0 weight_dac")
    lines.append("xdac_main " + " ".join(f"wmain{bit}" for bit in range(7)) + " vtop vfloor vw_main vdd 0 weight_dac")
    lines += ["Cwire_vw_int vw_int 0 {wire_cap}", "Cwire_vw_main vw_main 0 {wire_cap}",
              "* ring weight gates"] + weight_loads() + [".control", f"tran 100p {len(codes) * HOLD_S:.6g}"]
    for index in range(len(codes)):
        sample = (index + 1) * HOLD_S - 20e-12
        lines += [f"meas tran level_int_{index} find v(vw_int) at={sample:.6g}",
                  f"meas tran level_main_{index} find v(vw_main) at={sample:.6g}",
                  f"meas tran level_vbp_{index} find v(vbp) at={sample:.6g}"]
    lines.append(".endc")
    deck = context.write_deck("weights", "\n".join(lines))
    result = context.run_ngspice(deck, minutes=20)
    levels = {code: (result.need(f"level_int_{index}"), result.need(f"level_main_{index}")) for index, code in enumerate(codes)}
    return result.need(f"level_vbp_{len(codes) - 1}"), levels


# RING RUNS
# The settled bands and their neighbours run on the real bias_mirror and both weight_dac, whose codes come
# through logic drivers, with the bypass closed as the ring starts. The other bands, read at mid code
# alone, take vbp and the weights from sources at the levels of the bias and DAC run, since the real
# blocks cost up to 1.7 times as much a run at ss and ff. The cap word, the loads and ring_en come through
# 1 kohm with 10 ps edges. Each run is a deck of its own that starts from the held operating point.

DRIVE_OHMS = 1000


def drive(name, level, edge_at=None):
    if edge_at is None:
        source = f"dc {level:.6g}"
    else:
        source = f"pwl(0 0 {edge_at:.4g} 0 {edge_at + 10e-12:.4g} {level:.6g})"
    return [f"V{name}_source {name}_source 0 {source}", f"R{name}_source {name}_source {name} {DRIVE_OHMS}"]


def period_guess(context, hz, speed=None):
    return 1.0 / (hz * (speed or CORNER_SPEED.get(context.corner, 1.0)))


def longest_step(context):
    if context.corner not in LONGEST_STEP_S:
        raise BenchError(f"no step limit for corner {context.corner}")
    return LONGEST_STEP_S[context.corner]


def bias_and_weights(context, code, vbp_shift=0.0):
    """bias_mirror and both weight_dac at one integral code, their codes and bypass (closed) through logic
    drivers. vbp_shift puts a series source between the bias and the ring's vbp, for df/dvbp."""
    vdd = context.vdd
    bias_out = "vbp_bias" if vbp_shift else "vbp"
    lines = ["Vbypass_drive bypass_drive 0 0",
             "xdrive_bypass bypass_drive bypass vdd 0 logic_driver", "Cwire_bypass bypass 0 {wire_cap}",
             f"xbias {bias_out} vtop vfloor bypass vdd 0 bias_mirror"]
    if vbp_shift:
        lines.append(f"Vvbp_shift vbp vbp_bias dc {vbp_shift:.6g}")
    for bit in range(7):
        for name, high in (("int", code >> bit & 1), ("main", (127 - code) >> bit & 1)):
            lines += [f"V{name}{bit} {name}_drive{bit} 0 {0.0 if high else vdd:.6g}",
                      f"xdrive_{name}{bit} {name}_drive{bit} w{name}{bit} vdd 0 logic_driver",
                      f"Cwire_w{name}{bit} w{name}{bit} 0 {{wire_cap}}"]
    lines.append("xdac_int " + " ".join(f"wint{bit}" for bit in range(7)) + " vtop vfloor vw_int vdd 0 weight_dac")
    lines.append("xdac_main " + " ".join(f"wmain{bit}" for bit in range(7)) + " vtop vfloor vw_main vdd 0 weight_dac")
    lines += [f"Cwire_{net} {net} 0 {{wire_cap}}" for net in ("vbp", "vtop", "vfloor", "vw_int", "vw_main")]
    return lines


def ring_circuit(context, word, code, loads, unit_range, vbp, levels, samplers=False, real=False, vbp_shift=0.0):
    """The held ring at one setting with its next stages. vbp and the weights come from the real blocks
    (real) or from sources at the levels of code."""
    vdd = context.vdd
    lines = ["Vdd vdd 0 {vdd}"]
    if real:
        lines += bias_and_weights(context, code, vbp_shift=vbp_shift)
    else:
        lines += [f"Vbp vbp 0 {vbp:.6g}", f"Vw_int vw_int 0 {levels[code][0]:.6g}", f"Vw_main vw_main 0 {levels[code][1]:.6g}"]
    for bit in range(8):
        lines += drive(f"cap{bit}", vdd if word >> bit & 1 else 0.0)
    for unit in range(15):
        lines += drive(f"prop{unit}", vdd if unit < loads else 0.0)
    if ring_has_range():
        for bit in range(2):
            lines += drive(f"range{bit}", vdd if unit_range > bit else 0.0)
    lines += drive("ring_en", vdd, edge_at=RELEASE_S)

    nodes = " ".join(f"n{i}" for i in range(9))
    caps = " ".join(f"cap{bit}" for bit in range(8))
    units = " ".join(f"prop{unit}" for unit in range(15))
    ranges = " range0 range1" if ring_has_range() else ""
    lines.append(f"xring {nodes} {caps} {units}{ranges} ring_en vbp vw_main vw_int vdd 0 dco_ring")

    # NEXT STAGES
    # n0 drives the real out_buffer into the tile clock root. The samplers are real where their crossing
    # instants are taken (fref_s held low keeps them in precharge) and gate dummies elsewhere.
    lines += ["xbuffer n0 n1 n7 n8 clk_out vdd 0 out_buffer", f"Ctile clk_out 0 {TILE_LOAD * context.param('cap_scale'):.4g}"]
    if samplers:
        lines += ["Vfref fref_s 0 0", f"xsampler {nodes} fref_s " + " ".join(f"s{i}" for i in range(9)) + " vdd 0 tdc_sampler"]
    else:
        fins = input_pair_fins()
        for i in range(9):
            lines += [f"Nsample_plus{i} 0 n{i} 0 0 nmos_lvt l=20n nfin={fins}", f"Nsample_minus{i} 0 n{i} 0 0 nmos_lvt l=20n nfin={fins}"]
    lines.append(".option rshunt=1e10")
    return lines


# HELD OPERATING POINTS
# Gmin stepping takes several hundred Newton iterations for the held ring, and Newton alone does not
# converge from zero. So the held point of the tuning setting (7 loads, range 0) is found once a corner for
# each integral code, and every ring run starts Newton from it through nodesets, with the bank nodes moved
# to the run's cap word. Each run's point is still solved in full, and falls back to gmin stepping when
# Newton fails.

_references = {}
_reference_locks = {}
_lock = threading.Lock()


def held_point(context, word, code, vbp, levels, real=False):
    key = (str(context.folder), code, real)
    with _lock:
        lock = _reference_locks.setdefault(key, threading.Lock())
    with lock:
        if key not in _references:
            name = f"held_i{code}" + ("_real" if real else "")
            circuit = ring_circuit(context, word, code, 7, 0, vbp, levels, real=real)
            _references[key] = spicerun.held_point(context, name, circuit, ("dco_ring.sp",))
        return _references[key]


def ring_run(context, word, run, vbp, levels, probes=("n0",), samplers=False, cycles=None, finer=1, reference=True, step=None,
             real=False, vbp_shift=0.0):
    """One ring run, run = (tag, code, loads, range, period), from the held ring; its probes go to TAG.txt."""
    tag, code, loads, unit_range, period = run
    stop = run_stop(period, cycles)
    step = (step or min(period / STEPS_PER_CYCLE, longest_step(context))) / finer
    saved = " ".join(probe if "(" in probe else f"v({probe})" for probe in probes)
    nodeset = []
    if reference and not samplers:
        nodeset = spicerun.ring_nodeset(held_point(context, word, code, vbp, levels, real), word, context.vdd, loads, unit_range)
    control = [".control", "set noaskquit", "set wr_singlescale", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               f"wrdata {tag}.txt {saved}", ".endc"]
    include = ("dco_ring.sp", "tdc_sampler.sp") if samplers else ("dco_ring.sp",)
    circuit = ring_circuit(context, word, code, loads, unit_range, vbp, levels, samplers, real, vbp_shift)
    deck = context.write_deck(tag, "\n".join(circuit + nodeset + control), include=include)
    context.run_ngspice(deck, minutes=30)
    wave = context.path(f"{tag}.txt")
    if not wave.is_file():
        raise BenchError(f"{wave.name} was not written: the ring run {tag} failed")
    return wave


def run_stop(period, cycles=None):
    """The first n0 rise comes about 0.7 period after the release and runs short, so a run holds three rises
    for a period up to a tenth longer than guessed. The guess follows the bands already measured."""
    return RELEASE_S + (cycles or RUN_CYCLES) * period


def frequencies(context, word, runs, vbp, levels, reference=True, step=None, real=False, vbp_shift=0.0):
    """{tag: Hz} of each ring run, from the rises after the first."""
    result = {}
    for run in runs:
        tag, period = run[0], run[4]
        wave = ring_run(context, word, run, vbp, levels, reference=reference, step=step, real=real, vbp_shift=vbp_shift)
        stop = run_stop(period)
        edges = spicerun.measure("edges", wave, 1, "mid", "0", f"{stop:.6g}", "rise")
        if edges.get("count", 0) < 3:
            raise BenchError(f"ring run {tag}: {edges.get('count', 0):.0f} rises, the run is too short")
        start = 0.5 * (edges["edge_1"] + edges["edge_2"])
        result[tag] = spicerun.measure("freq", wave, 1, "mid", f"{start:.6g}", f"{stop:.6g}")["frequency_hz"]
    return result


# RING GEOMETRY
# One run of the FCW 12 band with the real samplers on every node gives the crossing of each adjacent
# pair, the n0 to clk_out delay, and the node waveforms that the decision runs replay.

def read_columns(path):
    try:
        rows = [[float(value) for value in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if len(rows) < 10 or len({len(row) for row in rows}) != 1:
        raise BenchError(f"{path} is empty or ragged")
    return list(zip(*rows))


def geometry(context, word, code, hz, vbp, levels, real=False):
    period = 1.0 / hz
    probes = [f"n{i}" for i in range(9)] + ["clk_out"] + [f"v(n{i})-v(n{(i + 1) % 9})" for i in range(9)]
    runs = [("geometry", code, 7, 0, period)]
    # The real samplers on every node stopped this run at the tuning runs' step at tt, so it takes half.
    wave = ring_run(context, word, runs[0], vbp, levels, probes=probes, samplers=True, cycles=4, finer=2, real=real)
    start = RELEASE_S + 1.5 * period
    stop = run_stop(period, 4)
    mid = context.vdd / 2
    rises = spicerun.measure("edges", wave, 1, f"{mid:.6g}", f"{start:.6g}", f"{stop:.6g}", "rise")
    if rises.get("count", 0) < 3:
        raise BenchError("geometry run: fewer than three n0 rises after start-up")
    first, second = rises["edge_1"], rises["edge_2"]
    cycle = second - first

    def after(column, kind, threshold):
        found = spicerun.measure("edges", wave, column, threshold, f"{first:.6g}", f"{first + cycle:.6g}", kind)
        if found.get("count", 0) < 1:
            raise BenchError(f"geometry run: no {kind} crossing of column {column} in the cycle")
        return found["edge_1"]

    result = {"period": cycle, "buffer_delay": after(10, "rise", f"{mid:.6g}") - first, "crossings": [], "windows": []}
    columns = read_columns(wave)
    for node in range(9):
        rising = after(11 + node, "rise", "0")
        falling = after(11 + node, "fall", "0")
        result["crossings"].append(((rising - first) / cycle, (falling - first) / cycle))
        for kind, instant in (("rise", rising), ("fall", falling)):
            result["windows"].append((node, kind, window(columns, node + 1, (node + 1) % 9 + 1, instant)))
    result["clk_out"] = window(columns, 10, None, after(10, "rise", f"{mid:.6g}"))
    return result


def window(columns, plus, minus, instant, span=120e-12):
    """PWL points of two columns from span before a crossing to span after it, time from the window start."""
    times = columns[0]
    points = [(time - instant + span, columns[plus][k], columns[minus][k] if minus else None)
              for k, time in enumerate(times) if abs(time - instant) <= span]
    if len(points) < 4:
        raise BenchError("geometry run: too few samples around a crossing")
    return points


# DECISION INSTANTS
# Each sampler is replayed the two crossings of its own pair (behavioural sources, because the
# breakpoints of 38 PWL sources tripled the run time), and the alignment flop a clk_out rise, each
# shifted against the fref_s rise until its decision flips. fref_s comes from the real ref_retime, one
# for each group of nine flops as in the loop. The retime flop decides half a DCO period before fref_s,
# outside this span, and the loop bench's search (bench_loop.retime_instant) finds its instant.

SAMPLE_EDGE_S = 0.3e-9
SAMPLE_STOP_S = 0.8e-9
SEARCH_S = 60e-12
ITERATIONS = 8


def pwl(points, column):
    return ", ".join(f"{point[0]:.5g}, {point[column]:.6g}" for point in points)


def gate_loads(cell, net, prefix):
    """Gate dummies of every device of a cell whose gate is net, for a next stage left out of a deck."""
    lines = []
    for index, match in enumerate(re.finditer(rf"(?im)^N\S+\s+\S+\s+{net}\s+\S+\s+\S+\s+([np]mos_lvt)\s+(.*)$",
                                              (ROOT / "spice" / f"{cell}.sp").read_text())):
        body = match[2].split("$")[0].strip()
        lines.append(f"N{prefix}{index} 0 {net} 0 0 {match[1]} {body}")
    if not lines:
        raise BenchError(f"spice/{cell}.sp has no device gated by {net}")
    return lines


def buffer_lines(vdd, first, period, node, source_lines):
    """out_buffer driven from a pulse on node, with n1, n7 and n8 as the same pulse at their ring phases.

    source_lines(net, delay) gives the deck's own source and network for one phase. The phases wrap into
    the first period, so the dummy inputs switch during the first cycle, as in a ring started from rest.
    """
    lines = source_lines(node, first)
    phases = {"n1": 10, "n7": 16, "n8": 8}    # rising edges in eighteenths of a period after n0
    for name, eighteenths in phases.items():
        lines += source_lines(f"{node}_{name}", (first + eighteenths * period / 18) % period)
    lines.append(f"xbuffer {node} {node}_n1 {node}_n7 {node}_n8 clk_out vdd 0 out_buffer")
    return lines


def reference_lines(context, edge):
    return ["Vdd vdd 0 pwl(0 0 50p {vdd})",
            f"Vref ref_source 0 pulse({context.vdd:.6g} 0 {edge:.4g} 20p 20p 2n 4n)",
            "xref_drive ref_source ref_in vdd 0 logic_driver"]


def sampler_deck(context, name, windows, clk_out, shifts):
    # The latches have no clean operating point, so every decision run starts from zero with the supply
    # ramped. clk_out stays low in this deck, so the retime flops only load fref_s.
    lines = reference_lines(context, SAMPLE_EDGE_S)
    lines += ["xretime_a ref_in idle fref_a ckr_a clk_ref_a vdd 0 ref_retime",
              "xretime_b ref_in idle fref_b ckr_b clk_ref_b vdd 0 ref_retime", "Vidle idle 0 0",
              "Rhalf_top vdd half 10k", "Rhalf_bottom half 0 10k"]
    for name_net in ("ckr_a", "ckr_b", "clk_ref_a", "clk_ref_b"):
        lines.append(f"C{name_net} {name_net} 0 {{wire_cap}}")
    for index, (node, kind, points) in enumerate(windows):
        clock = "fref_a" if kind == "rise" else "fref_b"
        lines += [f"Bplus{index} plus{index}_source 0 v = pwl(time - {shifts[index]:.6g}, {pwl(points, 1)})",
                  f"Bminus{index} minus{index}_source 0 v = pwl(time - {shifts[index]:.6g}, {pwl(points, 2)})",
                  f"Rplus{index} plus{index}_source plus{index} 100", f"Rminus{index} minus{index}_source minus{index} 100",
                  f"Cplus{index} plus{index} 0 {{wire_cap*wire_scale}}", f"Cminus{index} minus{index} 0 {{wire_cap*wire_scale}}",
                  f"xflop{index} plus{index} minus{index} {clock} q{index} vdd 0 sample_flop", f"Cq{index} q{index} 0 1f"]
    align = len(windows)
    lines += [f"Balign align_source 0 v = pwl(time - {shifts[align]:.6g}, {pwl(clk_out, 1)})",
              "Ralign align_source align_in 100", "Calign align_in 0 {wire_cap}",
              "xflop_align align_in half fref_a q_align vdd 0 sample_flop", "Cq_align q_align 0 1f"]
    control = [".control", "set wr_singlescale", f"tran 1p {SAMPLE_STOP_S:.4g} 0 2p uic",
               f"wrdata {name}.txt v(fref_a) v(fref_b)"]
    control += [f"meas tran q{index} find v(q{index}) at={SAMPLE_STOP_S - 5e-12:.6g}" for index in range(len(windows))]
    control += [f"meas tran q_align find v(q_align) at={SAMPLE_STOP_S - 5e-12:.6g}", ".endc"]
    return context.write_deck(name, "\n".join(lines + control))


def rises(context, wave, column, start, stop):
    found = spicerun.measure("edges", wave, column, f"{context.vdd / 2:.6g}", f"{start:.6g}", f"{stop:.6g}", "rise")
    return [found[f"edge_{k}"] for k in range(1, int(found.get("count", 0)) + 1)]


def decisions(context, shape):
    """Decision instants (s after the fref_s rise) of the 18 crossings and the alignment flop."""
    windows = shape["windows"]
    span = 120e-12
    mid = context.vdd / 2
    count = len(windows) + 1

    def sample(name, shifts):
        measures = context.run_ngspice(sampler_deck(context, name, windows, shape["clk_out"], shifts), minutes=20)
        wave = context.path(f"{name}.txt")
        clocks = [rises(context, wave, column, 0.1e-9, SAMPLE_STOP_S) for column in (1, 2)]
        if any(len(edges) != 1 for edges in clocks):
            raise BenchError(f"decision run {name}: fref_s did not rise exactly once")
        levels = [measures.need(f"q{index}") > mid for index in range(len(windows))] + [measures.need("q_align") > mid]
        return clocks[0][0], clocks[1][0], levels

    # First run: where fref_s rises
    fref_a, fref_b, _ = sample("sample_probe", [0.0] * count)
    clocks = [fref_b if kind == "fall" else fref_a for _, kind, _ in windows] + [fref_a]

    # Bisection of every shift at once
    low = [clock - span - SEARCH_S for clock in clocks]
    high = [value + 2 * SEARCH_S for value in low]
    for iteration in range(ITERATIONS):
        shifts = [0.5 * (a + b) for a, b in zip(low, high)]
        fref_a, fref_b, levels = sample(f"sample_{iteration}", shifts)
        for index in range(count):
            kind = windows[index][1] if index < len(windows) else "rise"
            # A rising crossing before the decision reads high, a falling one reads low.
            early = levels[index] if kind == "rise" else not levels[index]
            if early:
                low[index] = shifts[index]
            else:
                high[index] = shifts[index]
    clocks = [fref_b if kind == "fall" else fref_a for _, kind, _ in windows] + [fref_a]
    return [0.5 * (a + b) + span - clock for a, b, clock in zip(low, high, clocks)]


# VBP SETTLING
# Once the bypass opens, the gate leakage of the ring's loads drops across the filter resistor and vbp
# rises by that drop with the filter's time constant. The bias and both DACs run at the FCW 12 level code
# with the ring's load gates on vbp, their drains at mid-supply as a running ring averages them. Operating
# points with the bypass closed and open give the drop, and an AC current into vbp with the bypass open
# gives the time constant from the corner of the filter's impedance. df/dvbp comes from two ring runs of
# the FCW 12 band on the real blocks, with vbp moved either way by a series source.

VBP_SHIFT_V = 2e-3
AC_POINTS_PER_DECADE = 40


def vbp_loads():
    """Gate devices of every ring stage on vbp, drains at mid-supply."""
    lines = ["Vmid mid 0 {vdd/2}"]
    ring = (ROOT / "spice" / "dco_ring.sp").read_text()
    for cell in ("nor_stage", "nor_interp"):
        instances = len(re.findall(rf"(?im)^x\S+\s.*\s{cell}\s*$", ring))
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        devices = re.findall(r"(?im)^N\S+\s+\S+\s+vbp\s+\S+\s+\S+\s+(pmos_lvt|nmos_lvt)\s+([^$\n]*)", text)
        if not instances or not devices:
            raise BenchError(f"no vbp load found for {cell}")
        for index in range(instances):
            for number, (model, size) in enumerate(devices):
                lines.append(f"Nload_{cell}{index}_{number} mid vbp vdd vdd {model} {size.strip()}")
    return lines


def weight_loads(ring=None, stage=None):
    """Gate devices of every ring stage on vw_int and vw_main, one device a net with the fins of all stages."""
    ring = ring if ring is not None else (ROOT / "spice" / "dco_ring.sp").read_text()
    stage = stage if stage is not None else (ROOT / "spice" / "nor_stage.sp").read_text()
    instances = len(re.findall(r"(?im)^x\S+\s.*\snor_stage\s*$", ring))
    if not instances:
        raise BenchError("dco_ring has no nor_stage")
    lines = []
    for net, name in (("vw_int", "int"), ("vw_main", "main")):
        devices = re.findall(rf"(?im)^N\S+\s+\S+\s+{net}\s+\S+\s+\S+\s+nmos_lvt\s+l=(\S+)\s+nfin=(\d+)", stage)
        if len(devices) != 1:
            raise BenchError(f"nor_stage needs exactly one nmos_lvt gate on {net}, found {len(devices)}")
        length, fins = devices[0]
        lines.append(f"Nload_{name} 0 {net} 0 0 nmos_lvt l={length} nfin={instances * int(fins)}")
    return lines


def bias_deck(context, name, code):
    lines = ["Vdd vdd 0 {vdd}"] + bias_and_weights(context, code) + vbp_loads()
    lines += weight_loads() + ["Iprobe 0 vbp dc 0 ac 1"]
    control = [".control", "op", "let vbp_closed = v(vbp)", "print vbp_closed",
               f"alter Vbypass_drive dc={context.vdd:.6g}", "op", "let vbp_open = v(vbp)", "print vbp_open",
               f"ac dec {AC_POINTS_PER_DECADE} 1 100meg", "set wr_singlescale", f"wrdata {name}.txt vm(vbp)", ".endc"]
    return context.write_deck(name, "\n".join(lines + control))


def time_constant(hz, magnitude):
    """Time constant of a first-order low-pass from its impedance over frequency: 1/(2 pi f) where |Z| falls
    to 1/sqrt(2) of its value at the lowest frequency, interpolated in log f."""
    if len(hz) != len(magnitude) or len(hz) < 3:
        raise BenchError("the impedance sweep needs matching frequencies and magnitudes")
    if any(b <= a for a, b in zip(hz, hz[1:])) or min(hz) <= 0 or min(magnitude) <= 0:
        raise BenchError("the impedance sweep is not a rising sweep of positive values")
    corner = magnitude[0] / math.sqrt(2)
    for k in range(1, len(hz)):
        if magnitude[k] <= corner < magnitude[k - 1]:
            share = (magnitude[k - 1] - corner) / (magnitude[k - 1] - magnitude[k])
            at = math.exp(math.log(hz[k - 1]) + share * (math.log(hz[k]) - math.log(hz[k - 1])))
            return 1.0 / (2 * math.pi * at)
    raise BenchError("the impedance never falls 3 dB in the sweep")


def vbp_settling(context, word, code, hz, vbp, levels):
    """The ring's fractional frequency change from the bypass opening to the settled filter, and its time
    constant, from the bias block and two ring runs at this corner."""
    measured = context.run_ngspice(bias_deck(context, "bypass", code), minutes=20)
    closed, opened = measured.need("vbp_closed"), measured.need("vbp_open")
    columns = read_columns(context.path("bypass.txt"))
    tau = time_constant(columns[0], columns[1])

    period = 1.0 / hz
    jobs = [(tag, shift) for tag, shift in (("low", -VBP_SHIFT_V), ("high", VBP_SHIFT_V))]
    found = parallel(lambda job: frequencies(context, word, [(f"vbp_{job[0]}", code, 7, 0, period)], vbp, levels,
                                             real=True, vbp_shift=job[1])[f"vbp_{job[0]}"], jobs, workers=WORKERS)
    change, sensitivity = bypass_change(closed, opened, found[0], found[1], VBP_SHIFT_V, hz)
    note(f"vbp {closed * 1e3:.3f} mV closed, {opened * 1e3:.3f} mV open, time constant {tau * 1e6:.1f} us; "
         f"df/dvbp {sensitivity / 1e9:.2f} GHz/V at {hz / 1e9:.4f} GHz")
    return change, tau, (closed, opened, sensitivity)


def bypass_change(closed, opened, low_hz, high_hz, shift, hz):
    """Fractional frequency change from vbp closed to open, and df/dvbp, from ring runs at vbp - shift
    (low_hz) and vbp + shift (high_hz)."""
    if not all(math.isfinite(value) for value in (closed, opened, low_hz, high_hz, shift, hz)) or shift <= 0 or hz <= 0:
        raise BenchError("the bypass figures are not all finite and positive where they must be")
    sensitivity = (high_hz - low_hz) / (2 * shift)
    if sensitivity >= 0:
        raise BenchError(f"a higher vbp does not slow the ring (df/dvbp {sensitivity / 1e9:.3f} GHz/V)")
    return sensitivity * (opened - closed) / hz, sensitivity


# SETTLED BANDS

def interpolate(points, target):
    """Code where a band's tuning points reach target, extended along the end segments."""
    codes = sorted(points)
    if len(codes) < 2:
        raise BenchError("a band needs two tuning points")
    for low, high in zip(codes, codes[1:]):
        if points[high] >= target or high == codes[-1]:
            return low + (target - points[low]) * (high - low) / (points[high] - points[low])


def nearest_at_mid(tuning, fcw, slowed=0.0):
    """The band whose mid code is nearest FCW x 250 MHz, on a ring slowed by the fraction slowed."""
    target = fcw * REFERENCE_HZ / (1.0 + slowed)
    measured = [band for band, points in enumerate(tuning) if MID_CODE in points]
    if not measured:
        raise BenchError("no band is measured at mid code")
    return min(measured, key=lambda band: abs(tuning[band][MID_CODE] - target))


def bracketing_at_mid(tuning, fcw, slowed=0.0):
    """The bands whose mid codes lie nearest below and above FCW x 250 MHz on a ring slowed by the fraction
    slowed. Band search can settle in either, since the vbp settling moves every band after the runs."""
    target = fcw * REFERENCE_HZ / (1.0 + slowed)
    below = [band for band, points in enumerate(tuning) if MID_CODE in points and points[MID_CODE] <= target]
    above = [band for band, points in enumerate(tuning) if MID_CODE in points and points[MID_CODE] > target]
    if not below and not above:
        raise BenchError("no band is measured at mid code")
    found = set()
    if below:
        found.add(max(below, key=lambda band: tuning[band][MID_CODE]))
    if above:
        found.add(min(above, key=lambda band: tuning[band][MID_CODE]))
    return found


def level_bands(tuning):
    """The bands around every level's FCW at mid code, and around FCW 6 on the ring slowed by the
    level-switching run's drift and step, where band search goes after the step."""
    found = set()
    for fcw in LEVEL_FCWS:
        found |= bracketing_at_mid(tuning, fcw)
    found |= bracketing_at_mid(tuning, min(LEVEL_FCWS), slowed=RING_DRIFT + RING_STEP)
    return sorted(found)


def settled_band(tuning, fcw):
    """The band nearest FCW x 250 MHz at mid code whose codes reach it, as band search picks it. Bands
    measured at one code are passed over."""
    target = fcw * REFERENCE_HZ
    best = None
    for band, points in enumerate(tuning):
        if len(points) < 2:
            continue
        code = interpolate(points, target)
        distance = abs(points[MID_CODE] - target)
        if 0 <= code <= 127 and (best is None or distance < best[2]):
            best = (band, code, distance)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e9:.2f} GHz within its codes")
    return best[:2]


# MODEL

def run_model(context, parameters, command, *arguments, may_refuse=False):
    """Run caiven_model; returns its figures, or None when the core can not do the command yet."""
    done = subprocess.run([str(MODEL), str(parameters), command, *arguments], capture_output=True, text=True)
    cpu = re.findall(r"caiven_model: ([\d.]+) s CPU", done.stderr)
    if cpu:
        context._add_cpu(float(cpu[-1]))
    if done.returncode != 0:
        message = done.stderr.strip().splitlines()
        reason = next((line for line in message if line.startswith("error:")), "no message")
        if may_refuse and ("has no sequencer" in reason or "has no level registers" in reason):
            note(f"model {command} {' '.join(arguments)}: {reason}")
            return None
        raise BenchError(f"caiven_model {command} {' '.join(arguments)} failed: {reason}")
    figures = {}
    for line in done.stdout.splitlines():
        match = spicerun.VALUE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def step_response(context, parameters, start, phase_steps, step_steps, step_cycle, cycles):
    """The model from a given start: start holds fcw and any of band, integral, gain_i, gain_p, range, offset,
    tracking and fraction (the override group). Returns the fref_s rises, the clk_out rises (s) and P (steps)."""
    arguments = [f"{name}={value}" for name, value in start.items()]
    arguments += [f"phase={phase_steps}", f"step={step_steps}", f"step_cycle={step_cycle}", f"cycles={cycles}"]
    done = subprocess.run([str(MODEL), str(parameters), "step", *arguments], capture_output=True, text=True)
    cpu = re.findall(r"caiven_model: ([\d.]+) s CPU", done.stderr)
    if cpu:
        context._add_cpu(float(cpu[-1]))
    if done.returncode != 0:
        raise BenchError(f"caiven_model step failed: {done.stderr.strip()[-300:]}")
    fref, clk_out, phase_error = [], [], []
    for line in done.stdout.splitlines()[1:]:
        kind, value, steps = line.split(",")
        if kind == "fref_s":
            fref.append(float(value))
            phase_error.append(float(steps))
        elif kind == "clk_out":
            clk_out.append(float(value))
        else:
            raise BenchError(f"caiven_model step printed an unknown line: {line}")
    if not fref or not clk_out:
        raise BenchError("caiven_model step gave no edges")
    return fref, clk_out, phase_error


def write_parameters(context, words, tuning, units, unit_at, exponent, shape, instants, retime, settling):
    lines = [f"reference_hz {REFERENCE_HZ:.6g}"]
    for band, points in enumerate(tuning):
        if not points:
            continue
        lines.append(f"word {band} {words[band]}")
        lines += [f"band {band} {code} {hz:.9g}" for code, hz in sorted(points.items())]
    lines += [f"unit {index} {unit:.6g}" for index, unit in enumerate(units)]
    lines += [f"unit_at_hz {unit_at:.6g}", f"unit_exponent {exponent:.4f}"]
    for node in range(9):
        lines.append(f"crossing {node} {shape['crossings'][node][0]:.6f} {shape['crossings'][node][1]:.6f}")
        lines.append(f"sampler {node} {instants[2 * node]:.6g} {instants[2 * node + 1]:.6g}")
    lines += [f"align {instants[-1]:.6g}", f"retime {retime:.6g}", f"retime_period {shape['period']:.6g}",
              f"buffer_delay {shape['buffer_delay']:.6g}"]
    lines += [f"clock_delay {CLOCK_DELAY_S:.6g}", f"switch_delay {SWITCH_DELAY_S:.6g}", f"code_delay {CODE_DELAY_S:.6g}"]
    closed, opened, sensitivity = settling[2]
    lines += [f"vbp_step {settling[0]:.6g}", f"vbp_time_constant {settling[1]:.6g}",
              f"source vbp from the bias block at this corner: {closed * 1e3:.4f} mV closed, {opened * 1e3:.4f} mV open, "
              f"df/dvbp {sensitivity / 1e9:.3f} GHz/V from ring runs of the FCW 12 band"]
    path = context.path("model_parameters.txt")
    path.write_text("\n".join(lines) + "\n")
    return path


# Estimates, not measured by this bench: fref_s to clk_ref through the reference buffer, clk_ref to the
# capacitor switches through a logic driver, and clk_ref to settled weights through the slower DAC
# (doc/bias_dac.md).
CLOCK_DELAY_S = 40e-12
SWITCH_DELAY_S = 50e-12
CODE_DELAY_S = 0.8e-9


def measure_blocks(context, fcws=FCWS, bands=None):
    """Measure what the model uses at this corner and write its parameter file. bands limits the tuning
    runs to the bands listed (another bench that uses one band); the settled band of each FCW in fcws is
    measured finely. Returns the file's path and the count of ring runs repeated."""
    bands = list(range(32)) if bands is None else sorted(set(bands))
    words = band_table.read_table(ROOT / "rtl" / "band_table.sv")
    typical = band_table.read_frequencies(ROOT / "rtl" / "band_table.sv")
    if None in typical:
        raise BenchError("the band table lacks a typical frequency for a band")

    # WEIGHTS
    vbp, levels = weight_levels(context, sorted(set(CODES) | set(FINE_CODES)))
    note(f"vbp {vbp:.4f} V, vw_int {levels[0][0]:.4f} to {levels[127][0]:.4f} V")
    held_point(context, words[bands[0]], MID_CODE, vbp, levels)

    # TUNING RUNS
    reruns = []
    speed = {"slowest": CORNER_SPEED.get(context.corner, 1.0)}

    def tune(job):
        band, codes, loads, unit_range, tag, real = job
        # A tuning run takes the speed its own code had in the bands measured, so the faster codes run
        # shorter. Runs with other loads take the slowest code's speed. The step is fixed for each band
        # and corner, from the band table and the corner's speed, because a fast band's figure moves by up
        # to 1e-3 with it (band 24 at tt) and the real blocks move it by less than that.
        tuning_setting = loads == 7 and unit_range == 0
        periods = {code: period_guess(context, typical[band], speed.get(code, speed["slowest"]) if tuning_setting
                                      else speed["slowest"]) for code in codes}
        longer = False
        while True:
            runs = [(f"{tag}_i{code}_l{loads}_r{unit_range}", code, loads, unit_range, periods[code]) for code in codes]
            try:
                step = min(period_guess(context, typical[band]) / STEPS_PER_CYCLE, longest_step(context))
                found = frequencies(context, words[band], runs, vbp, levels, step=step, real=real)
                speed["slowest"] = min(found.values()) / typical[band]
                if tuning_setting:
                    speed.update({run[1]: found[run[0]] / typical[band] for run in runs})
                return {run[1]: found[run[0]] for run in runs}
            except BenchError as error:
                # A run too short for the corner is repeated twice as long. A run that stops fails the bench.
                if "too short" not in str(error) or longer:
                    raise
                periods, longer = {code: 2 * period for code, period in periods.items()}, True
                reruns.append(tag)
                note(f"{tag}: run again twice as long")

    # EVERY BAND AT MID CODE
    # Band search reads every band at mid code and nothing else, so every band is first run there alone,
    # on sources at the levels of the bias and DAC run.
    mid = parallel(tune, [(band, (MID_CODE,), 7, 0, f"band{band}", False) for band in bands], workers=WORKERS)
    tuning = [{} for _ in range(32)]
    for band, points in zip(bands, mid):
        tuning[band] = dict(points)

    # SETTLED BANDS AND NEIGHBOURS ON THE REAL BLOCKS
    # The band nearest each target at mid code, which band search picks and the loop settles in, runs
    # again at three codes on the real bias and DACs, and its neighbours, which band search compares it
    # with, at mid code. A neighbour that is then nearer is run as a settled band with its own neighbours.
    real = {}
    while True:
        wanted = {}
        for centre in {nearest_at_mid(tuning, fcw) for fcw in fcws}:
            for band, codes in ((centre - 1, (MID_CODE,)), (centre, CODES), (centre + 1, (MID_CODE,))):
                missing = set(codes) - real.get(band, set())
                if band in bands and missing:
                    wanted[band] = sorted(set(wanted.get(band, ())) | missing)
        if not wanted:
            break
        jobs = [(band, tuple(codes), 7, 0, f"real{band}", True) for band, codes in sorted(wanted.items())]
        for (band, codes, *_), points in zip(jobs, parallel(tune, jobs, workers=WORKERS)):
            if MID_CODE in points:
                note(f"band {band} at mid code on the real blocks: {(points[MID_CODE] / tuning[band][MID_CODE] - 1) * 100:+.3f}%")
            tuning[band].update(points)
            real.setdefault(band, set()).update(codes)
    settled = {fcw: settled_band(tuning, fcw) for fcw in fcws}

    # BANDS AROUND EVERY LEVEL
    # The level-switching run also locks FCW 7 to 11, and its ring step calibrates FCW 6 again on a
    # slowed ring. Both bands around each target run at the ends of their codes on the sources of their
    # mid-code runs, so that the model does not hold them flat, because the vbp settling can move band
    # search to the farther one at mid code. That holds for FCW 6 and 12 as well: at ss, with band 29
    # settled for FCW 12, band search went to band 30, measured at mid code alone, and ended in cal_fail.
    others = [band for band in level_bands(tuning) if band in bands and len(tuning[band]) < 2]
    ends = tuple(code for code in CODES if code != MID_CODE)
    for band, points in zip(others, parallel(tune, [(band, ends, 7, 0, f"level{band}", False) for band in others],
                                             workers=WORKERS)):
        tuning[band].update(points)

    # SETTLED BANDS, FINER
    chosen = sorted({band for band, _ in settled.values()})
    fine = parallel(tune, [(band, FINE_CODES, 7, 0, f"fine{band}", True) for band in chosen], workers=WORKERS)
    for band, points in zip(chosen, fine):
        tuning[band].update(points)
    for fcw, (band, code) in settled.items():
        note(f"FCW {fcw}: band {band}, code {interpolate(tuning[band], fcw * REFERENCE_HZ):.1f}")

    # PROPORTIONAL UNIT
    # All loads against none, at the level code nearest the settled one, at every range of the ring.
    ranges = (0, 1, 2) if ring_has_range() else (0,)
    level_codes = sorted(levels)
    unit_jobs = []
    for fcw in fcws:
        band, code = settled[fcw]
        nearest = min(level_codes, key=lambda value: abs(value - code))
        for unit_range in ranges:
            unit_jobs.append((band, (nearest,), 0, unit_range, f"unit{fcw}_r{unit_range}_none", True))
            unit_jobs.append((band, (nearest,), 14, unit_range, f"unit{fcw}_r{unit_range}_all", True))
    unit_runs = parallel(tune, unit_jobs, workers=WORKERS)
    unit = {}
    for job, points in zip(unit_jobs, unit_runs):
        unit.setdefault((job[4].split("_")[0], job[3]), {})[job[2]] = (list(points.values())[0])
    per_range = []
    slow, fast = f"unit{min(fcws)}", f"unit{max(fcws)}"
    for unit_range in ranges:
        low = unit[(slow, unit_range)]
        high = unit[(fast, unit_range)]
        u6, u12 = (low[0] - low[14]) / 14, (high[0] - high[14]) / 14
        if u6 <= 0 or u12 <= 0:
            raise BenchError(f"range {unit_range}: a load does not slow the ring ({u6:.4g}, {u12:.4g} Hz)")
        per_range.append((u6, u12, low[0], high[0]))
    # One FCW gives one point, and the law of a fixed capacitor on the node is taken there.
    exponent = 2.0 if len(fcws) == 1 else math.log(per_range[0][1] / per_range[0][0]) / math.log(per_range[0][3] / per_range[0][2])
    unit_at = per_range[0][3]
    units = [u12 for _, u12, _, _ in per_range]
    if not ring_has_range():
        note("dco_ring has no range input: the x3 and x9 units are taken as the x1 unit")
        units = units * 3
    note(f"unit at {unit_at / 1e9:.3f} GHz: " + ", ".join(f"{value / 1e6:.3f}" for value in units)
         + f" MHz, exponent {exponent:.2f}")

    # GEOMETRY AND DECISIONS
    band, code = settled[max(fcws)]
    nearest = min(level_codes, key=lambda value: abs(value - code))
    shape = geometry(context, words[band], nearest, tuning[band][nearest], vbp, levels, real=True)
    instants = decisions(context, shape)

    # The alignment flop decides through the analog top's matched delay, which the decision deck's bare
    # flop lacks, and ckr is decided on a ckv fall about half a period before fref_s, so the loop bench's
    # search gives the retime instant. Both modules import this one, so they are imported here.
    import bench_loop
    import loop_deck
    bare = instants[-1]
    instants = instants[:-1] + [loop_deck.alignment_instant(context)]
    retime = bench_loop.retime_instant(context, shape["period"])
    note("sampler decisions (ps): " + " ".join(f"{value * 1e12:.1f}" for value in instants[:-1])
         + f"; alignment path {instants[-1] * 1e12:.1f} (bare flop {bare * 1e12:.1f}), retime {retime * 1e12:.1f}, "
         f"buffer {shape['buffer_delay'] * 1e12:.1f}")
    if not bias_has_bypass():
        raise BenchError("bias_mirror has no bypass port")
    settling = vbp_settling(context, words[band], nearest, tuning[band][nearest], vbp, levels)
    note(f"vbp settling: {settling[0] * 100:.4f}% of f, time constant {settling[1] * 1e6:.1f} us")
    setting = {"band": band, "word": words[band], "code": nearest, "hz": tuning[band][nearest], "vbp": vbp,
               "levels": {str(key): value for key, value in levels.items()}, "dfdvbp": settling[2][2],
               "tuning": {str(key): value for key, value in tuning[band].items()}}
    context.path("ring_setting.json").write_text(json.dumps(setting, indent=1) + "\n")
    return write_parameters(context, words, tuning, units, unit_at, exponent, shape, instants, retime, settling), reruns


def main(context):
    global MODEL
    begin = time.process_time()
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing: run 'make model' first")
    parameters, reruns = measure_blocks(context)

    # The core runs the EDGE_ROTATE that the transistor deck's logic takes from the buffer delay at this
    # corner, which puts the wrap of e on the count step that the measured retime instant sets. The
    # default core's rotation of 12 left starts unlocked at tt and ff and a relock without lock at ss.
    import bench_loop
    buffer = next(float(line.split()[1]) for line in parameters.read_text().splitlines() if line.startswith("buffer_delay "))
    step = 1 / (max(FCWS) * REFERENCE_HZ) / 18
    rotate = round(1 + (buffer + bench_loop.RETIME_LEAD) / step) % 18
    MODEL, _ = bench_loop.build_model(context, rotate)
    emit("edge_rotate", rotate)


    # LOOP MODEL
    for fcw in FCWS:
        figures = run_model(context, parameters, "bandwidth", f"fcw={fcw}")
        emit("bandwidth_mhz", figures["bandwidth_mhz"])
        emit("peaking_db", figures["peaking_db"])
    failures = 0
    worst = 0.0
    for fcw in FCWS:
        figures = run_model(context, parameters, "sweep", f"fcw={fcw}", "points=36")
        failures += figures["start_phase_failures"]
        worst = max(worst, figures["start_phase_worst_steps"])
    emit("start_phase_failures", failures)
    emit("start_phase_worst_steps", worst)

    # The relock rows are the worst switch of eight levels at FCW 6 to 12, every ordered pair over 16
    # start phases and the special cases.
    # A level that does not lock again after the ring step prints no lock time, and the bench goes on.
    levels = run_model(context, parameters, "levels", f"drift={RING_DRIFT}", f"step={RING_STEP}", may_refuse=True)
    if levels is not None:
        for name in LEVEL_FIGURES:
            emit(name, levels[name])
        if levels["level_lost_locked"] == 1:
            emit("level_lost_lock_us", levels["level_lost_lock_us"])
    starts = [run_model(context, parameters, "cold-start", f"fcw={fcw}", may_refuse=True) for fcw in FCWS]
    if None not in starts:
        emit("cold_start_locked", 1 if all(figures["locked"] == 1 for figures in starts) else 0)

    # JITTER
    # The ISF and noise runs at the settled FCW 12 setting, then the model's phase-noise sum. Every
    # jitter figure is an estimate from sensitivities and device noise, since ngspice's devices are
    # silent in transient.
    import isf
    spent = context.cpu_seconds
    setting = json.loads(context.path("ring_setting.json").read_text())
    setting["levels"] = {int(code): value for code, value in setting["levels"].items()}
    sources, _, _ = isf.sources(context, setting)
    figures = run_model(context, parameters, "jitter", f"fcw={max(FCWS)}", f"sources={sources}",
                        f"spectrum={context.path('phase_noise.csv')}")
    for name in sorted(figures):
        if name.startswith("jitter_") and name != "jitter_ps":
            emit(name, figures[name])
    emit("supply_ppm_per_mv", abs(figures["supply_ppm_per_mv"]))
    emit("jitter_block_cpu_seconds", context.cpu_seconds - spent)
    note("jitter_ps and its shares are random jitter estimates of the model, fed by the ISF, .noise and df/dv "
         "of the schematic blocks at this corner, never the jitter of a noisy transient")
    emit("jitter_ps", figures["jitter_ps"])

    emit("ring_reruns", len(reruns))
    emit("cpu_seconds", context.cpu_seconds + time.process_time() - begin)


if __name__ == "__main__":
    sys.exit("run through benches/run.py model")
