import math
import re
import subprocess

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


def logic_lines(image, clock="clk_ref", inputs=None, extra_outputs=""):
    """d_cosim with its bridges. Codes leave the logic inverted and pass one kit inverter in the analog top.

    range and bias_bypass leave the logic inverted as well."""
    inputs = inputs or "d_clk_ref d_rst_n d_align " + bus("d_state", 9, True) + " " + bus("d_count", 5, True)
    # Two 32-bit output ports, because ivlng fails on a wider one. Bits 63 to 60 are spare, and a bench
    # model may use bit 63.
    spares = [extra_outputs or "d_spare3"] + [f"d_spare{bit}" for bit in range(2, -1, -1)]
    outputs = spares + ["d_bias_bypass_b", "d_range_b1", "d_range_b0", "ring_en_b"]
    outputs += [bus(f"{name}_b", width, True) for name, width in WIDTHS]
    outputs += [f"d_{name}" for name in STATUS] + [bus("d_p", 14, True)]
    analog_codes = " ".join(["ring_en_b"] + [bus(f"{name}_b", width) for name, width in WIDTHS])
    digital_codes = " ".join(["d_ring_en_b"] + [bus(f"d_{name}_b", width) for name, width in WIDTHS])
    outputs = " ".join(outputs).replace("ring_en_b", "d_ring_en_b")
    for name, width in WIDTHS:
        outputs = outputs.replace(bus(f"{name}_b", width, True), bus(f"d_{name}_b", width, True))
    # The bridges ramp in 20 ps: with 10 ps the run at ff stopped while the supply ramped
    # (doc/failures/loop_start_bridge_edges.md).
    return f"""
* LOGIC
.model logic_core d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p input_load=1e-18
{"" if "d_state" not in inputs else f"aadc_state [{bus('state', 9)}] [{bus('d_state', 9)}] to_logic"}
{"" if "d_count" not in inputs else f"aadc_count [{bus('count', 5)}] [{bus('d_count', 5)}] to_logic"}
{"" if "d_align" not in inputs else "aadc_align [align] [d_align] to_logic"}
aadc_clock [{clock} reset_n] [d_clk_ref d_rst_n] to_logic
acore [{inputs}] [{outputs}] logic_core
adac_codes [{digital_codes}] [{analog_codes}] to_analog
adac_range [d_range_b0 d_range_b1 d_bias_bypass_b] [range_b0 range_b1 bypass_b] to_analog
adac_phase [{bus("d_p", 14)} {" ".join(f"d_{name}" for name in STATUS)}] [{bus("p", 14)} {" ".join(STATUS)}] to_analog
"""


# ANALOG TOP

def analog_top_lines():
    """caiven_analog with the tile clock root on clk_out and the logic's input gate on every logic input."""
    codes = " ".join(bus(f"{name}_b", width) for name, width in WIDTHS)
    pins = "\n".join(f"xpin_{name} {name} vdd 0 logic_input" for name in LOGIC_INPUTS)
    return f"""
* ANALOG TOP
xtop ref_in clk_out fref_s {bus("state", 9)} {bus("count", 5)} clk_ref align
+ {codes} range_b0 range_b1 bypass_b ring_en_b vdd 0 caiven_analog
ctile clk_out 0 {TILE_LOAD:g}

* LOGIC INPUT PINS
{pins}
"""


# BIAS START

def bias_point(context):
    """vbp, vtop and vfloor from an operating point of the bias block with both weight DACs."""
    body = """
vsupply vdd 0 dc {vdd}
vbypass bypass 0 dc 0
xbias vbp vtop vfloor bypass vdd 0 bias_mirror
xdac_int 0 0 0 0 0 0 vdd vtop vfloor vw_int vdd 0 weight_dac
xdac_main vdd vdd vdd vdd vdd vdd 0 vtop vfloor vw_main vdd 0 weight_dac
.control
op
let bias_vbp = v(vbp)
let bias_vtop = v(vtop)
let bias_vfloor = v(vfloor)
print bias_vbp bias_vtop bias_vfloor
.endc
"""
    run = context.run_ngspice(context.write_deck("bias_point", body), minutes=5)
    return {name: run.need(f"bias_{name}") for name in ("vbp", "vtop", "vfloor")}


def initial_lines(context, bias):
    """Start values for the bias nodes. vbp sits behind a 3 kHz filter whose bypass still leaves a time
    constant near 0.1 us, longer than a whole run, so it starts at its operating point. Its filter
    capacitor goes to vdd, which ramps from 0 V, so vbp starts that far below its final value."""
    return (f".ic v(xtop.vbp)={bias['vbp'] - context.vdd:.6g} v(xtop.vtop)={bias['vtop']:.6g} "
            f"v(xtop.vfloor)={bias['vfloor']:.6g}\n")


# SOURCES

def source_lines(step=0.0, cycles=CYCLES):
    """Supply, reset and the reference through a kit-device driver inverter with real edges.

    From reference edge STEP_CYCLE on, every edge comes later by step (s), a phase step that the loop must
    follow. The driver inverts, so the source falls where ref_in rises."""
    edge, points = 20e-12, ["0 {vdd}"]
    for cycle in range(CLOSE_CYCLES + cycles + 2):
        start = REFERENCE_DELAY + cycle * REFERENCE_PERIOD + (step if cycle >= STEP_CYCLE else 0.0)
        middle = start + REFERENCE_PERIOD / 2
        points += [f"{start:.6e} {{vdd}}", f"{start + edge:.6e} 0", f"{middle:.6e} 0", f"{middle + edge:.6e} {{vdd}}"]
    return f"""
* SUPPLY AND REFERENCE
vsupply vdd 0 pwl(0 0 0.5n {{vdd}})
vreference ref_source 0 pwl({" ".join(points)})
rreference ref_source ref_drive 100
xreference_driver ref_drive ref_in vdd 0 logic_driver
vreset reset_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 20e-12:g} {{vdd}})
"""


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

