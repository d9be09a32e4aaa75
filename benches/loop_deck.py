import math
import re
import subprocess

import bench_model
from spicerun import BenchError, measure, note

REFERENCE_PERIOD = 4e-9
REFERENCE_DELAY = 1e-9          # first source edge
RESET_RELEASE = 6e-9            # mid-cycle, away from clk_ref edges
CYCLES = 48                     # loop cycles after the loop closes
CLOSE_CYCLES = 8                # reset, release, latency plus one, seed
STEP_CYCLE = 9                  # reference edge where the phase step starts, after the seed
TILE_LOAD = 20e-15              # tile clock root

WIDTHS = (("cap", 8), ("wint", 7), ("wmain", 7), ("prop", 15))
STATUS = ("bubble", "clamp", "rail", "locked", "fcw_error")
INCLUDES = ("dco_ring.sp", "tdc_sampler.sp", "caiven_analog.sp")
LOGIC_INPUTS = [f"state{bit}" for bit in range(9)] + [f"count{bit}" for bit in range(5)] + ["clk_ref", "align"]


def bus(name, width, high_first=False):
    order = range(width - 1, -1, -1) if high_first else range(width)
    return " ".join(f"{name}{index}" for index in order)


def stop_time(cycles=CYCLES):
    """The end of the judged window and one more nanosecond, for the clk_out edge after its last fref_s edge."""
    return window(cycles)[1] + 1e-9


def window(cycles=CYCLES):
    """The last 16 reference cycles, where locked and the static phase error are taken."""
    end = REFERENCE_DELAY + (CLOSE_CYCLES + cycles) * REFERENCE_PERIOD
    return end - 16 * REFERENCE_PERIOD, end


# LOGIC

def rtl_sources(root):
    """The logic's files, caiven_cosim.sv first: its timescale must reach every module after it."""
    rtl = root / "rtl"
    return [rtl / "caiven_cosim.sv"] + sorted(path for path in rtl.glob("*.sv") if path.name != "caiven_cosim.sv")


def compile_logic(context, presets, top="caiven_cosim", extra=()):
    """Build the cosim image of the logic with the bench's presets as parameters."""
    image = context.path(f"{top}.vvp")
    sources = [str(path) for path in (*rtl_sources(context.root), *extra)]
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in presets.items()]
    done = subprocess.run(command + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return image


def held_logic(context, presets, held):
    """The cosim image with its output mask set to the codes held at the start, and that mask."""
    mask = output_mask(held)
    return compile_logic(context, dict(presets, MASK_HIGH=mask >> 32, MASK_LOW=mask & 0xFFFFFFFF)), mask


def band_word(context, band):
    """The cap word of a band, read from the generated table by a one-line Icarus run."""
    source = context.path("band_word.sv")
    source.write_text("module band_word; logic [7:0] cap;\n"
                      f"band_table table_lookup (.band(5'd{band}), .cap(cap));\n"
                      "initial #1 $display(\"%0d\", cap);\nendmodule\n")
    image = context.path("band_word.vvp")
    table = context.root / "rtl" / "band_table.sv"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(table), str(source)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"cannot read the band table: {done.stderr.strip()[:300]}")
    shown = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    words = shown.stdout.split()
    if shown.returncode != 0 or not words or not words[0].isdigit():
        raise BenchError(f"the band table gave no word for band {band}")
    return int(words[0])


def output_mask(held):
    """The cosim's output mask for a held setting: every code bit that the logic drives high while it
    holds the ring at that setting, as the output vector orders them (bit 63 first)."""
    fields = [(4, 0), (1, 0), (2, 0b11), (1, 1)]                                # spares, bypass, range, ring_en
    fields += [(width, ~held[name] & ((1 << width) - 1)) for name, width in WIDTHS]
    fields += [(len(STATUS) + 14, 0)]
    mask = 0
    for width, value in fields:
        mask = (mask << width) | value
    return mask


