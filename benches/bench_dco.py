import re
import sys
from pathlib import Path

import spicerun
from spicerun import BenchError, emit, note, parallel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import band_table  # noqa: E402

CODES = 128
MONOTONIC_STEP = 8
WIDEST_FINE_RANGE = 1.4
SETTLE_CYCLES = 1.0
MEASURE_CYCLES = 3.0
STEPS_PER_CYCLE = 50
# Longest step a corner's ring runs take. At ff an 8 ps cap (and about 5.5 ps near 3.5 GHz) stopped twelve
# ring runs with "Timestep too small" at the cap bank's node, and all of them ran at 2 ps (dco bench, ff,
# signoff run of commit 8fd890d). No run stopped at tt or ss at 8 ps.
LONGEST_STEP_S = {"tt": 8e-12, "ss": 8e-12, "ff": 2e-12}
DRIVE_OHMS = 1000
RELEASE_S = 20e-12

# Frequency estimate for the run length only, 1/f = INTRINSIC + PER_LSB * word (tt schematic).
INTRINSIC_S = 0.055e-9
PER_LSB_S = 5.5e-12
CORNER_SPEED = {"tt": 1.0, "ss": 0.8, "ff": 1.1}
LENGTH_MARGIN = 1.15

# Weight and load bias used only while spice/bias_mirror.sp or spice/weight_dac.sp has not the
# interface's ports. Every such run says so on stderr.
TARGETS = {"tt": (0.20, 0.62, 0.47), "ss": (0.09, 0.62, 0.47), "ff": (0.28, 0.62, 0.47)}


# WEIGHT VOLTAGES

def _ports(cell):
    path = ROOT / "spice" / f"{cell}.sp"
    if not path.is_file():
        return None
    match = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", path.read_text())
    return match[2].split() if match else None


def real_bias_present():
    dac = [f"code{bit}" for bit in range(7)] + ["vtop", "vfloor", "vout", "vdd", "vss"]
    return _ports("bias_mirror") == ["vbp", "vtop", "vfloor", "vdd", "vss"] and _ports("weight_dac") == dac


def weights(context):
    """vbp and the weight voltages (vw_int, vw_main) for every integral code I, from the DC bias."""
    if not real_bias_present():
        vbp, vtop, vfloor = TARGETS.get(context.corner, TARGETS["tt"])
        note("bias_mirror or weight_dac is not in place: weights from the ring's bias targets")
        step = (vtop - vfloor) / CODES
        return vbp, [(vfloor + code * step, vfloor + (CODES - 1 - code) * step) for code in range(CODES)]

    # The DAC bench drives both strings from the one bias_mirror through the logic drivers, as in the top.
    import bench_dac

    table, bias = bench_dac.dac_voltages(context.folder, context.header, context.netlist, context)
    if len(table) != CODES:
        raise BenchError(f"the weight DACs gave {len(table)} codes, expected {CODES}")
    return bias["vbp"], table


# RING TRANSIENTS

def _drive(name, level, edge_at=None):
    """A code input through a source resistance, either static or with a 10 ps edge at edge_at."""
    if edge_at is None:
        source = f"dc {level:.6g}"
    else:
        source = f"pwl(0 0 {edge_at:.4g} 0 {edge_at + 10e-12:.4g} {level:.6g})"
    return [f"V{name}_source {name}_source 0 {source}", f"R{name}_source {name}_source {name} {DRIVE_OHMS}"]