HOLD_END = 3e-9                 # ring held while the supply and the bias settle
SEGMENT = 3.5e-9                # one code setting
SEGMENT_SETTLE = 1.5e-9         # vw_main settling after a code change
CENTRE_UNITS = 7                # proportional loads on at P = 0
SEARCH_CODES = (24, 64, 104)    # integral codes across the span of the settled band
BAND_RATIO = 1.064              # planned ratio of adjacent bands
BAND_GUESS = {"tt": 23, "ss": 30, "ff": 16}  # where the band search starts for 3.0 GHz
MAX_STEP = 3e-12                # at 4 ps ngspice stops with a time step too small at a reference edge


def setting(word, integral, units=CENTRE_UNITS):
    return {"cap": word, "wint": integral, "wmain": 127 - integral, "prop": (1 << units) - 1}


def code_sources(settings):
    """The codes as the logic would drive them, one setting a segment, inverted as they leave the logic.

    As in an override start, the bias bypass opens where the ring is released, and the range is x1."""
    edge = 10e-12
    lines = [f"vring_en_b ring_en_b 0 pwl(0 {{vdd}} {HOLD_END:.6e} {{vdd}} {HOLD_END + edge:.6e} 0)",
             f"vbypass_b bypass_b 0 pwl(0 0 {HOLD_END:.6e} 0 {HOLD_END + edge:.6e} {{vdd}})",
             "vrange_b0 range_b0 0 {vdd}", "vrange_b1 range_b1 0 {vdd}"]
    for name, width in WIDTHS:
        for bit in range(width):
            levels = ["{vdd}" if not (level[name] >> bit) & 1 else "0" for level in settings]
            points = [f"0 {levels[0]}"]
            for index in range(1, len(settings)):
                change = HOLD_END + index * SEGMENT
                points += [f"{change:.6e} {levels[index - 1]}", f"{change + edge:.6e} {levels[index]}"]
            lines.append(f"v{name}_b{bit} {name}_b{bit} 0 pwl({' '.join(points)})")
    return "\n* STATIC CODES\n" + "\n".join(lines) + "\n"


def open_loop(context, name, settings, max_step, bias, signals=("clk_out",)):
    """clk_out frequency at each setting, from one run of the loop's analog top with the codes held."""
    stop = HOLD_END + len(settings) * SEGMENT
    body = "\n".join([
        source_lines(),
        analog_top_lines(),
        code_sources(settings),
        initial_lines(context, bias),
        ".option klu",
        f".tran 2p {stop:g} 0 {max_step:g} uic",
        write_lines(list(signals), f"{name}.txt"),
    ])
    deck = context.write_deck(name, body, include=INCLUDES)
    run = context.run_ngspice(deck, minutes=30)
    data = str(context.path(f"{name}.txt"))
    frequencies = []
    for index in range(len(settings)):
        start = HOLD_END + index * SEGMENT + SEGMENT_SETTLE
        found = measure("freq", data, "clk_out", "mid", f"{start:g}", f"{start + SEGMENT - SEGMENT_SETTLE:g}")
        frequencies.append(found["frequency_hz"])
    return frequencies, run, data


def settled_band(context, target_hz, guess, max_step, bias):
    """The band and integral code for target_hz at this corner, and the gains around them.

    Each run holds one band at three integral codes and at one more proportional load, all on the
    loop's own deck at its own step. A target outside the integral span moves the band by the
    planned band ratio and runs again."""
    band = guess
    for _ in range(3):
        if not 0 <= band <= 31:
            raise BenchError(f"no band reaches {target_hz / 1e9:.3f} GHz")
        word = band_word(context, band)
        middle = SEARCH_CODES[1]
        settings = [setting(word, code) for code in SEARCH_CODES] + [setting(word, middle, CENTRE_UNITS * 2)]
        frequencies, _, data = open_loop(context, f"band{band}", settings, max_step, bias, ("clk_out", "xtop.n0"))
        *points, f_loaded = frequencies
        note(f"band {band}: " + ", ".join(f"{f / 1e9:.4f} GHz at I = {c}" for c, f in zip(SEARCH_CODES, points))
             + f", {f_loaded / 1e9:.4f} GHz with {CENTRE_UNITS} more loads")
        if points[0] < target_hz < points[2]:
            code, slope = code_for(SEARCH_CODES, points, target_hz)
            if 16 <= code <= 111:
                unit = (points[1] - f_loaded) / CENTRE_UNITS
                return {"band": band, "word": word, "integral": code, "k_hz": slope, "unit_hz": unit, "data": data}
        shift = round(math.log(target_hz / points[1]) / math.log(BAND_RATIO))
        band += shift if shift else (1 if target_hz > points[1] else -1)
    raise BenchError(f"no band holds {target_hz / 1e9:.3f} GHz within its integral span")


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