def logic_lines(image, clock="clk_ref", inputs=None, extra_outputs="", mask=0):
    """d_cosim with its bridges. Codes leave the logic inverted and pass one kit inverter in the analog top.

    range and bias_bypass leave the logic inverted as well. Bits set in mask leave the logic inverted once
    more, and their bridges invert them back."""
    inputs = inputs or "d_clk_ref d_rst_n d_align " + bus("d_state", 9, True) + " " + bus("d_count", 5, True)
    # Two 32-bit output ports, because ivlng fails on a wider one. Bits 63 to 60 are spare, and a bench
    # model may use bit 63.
    spares = [extra_outputs or "d_spare3"] + [f"d_spare{bit}" for bit in range(2, -1, -1)]
    analog = ["bypass_b", "range_b1", "range_b0", "ring_en_b"]
    for name, width in WIDTHS:
        analog += [f"{name}_b{bit}" for bit in range(width - 1, -1, -1)]
    outputs = spares + [f"d_{node}" for node in analog] + [f"d_{name}" for name in STATUS] + [bus("d_p", 14, True)]
    plain, inverted = [], []
    for position, node in enumerate(analog):
        bit = 63 - len(spares) - position
        (inverted if (mask >> bit) & 1 else plain).append(node)
    bridges = [f"adac_codes [{' '.join('d_' + node for node in plain)}] [{' '.join(plain)}] to_analog"] if plain else []
    if inverted:
        bridges.append(f"adac_held [{' '.join('d_' + node for node in inverted)}] [{' '.join(inverted)}] to_analog_inverted")
    bridges = "\n".join(bridges)
    # The bridges ramp in 20 ps: with 10 ps the run at ff stopped while the supply ramped
    # (doc/failures/loop_start_bridge_edges.md).
    return f"""
* LOGIC
.model logic_core d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p input_load=1e-18
.model to_analog_inverted dac_bridge out_low={{vdd}} out_high=0 t_rise=20p t_fall=20p input_load=1e-18
{"" if "d_state" not in inputs else f"aadc_state [{bus('state', 9)}] [{bus('d_state', 9)}] to_logic"}
{"" if "d_count" not in inputs else f"aadc_count [{bus('count', 5)}] [{bus('d_count', 5)}] to_logic"}
{"" if "d_align" not in inputs else "aadc_align [align] [d_align] to_logic"}
aadc_clock [{clock} reset_n] [d_clk_ref d_rst_n] to_logic
acore [{inputs}] [{" ".join(outputs)}] logic_core
{bridges}
adac_phase [{bus("d_p", 14)} {" ".join(f"d_{name}" for name in STATUS)}] [{bus("p", 14)} {" ".join(STATUS)}] to_analog
"""


# ANALOG TOP

def analog_top_lines():
    """caiven_analog with the tile clock root on clk_out and the logic's input gate on every logic input."""
    codes = " ".join(bus(f"{name}_b", width) for name, width in WIDTHS)
    pins = "\n".join(f"xpin_{name} {name} vdd 0 logic_input" + (" route={wire_scale}" if name.startswith("state") else "")
                     for name in LOGIC_INPUTS)
    return f"""
* ANALOG TOP
xtop ref_in clk_out fref_s {bus("state", 9)} {bus("count", 5)} clk_ref align
+ {codes} range_b0 range_b1 bypass_b ring_en_b vdd 0 caiven_analog
ctile clk_out 0 {TILE_LOAD:g}

* LOGIC INPUT PINS
{pins}
"""


# BIAS START