def ring_body(context, word, props, vbp, runs):
    """One deck for one cap word: a transient for each (tag, vw_int, vw_main, period guess) in runs."""
    vdd = context.vdd
    lines = ["Vdd vdd 0 {vdd}", f"Vbp vbp 0 {vbp:.6g}", "Vw_int vw_int 0 0.5", "Vw_main vw_main 0 0.5"]
    for bit in range(8):
        lines += _drive(f"cap{bit}", vdd if word >> bit & 1 else 0.0)
    for unit in range(15):
        lines += _drive(f"prop{unit}", vdd if unit < props else 0.0)
    lines += _drive("ring_en", vdd, edge_at=RELEASE_S)
    nodes = " ".join(f"n{i}" for i in range(9))
    caps = " ".join(f"cap{bit}" for bit in range(8))
    units = " ".join(f"prop{unit}" for unit in range(15))
    lines.append(f"xring {nodes} {caps} {units} ring_en vbp vw_main vw_int vdd 0 dco_ring")

    # NEXT STAGES
    # Each node is the + input of one sampler and the - input of the next. n0 drives the out_buffer.
    for i in range(9):
        lines.append(f"Nsample_plus{i} 0 n{i} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"Nsample_minus{i} 0 n{i} 0 0 nmos_lvt l=20n nfin=2")
    lines += ["Nbuffer_p buffer n0 vdd vdd pmos_lvt l=20n nfin=2", "Nbuffer_n buffer n0 0 0 nmos_lvt l=20n nfin=2",
              "Nbuffer_load 0 buffer 0 0 nmos_lvt l=20n nfin=12", "Cbuffer buffer 0 {wire_cap}"]

    # Each transient starts from the held state, its operating point, and releases ring_en, so the ring
    # starts at full swing. The shunt gives the nodes behind off switches a DC path for that point.
    lines.append(".option rshunt=1e10")

    control = [".control", "set noaskquit", "set wr_singlescale"]
    for tag, vw_int, vw_main, period in runs:
        stop = RELEASE_S + (SETTLE_CYCLES + MEASURE_CYCLES + 1) * period * LENGTH_MARGIN
        # BSIM-CMG through OSDI has no voltage limiting, and steps over about 10 ps stop the run with
        # "Timestep too small" whenever an inverter output swings within one step, so the step is capped.
        step = min(period / STEPS_PER_CYCLE, longest_step(context))
        control += [f"alter Vw_int dc={vw_int:.6g}", f"alter Vw_main dc={vw_main:.6g}",
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {tag}.txt v(n0)", "destroy all"]
    control.append(".endc")
    return "\n".join(lines + control)


def longest_step(context):
    if context.corner not in LONGEST_STEP_S:
        raise BenchError(f"no step limit for corner {context.corner}")
    return LONGEST_STEP_S[context.corner]


def period_guess(context, word, typical_hz=None):
    speed = CORNER_SPEED.get(context.corner, 1.0)
    if typical_hz:
        return 1.0 / (typical_hz * speed)
    return (INTRINSIC_S + PER_LSB_S * word * context.param("cap_scale")) / speed


def _frequencies(context, word, codes, bias, props, period, name):
    """One deck of transients; returns {code: Hz} and the codes that gave fewer than three cycles."""
    vbp, table = bias
    runs = [(f"{name}_i{code}", table[code][0], table[code][1], period) for code in codes]
    deck = context.write_deck(name, ring_body(context, word, props, vbp, runs), include=("dco_ring.sp",))
    # A run that stops fails the bench: its figures are never taken from a second, finer run.
    context.run_ngspice(deck, minutes=30)
    result, short = {}, []
    for (tag, _, _, _), code in zip(runs, codes):
        wave = context.path(f"{tag}.txt")
        if not wave.is_file():
            raise BenchError(f"{wave.name} was not written: the transient of word {word}, code {code} failed")
        start = RELEASE_S + SETTLE_CYCLES * period
        stop = RELEASE_S + (SETTLE_CYCLES + MEASURE_CYCLES + 1) * period * LENGTH_MARGIN
        edges = spicerun.measure("edges", wave, 1, "mid", f"{start:.6g}", f"{stop:.6g}", "rise")
        if edges.get("count", 0) < 4:
            short.append(code)
            continue
        figures = spicerun.measure("freq", wave, 1, "mid", f"{start:.6g}", f"{stop:.6g}")
        result[code] = figures["frequency_hz"]
    return result, short


def run_word(context, word, codes, bias, props=0, typical_hz=None):
    """Frequencies (Hz) of one cap word at the listed integral codes."""
    period = period_guess(context, word, typical_hz)
    name = f"dco_w{word}_p{props}"
    result, short = _frequencies(context, word, codes, bias, props, period, name)
    if short:
        # The corner is slower than the run-length estimate: once more at twice the length.
        note(f"word {word}: codes {short} gave under three cycles, run again twice as long")
        again, still = _frequencies(context, word, short, bias, props, 2 * period, f"{name}_long")
        if still:
            raise BenchError(f"word {word}, codes {still}: fewer than three cycles after start-up")
        result.update(again)
    return result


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
    """Least overlap of adjacent bands, as a share of the spacing of their middle codes, over the pairs whose
    bands both stay in their mode."""
    worst = None
    for slow, fast in zip(bands, bands[1:]):
        if not (slow["in_mode"] and fast["in_mode"]):
            continue
        spacing = fast["mid"] - slow["mid"]
        if spacing <= 0:
            raise BenchError(f"band {fast['band']} is not faster than band {slow['band']} at the middle code")
        share = 100.0 * (slow["high"] - fast["low"]) / spacing
        worst = share if worst is None else min(worst, share)
    return worst


def main(context):
    words = band_table.read_table(ROOT / "rtl" / "band_table.sv")
    typical = band_table.read_frequencies(ROOT / "rtl" / "band_table.sv")
    bias = weights(context)
    vbp, table = bias
    note(f"vbp {vbp:.4f} V, vw_int {table[0][0]:.4f}..{table[-1][0]:.4f} V, vw_main {table[-1][1]:.4f}..{table[0][1]:.4f} V")

    middle = CODES // 2
    detail = sorted(set(range(0, CODES, MONOTONIC_STEP)) | {CODES - 1})
    chosen = {0: detail, len(words) // 2: detail, len(words) - 1: detail}
    jobs = [(band, word, chosen.get(band, [0, middle, CODES - 1])) for band, word in enumerate(words)]
    results = parallel(lambda job: run_word(context, job[1], job[2], bias, typical_hz=typical[job[0]]), jobs, workers=2)

    rows = ["band,word,code,frequency_hz"]
    for (band, word, codes), frequencies in zip(jobs, results):
        rows += [f"{band},{word},{code},{frequencies[code]:.6e}" for code in codes]
    context.path("dco_tuning.csv").write_text("\n".join(rows) + "\n")

    bands = []
    for (band, word, codes), frequencies in zip(jobs, results):
        check_monotonic(band, word, frequencies)
        bands.append({"band": band, "word": word, "low": frequencies[0], "mid": frequencies[middle],
                      "high": frequencies[CODES - 1], "in_mode": in_mode(band, word, frequencies)})
        note(f"band {band:2d} word {word:3d}: {frequencies[0] / 1e9:.4f} {frequencies[middle] / 1e9:.4f} "
             f"{frequencies[CODES - 1] / 1e9:.4f} GHz")

    covering = [band for band in bands if band["in_mode"]]
    if not covering:
        raise BenchError("no band stays in the interpolating mode")
    emit("low_ghz", min(band["low"] for band in covering) / 1e9)
    emit("high_ghz", max(band["high"] for band in covering) / 1e9)
    # A band out of its mode has no usable range, so the overlap of its pairs can not be measured and no
    # overlap figure is given: the row then fails as not measured, never as met.
    if len(covering) == len(bands):
        emit("overlap_pct", overlap_pct(bands))
    else:
        note(f"overlap_pct is not given: {len(bands) - len(covering)} bands are out of the interpolating mode; "
             f"the least overlap of the other pairs is {overlap_pct(bands):.1f}%")
    emit("fine_range_pct", min(100.0 * (band["high"] / band["low"] - 1) for band in covering))
    emit("mode_jump_bands", len(bands) - len(covering))
