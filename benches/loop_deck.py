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


def bus(name, width, high_first=False):
    order = range(width - 1, -1, -1) if high_first else range(width)
    return " ".join(f"{name}{index}" for index in order)


def stop_time():
    """The end of the judged window and one more nanosecond, for the clk_out edge after its last fref_s edge."""
    return window()[1] + 1e-9


def window():
    """The last 16 reference cycles, where locked and the static phase error are taken."""
    end = REFERENCE_DELAY + (CLOSE_CYCLES + CYCLES) * REFERENCE_PERIOD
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

    Until the analog top has its alignment flop, align is held low from ground, and bias_bypass and range
    end on digital nets that drive nothing."""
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
    return f"""
* LOGIC
.model logic_core d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p input_load=1e-18
{"" if "d_state" not in inputs else f"aadc_state [{bus('state', 9)}] [{bus('d_state', 9)}] to_logic"}
{"" if "d_count" not in inputs else f"aadc_count [{bus('count', 5)}] [{bus('d_count', 5)}] to_logic"}
{"" if "d_align" not in inputs else "aadc_align [0] [d_align] to_logic"}
aadc_clock [{clock} reset_n] [d_clk_ref d_rst_n] to_logic
acore [{inputs}] [{outputs}] logic_core
adac_codes [{digital_codes}] [{analog_codes}] to_analog
adac_phase [{bus("d_p", 14)} {" ".join(f"d_{name}" for name in STATUS)}] [{bus("p", 14)} {" ".join(STATUS)}] to_analog
"""


# SOURCES

def source_lines(step=0.0):
    """Supply, reset and the reference through a kit-device driver inverter with real edges.

    From reference edge STEP_CYCLE on, every edge comes later by step (s), a phase step that the loop must
    follow. The driver inverts, so the source falls where ref_in rises."""
    edge, points = 20e-12, ["0 {vdd}"]
    for cycle in range(CLOSE_CYCLES + CYCLES + 2):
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

def judge(context, data, fcw, cycles_column="clk_out", reference_column="fref_s"):
    """locked, phase_error_ps and the frequency error over the last 16 cycles, from the waveforms."""
    start, end = window()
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