def bias_point(context, integral=None):
    """vbp, vtop and vfloor from an operating point of the bias block with both weight DACs, and the two
    weights when the DACs are set to an integral code."""
    code = 0 if integral is None else integral
    int_bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(7))
    main_bits = " ".join("vdd" if ((127 - code) >> bit) & 1 else "0" for bit in range(7))
    body = f"""
vsupply vdd 0 dc {{vdd}}
vbypass bypass 0 dc 0
xbias vbp vtop vfloor bypass vdd 0 bias_mirror
xdac_int {int_bits} vtop vfloor vw_int vdd 0 weight_dac
xdac_main {main_bits} vtop vfloor vw_main vdd 0 weight_dac
.control
op
let bias_vbp = v(vbp)
let bias_vtop = v(vtop)
let bias_vfloor = v(vfloor)
let bias_vw_int = v(vw_int)
let bias_vw_main = v(vw_main)
print bias_vbp bias_vtop bias_vfloor bias_vw_int bias_vw_main
.endc
"""
    run = context.run_ngspice(context.write_deck("bias_point" if integral is None else f"bias_point{code}", body), minutes=5)
    names = ("vbp", "vtop", "vfloor") + (() if integral is None else ("vw_int", "vw_main"))
    return {name: run.need(f"bias_{name}") for name in names}


def initial_lines(context, bias):
    """Start values: every node of the analog top where a held run has them, else the bias nodes alone.

    The supply is on from the start, so each start value is the node's own voltage."""
    if "nodes" in bias:
        values = [f"v({name})={value:.6g}" for name, value in bias["nodes"].items()]
    else:
        values = [f"v(xtop.{name})={bias[name]:.6g}" for name in ("vbp", "vtop", "vfloor", "vw_int", "vw_main")
                  if name in bias]
    lines, line = [], ".ic"
    for value in values:
        if len(line) + len(value) > 200:
            lines.append(line)
            line = "+"
        line += " " + value
    return "\n".join(lines + [line]) + "\n"


HELD_TIME = 30e-9               # the bias references settle with a tail of several nanoseconds
HELD_STEP = 20e-12              # at 100 ps, or with a faster supply ramp, the bank drivers stop the run


def held_state(context, name, level, bias):
    """Every node voltage of the analog top with the ring held at a setting and the reference still,
    once the bias and the weights have settled. Runs of the loop's deck start from it, as a tile starts
    from its bias wait."""
    codes = []
    for code, width in WIDTHS:
        codes += [f"v{code}_b{bit} {code}_b{bit} {'0' if (level[code] >> bit) & 1 else 'vdd'} 0" for bit in range(width)]
    # The supply ramps over 2 ns here, from which every node starts gently. vbp's filter capacitor goes to vdd, so
    # vbp starts that far below its operating point.
    start = dict(bias, vbp=bias["vbp"] - context.vdd)
    body = "\n".join([
        "vsupply vdd 0 pwl(0 0 2n {vdd})",
        "vreference ref_source 0 pwl(0 0 2n {vdd})",
        "rreference ref_source ref_drive 100",
        "xreference_driver ref_drive ref_in vdd 0 logic_driver",
        analog_top_lines(),
        "* HELD CODES",
        "* High codes follow the supply as it ramps.",
        "vring_en_b ring_en_b vdd 0",
        "vbypass_b bypass_b 0 0",
        "vrange_b0 range_b0 vdd 0",
        "vrange_b1 range_b1 vdd 0",
        *codes,
        initial_lines(context, start),
        ".option klu",
        f".tran {HELD_STEP:g} {HELD_TIME:g} {HELD_TIME - 2 * HELD_STEP:g} {HELD_STEP:g} uic",
        ".control",
        "set filetype=ascii",
        "run",
        f"write {name}.raw",
        ".endc",
    ])
    deck = context.write_deck(name, body, include=INCLUDES)
    context.run_ngspice(deck, minutes=10)
    return {"nodes": read_last_voltages(context.path(f"{name}.raw"))}


def read_last_voltages(path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    names = [lines[first + k].split() for k in range(variables)]
    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    last = values[-variables:]
    if len(last) != variables:
        raise BenchError(f"{path} ends inside a point")
    nodes = {}
    for (_, name, kind), value in zip(names, last):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            nodes[name[2:-1]] = float(value)
    if "xtop.vbp" not in nodes:
        raise BenchError(f"{path} has no xtop.vbp")
    return nodes


# SOURCES

def source_lines(step=0.0, cycles=CYCLES, step_cycle=STEP_CYCLE, shift=0.0, shift_cycle=None,
                 reset_release=RESET_RELEASE):
    """Supply, reset and the reference through a kit-device driver inverter with real edges.

    From reference edge step_cycle on, every edge comes later by step (s), a phase step that the loop must
    follow; from shift_cycle on, later by shift as well, which places the reference against a ring started
    earlier. The driver inverts, so the source falls where ref_in rises."""
    edge, points = 20e-12, ["0 {vdd}"]
    for cycle in range(CLOSE_CYCLES + cycles + 2):
        start = reference_edge(cycle, step, step_cycle, shift, shift_cycle)
        middle = start + REFERENCE_PERIOD / 2
        points += [f"{start:.6e} {{vdd}}", f"{start + edge:.6e} 0", f"{middle:.6e} 0", f"{middle + edge:.6e} {{vdd}}"]
    return f"""
* SUPPLY AND REFERENCE
vsupply vdd 0 dc {{vdd}}
vreference ref_source 0 pwl({" ".join(points)})
rreference ref_source ref_drive 100
xreference_driver ref_drive ref_in vdd 0 logic_driver
vreset reset_n 0 pwl(0 0 {reset_release:g} 0 {reset_release + 20e-12:g} {{vdd}})
"""


def reference_edge(cycle, step=0.0, step_cycle=STEP_CYCLE, shift=0.0, shift_cycle=None):
    """Source time of reference edge cycle."""
    time = REFERENCE_DELAY + cycle * REFERENCE_PERIOD
    if step and cycle >= step_cycle:
        time += step
    if shift_cycle is not None and cycle >= shift_cycle:
        time += shift
    return time


def write_lines(signals, name="loop.txt"):
    """Only the written signals are kept, which holds the loop run's memory to a few megabytes."""
    saved = " ".join(f"v({signal})" for signal in signals)
    return f"""
.save {saved}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata {name} {" ".join(signals)}
rusage totiter traniter tranpoints
listing e
.endc
"""


def device_count(log):
    """Kit transistors in the expanded listing that the deck prints after its run."""
    found = re.findall(r"(?m)^\s*\d+ : n\S* .*\b[np]mos_lvt\b", log.read_text(errors="replace"))
    if not found:
        raise BenchError(f"{log} lists no transistor")
    return len(found)


# RESULTS

def judge(context, data, fcw, cycles_column="clk_out", reference_column="fref_s", cycles=CYCLES):
    """locked, phase_error_ps and the frequency error over the last 16 cycles, from the waveforms."""
    start, end = window(cycles)
    frequency = measure("freq", data, cycles_column, "mid", f"{start:g}", f"{end:g}")
    phase = measure("phase", data, reference_column, cycles_column, "mid", f"{start:g}", f"{end:g}")
    steps = measure("word", data, "clk_ref", "mid", f"{start:g}", f"{end:g}", "4", *[f"p{bit}" for bit in range(14)])
    target = fcw / REFERENCE_PERIOD
    frequency_error = abs(frequency["frequency_hz"] / target - 1) * 100
    worst_steps = max(abs(steps["word_min"]), abs(steps["word_max"]))
    note(f"last 16 cycles: f = {frequency['frequency_hz'] / 1e9:.5f} GHz ({frequency_error:.4f}% from target), "
         f"|P| worst {worst_steps:.3f} steps, phase {phase['phase_signed_s'] * 1e12:.2f} ps")
    locked = worst_steps <= 2 and frequency_error <= 0.1
    return locked, phase["phase_error_s"] * 1e12, frequency_error, worst_steps


# OPEN-LOOP RUNS

# The open-loop runs start as the loop run does, from the held state, and release the ring on the same
# clk_ref rise. The bias is still recovering from the start then, and the ring runs from the same bias in
# both.
RING_RELEASE_CYCLE = 2          # clk_ref rise that releases the ring, with reset released before the first
EARLY_RESET = 0.8e-9
CLOCK_LAG = 27e-12              # source edge to clk_ref rise
BRIDGE_DELAY = 21e-12           # clk_ref rise to ring_en_b's midpoint through the logic and its bridges
RELEASE_EDGE = 20e-12           # bridge edge
HOLD_END = REFERENCE_DELAY + RING_RELEASE_CYCLE * REFERENCE_PERIOD + CLOCK_LAG + BRIDGE_DELAY - RELEASE_EDGE / 2
RING_START = 1e-9               # ring start transient before the first measured cycle
# The ring speeds up by about 0.15% over the first three reference cycles after its release (transistor run
# at ss), so the first setting of the loop bench's open-loop runs is measured from 9 ns on, where the loop
# run's ring stands before the seed, and the proportional unit after it is not read against a ring that is
# still speeding up.
RELEASE_SETTLE = 9e-9
LOAD_SETTLE = 0.5e-9            # proportional loads switched alone
CODE_SETTLE = 2.5e-9            # the weights' tail after a step of 40 codes
WIDE_SETTLE = 3e-9              # and after 80 codes
NEAR_SETTLE = 1.5e-9            # and after one code
# Each setting is measured over one whole reference cycle: the ring runs about 0.4% slower while fref_s is
# high than while it is low, and the loop sees the cycle's mean.
MEASURE = 4e-9
CENTRE_UNITS = 7                # proportional loads on at P = 0
UNIT_STEP = 2                   # the unit is taken over the loads that the loop moves near lock
SEARCH_CODES = (24, 64, 104)    # integral codes across the span of the settled band
BAND_RATIO = 1.064              # planned ratio of adjacent bands
BAND_GUESS = {"tt": 23, "ss": 30, "ff": 14}  # where the band search starts for 3.0 GHz
# Largest time step of every loop-deck run. At 4 ps ngspice stops with a time step too small at a reference
# edge; at ff, whose edges are faster, 3 ps stops the same way 12 ps after a reference fall, and 2.5 ps runs.
MAX_STEP = {"tt": 3e-12, "ss": 3e-12, "ff": 2.5e-12}


def setting(word, integral, units=CENTRE_UNITS, settle=RING_START):
    return {"cap": word, "wint": integral, "wmain": 127 - integral, "prop": (1 << units) - 1,
            "settle": settle, "measure": MEASURE}


def segment_starts(settings):
    """Start of each setting; the first starts where the ring is released."""
    starts, time = [], HOLD_END
    for level in settings:
        starts.append(time)
        time += level["settle"] + level["measure"]
    return starts + [time]


def code_sources(settings):
    """The codes as the logic would drive them, one setting a segment, inverted as they leave the logic.

    As in an override start, the bias bypass opens where the ring is released, and the range is x1."""
    edge = 10e-12
    lines = [f"vring_en_b ring_en_b 0 pwl(0 {{vdd}} {HOLD_END:.6e} {{vdd}} {HOLD_END + RELEASE_EDGE:.6e} 0)",
             f"vbypass_b bypass_b 0 pwl(0 0 {HOLD_END:.6e} 0 {HOLD_END + RELEASE_EDGE:.6e} {{vdd}})",
             "vrange_b0 range_b0 0 {vdd}", "vrange_b1 range_b1 0 {vdd}"]
    starts = segment_starts(settings)
    for name, width in WIDTHS:
        for bit in range(width):
            levels = ["{vdd}" if not (level[name] >> bit) & 1 else "0" for level in settings]
            points = [f"0 {levels[0]}"]
            for index in range(1, len(settings)):
                change = starts[index]
                points += [f"{change:.6e} {levels[index - 1]}", f"{change + edge:.6e} {levels[index]}"]
            lines.append(f"v{name}_b{bit} {name}_b{bit} 0 pwl({' '.join(points)})")
    return "\n* STATIC CODES\n" + "\n".join(lines) + "\n"


def open_loop(context, name, settings, max_step, bias, signals=("clk_out",)):
    """clk_out frequency at each setting, from one run of the loop's analog top with the codes held."""
    starts = segment_starts(settings)
    body = "\n".join([
        source_lines(reset_release=EARLY_RESET),
        analog_top_lines(),
        code_sources(settings),
        initial_lines(context, bias),
        ".option klu",
        f".tran 2p {starts[-1]:g} 0 {max_step:g} uic",
        write_lines(list(signals), f"{name}.txt"),
    ])
    deck = context.write_deck(name, body, include=INCLUDES)
    run = context.run_ngspice(deck, minutes=30)
    note(f"open-loop run {name}: {device_count(run.log)} devices, {run.cpu_seconds:.0f} s CPU")
    data = str(context.path(f"{name}.txt"))
    frequencies = []
    for level, start in zip(settings, starts):
        first = start + level["settle"]
        found = measure("freq", data, "clk_out", "mid", f"{first:g}", f"{first + level['measure']:g}")
        frequencies.append(found["frequency_hz"])
    return frequencies, run, data


def settled_band(context, target_hz, guess, max_step, bias):
    """The band and integral code for target_hz at this corner, and the gains around them.

    Each run holds one band at three integral codes and at one more proportional load, all on the
    loop's own deck at its own step. The middle code comes first, from the held state, and its loaded
    setting follows without moving the weights. A target outside the integral span moves the band by the
    planned band ratio and runs again."""
    low, middle, high = SEARCH_CODES
    band = guess
    for _ in range(3):
        if not 0 <= band <= 31:
            raise BenchError(f"no band reaches {target_hz / 1e9:.3f} GHz")
        word = band_word(context, band)
        settings = [setting(word, middle, settle=RELEASE_SETTLE),
                    setting(word, middle, CENTRE_UNITS + UNIT_STEP, LOAD_SETTLE),
                    setting(word, low, settle=CODE_SETTLE), setting(word, high, settle=WIDE_SETTLE)]
        state = held_state(context, f"held{band}", settings[0], bias)
        signals = ("clk_out", "xtop.n0", "fref_s", "clk_ref", "ring_en_b")
        (f_middle, f_loaded, f_low, f_high), _, data = open_loop(context, f"band{band}", settings, max_step, state,
                                                                  signals)
        points = [f_low, f_middle, f_high]
        note(f"band {band}: " + ", ".join(f"{f / 1e9:.5f} GHz at I = {c}" for c, f in zip(SEARCH_CODES, points))
             + f", {f_loaded / 1e9:.5f} GHz with {UNIT_STEP} more loads")
        if points[0] < target_hz < points[2]:
            code, slope = code_for(SEARCH_CODES, points, target_hz)
            if 16 <= code <= 111:
                unit = (f_middle - f_loaded) / UNIT_STEP
                return {"band": band, "word": word, "integral": code, "k_hz": slope, "unit_hz": unit, "data": data,
                        "points": dict(zip(SEARCH_CODES, points)), "first_hz": f_middle}
        shift = round(math.log(target_hz / points[1]) / math.log(BAND_RATIO))
        band += shift if shift else (1 if target_hz > points[1] else -1)
    raise BenchError(f"no band holds {target_hz / 1e9:.3f} GHz within its integral span")


def fitted(points, code):
    """f at code on the parabola through the three search codes, plus the residual that any other measured
    code shows against it, taken linearly between the measured codes either side."""
    if not all(search in points for search in SEARCH_CODES):
        raise BenchError(f"the tuning points {sorted(points)} lack a search code of {SEARCH_CODES}")
    (x0, x1, x2), (y0, y1, y2) = SEARCH_CODES, [points[c] for c in SEARCH_CODES]
    first = (y1 - y0) / (x1 - x0)
    second = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    parabola = lambda at: y0 + first * (at - x0) + second * (at - x0) * (at - x1)

    knots = sorted((at, points[at] - parabola(at)) for at in points)
    residual = 0.0
    for (left, low), (right, high) in zip(knots, knots[1:]):
        if left <= code <= right:
            residual = low + (high - low) * (code - left) / (right - left)
            break
    return parabola(code) + residual


# TUNING NEAR THE TARGET
# f(I) bends away from the parabola through the search codes by up to 0.13% near 3.0 GHz (ss, band 30:
# 3.0020 GHz at I = 52 against 2.9982 on the parabola, a hand run of the band run's deck at 905f728), which
# is a loop preset that drifts a picosecond a cycle and a deck placed a step early. The weight DACs' steps
# differ from code to code (8.1 MHz from 51 to 52 and 4.7 from 52 to 53 there), so the parabola's target
# code and the codes either side of it are run too, and the model's table carries their residual.
def refine_near_target(context, found, max_step, bias):
    """found with its points extended by the code nearest its integral code and the codes either side."""
    centre = round(found["integral"])
    codes = (centre - 1, centre, centre + 1)
    settings = [setting(found["word"], codes[0], settle=RELEASE_SETTLE)]
    settings += [setting(found["word"], code, settle=NEAR_SETTLE) for code in codes[1:]]
    state = held_state(context, f"held_near{found['band']}", settings[0], bias)
    frequencies, _, _ = open_loop(context, f"near{found['band']}", settings, max_step, state)
    note(f"band {found['band']} near the target: " + ", ".join(
        f"{f / 1e9:.5f} GHz at I = {code} ({(f / fitted(found['points'], code) - 1) * 100:+.3f}% from the parabola)"
        for code, f in zip(codes, frequencies)))
    points = dict(found["points"])
    points.update(zip(codes, frequencies))
    return dict(found, points=points)


def code_for(codes, frequencies, target_hz):
    """The integral code for target_hz and df/dI there, on the parabola through three (code, f) points."""
    (x0, x1, x2), (y0, y1, y2) = codes, frequencies
    if not y0 < y1 < y2:
        raise BenchError(f"f does not rise with the integral code: {[f'{f / 1e9:.4f}' for f in frequencies]} GHz")
    if not y0 <= target_hz <= y2:
        raise BenchError(f"{target_hz / 1e9:.4f} GHz lies outside the measured span")
    first = (y1 - y0) / (x1 - x0)
    second = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    code = x0 + (target_hz - y0) * (x2 - x0) / (y2 - y0)
    for _ in range(20):
        value = y0 + first * (code - x0) + second * (code - x0) * (code - x1)
        slope = first + second * (2 * code - x0 - x1)
        if slope <= 0:
            raise BenchError("the fitted f(I) turns over inside the measured span")
        code -= (value - target_hz) / slope
    return code, first + second * (2 * code - x0 - x1)


# ALIGNMENT INSTANT
# The alignment path of the analog top decides on fref_s from the real ref_retime, loaded by the
# sampler's nine clocks, while clk_out comes from the real out_buffer driven with 10 ps edges at 3.0 GHz
# and loaded as in the top. The clk_out rise is moved against the fref_s rise until the decision flips.

ALIGN_EDGE = 0.5e-9             # ref_in rise, after one clk_out cycle
ALIGN_STOP = 1.25e-9
# The span stays within the 167 ps that clk_out is high, so its fall never reaches the decision.
ALIGN_SEARCH = (-60e-12, 90e-12)
ALIGN_ITERATIONS = 8
ALIGN_PERIOD = 1 / 3.0e9


def alignment_deck(context, name, rise, path="xalign_path clk_out fref_s align vdd 0 align_path"):
    """One decision of the alignment path, with the clk_out source rising at rise (s)."""
    vdd = context.vdd
    period = ALIGN_PERIOD
    first = rise - period * math.ceil((rise - 0.05e-9) / period)
    lines = bench_model.reference_lines(context, ALIGN_EDGE)
    lines += ["xretime ref_in clk_out fref_s ckr clk_ref vdd 0 ref_retime",
              *bench_model.buffer_lines(vdd, first, period, "n0", lambda net, delay: [
                  f"V{net} {net}_source 0 pulse(0 {vdd:.6g} {delay:.6g} 10p 10p {0.5 * period - 10e-12:.6g} {period:.6g})",
                  f"R{net} {net}_source {net} 1k", f"C{net} {net} 0 {{wire_cap*wire_scale}}"]),
              f"Ctile clk_out 0 {TILE_LOAD:g}",
              "Cfref_s fref_s 0 {wire_cap*wire_scale}", "Cckr ckr 0 {wire_cap}"]
    lines += [line.replace(" ckv ", " clk_out ") for line in bench_model.gate_loads("phase_counter", "ckv", "counter_clock")]
    lines += bench_model.gate_loads("phase_counter", "ckr", "counter_capture")
    for flop in range(9):
        lines += [line.replace(" clk ", " fref_s ") for line in bench_model.gate_loads("sample_flop", "clk", f"sampler{flop}_clock")]
    lines += [path, "xpin_align align vdd 0 logic_input", "xpin_clk_ref clk_ref vdd 0 logic_input"]
    control = [".control", "set wr_singlescale", f"tran 1p {ALIGN_STOP:.4g} 0 2p uic",
               f"wrdata {name}.txt v(fref_s) v(clk_out)",
               f"meas tran decided find v(align) at={ALIGN_STOP - 5e-12:.6g}", ".endc"]
    return context.write_deck(name, "\n".join(lines + control), include=("caiven_analog.sp",))


def alignment_instant(context, tag="align", path=None):
    """Time from the fref_s rise to the clk_out rise (both at mid-supply) where the alignment path's
    decision flips: a clk_out rise before it reads high."""
    mid = context.vdd / 2

    def decide(name, rise):
        extra = {} if path is None else {"path": path}
        run = context.run_ngspice(alignment_deck(context, name, rise, **extra), minutes=10)
        data = str(context.path(f"{name}.txt"))
        fref = measure("edges", data, 1, f"{mid:.6g}", "0.1e-9", f"{ALIGN_STOP:g}", "rise")
        clock = measure("edges", data, 2, f"{mid:.6g}", "0.1e-9", f"{ALIGN_STOP:g}", "rise")
        if fref.get("count") != 1 or not clock.get("count"):
            raise BenchError(f"alignment run {name}: fref_s did not rise once, or clk_out never rose")
        edges = [clock[f"edge_{k + 1}"] for k in range(int(clock["count"]))]
        nearest = min(edges, key=lambda time: abs(time - fref["edge_1"]))
        return run.need("decided") > mid, nearest - fref["edge_1"]

    # The buffer and retime delays are found from a probe run, then the source is bisected.
    _, offset = decide(f"{tag}_probe", ALIGN_EDGE)
    guess = ALIGN_EDGE - offset
    early, late = guess + ALIGN_SEARCH[0], guess + ALIGN_SEARCH[1]
    ends = [decide(f"{tag}_early", early), decide(f"{tag}_late", late)]
    if not ends[0][0] or ends[1][0]:
        raise BenchError(f"alignment path: the decision does not flip from {ALIGN_SEARCH[0] * 1e12:.0f} to "
                         f"{ALIGN_SEARCH[1] * 1e12:.0f} ps after the fref_s rise")
    instants = [ends[0][1], ends[1][1]]
    for iteration in range(ALIGN_ITERATIONS):
        middle = 0.5 * (early + late)
        high, instant = decide(f"{tag}_{iteration}", middle)
        if high:
            early, instants[0] = middle, instant
        else:
            late, instants[1] = middle, instant
    return 0.5 * (instants[0] + instants[1])
