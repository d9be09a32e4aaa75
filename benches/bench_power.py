"""Power of the analog and DCO-rate circuits at 3.0 GHz, with the sampler and counter running."""
import math

import loop_deck
import spicerun
from spicerun import BenchError, emit, measure, note

TARGET_HZ = 3.0e9
TOLERANCE = 0.005               # clk_out within 0.5% of 3.0 GHz, or the figure is void
# Start of the search: the code this bench settled on at tt, and the loop bench's settled codes at ss and ff.
GUESS = {"tt": (23, 60), "ss": (30, 78), "ff": (14, 88)}
CODE_STEP = 0.0008              # relative f step of one integral code, K over f near 3 GHz at tt
SPAN = (16, 111)                # integral codes that the loop keeps
RUNS = 3

# POWER RUN
# The run starts from the operating point of the held ring and not from the loop deck's held state, whose
# bias was still moving: from it the ring started 17% slow at tt and was still 2% slow 4 ns after the
# release, while from the operating point it runs at its final rate from the first cycle. The window is
# one whole reference cycle, since the sampler and retiming draw their current once a cycle and the ring
# runs slower while fref_s is high.
RELEASE = 0.3e-9
RELEASE_EDGE = 20e-12
SETTLE = 1e-9                   # release to window
WINDOW = loop_deck.REFERENCE_PERIOD


def static_codes(level):
    """The held codes as the logic drives them, inverted, with the ring released and the bypass opened."""
    end = RELEASE + RELEASE_EDGE
    lines = [f"vring_en_b ring_en_b 0 pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {end:.6e} 0)",
             f"vbypass_b bypass_b 0 pwl(0 0 {RELEASE:.6e} 0 {end:.6e} {{vdd}})",
             "vrange_b0 range_b0 0 {vdd}", "vrange_b1 range_b1 0 {vdd}"]
    for name, width in loop_deck.WIDTHS:
        lines += [f"v{name}_b{bit} {name}_b{bit} 0 {'0' if (level[name] >> bit) & 1 else '{vdd}'}" for bit in range(width)]
    return "\n* STATIC CODES\n" + "\n".join(lines) + "\n"


def next_setting(tried, band, guess_code=64, step=CODE_STEP, span=SPAN, ratio=loop_deck.BAND_RATIO):
    """Band and integral code of the next run, from the runs so far as {(band, I): Hz}.

    Two runs in the band give the secant through the two nearest the target, one run the nominal step.
    A code outside the span moves the band by the planned band ratio and starts it at guess_code."""
    if not tried:
        raise BenchError("no power run to search from")
    if any(not (isinstance(hz, float) and math.isfinite(hz) and hz > 0) for hz in tried.values()):
        raise BenchError(f"a power run gave no frequency: {tried}")
    same = sorted((key for key in tried if key[0] == band), key=lambda key: abs(math.log(TARGET_HZ / tried[key])))
    if not same:
        raise BenchError(f"no power run in band {band}")
    anchor = same[0]
    slope = step
    if len(same) > 1 and same[1][1] != anchor[1]:
        secant = math.log(tried[anchor] / tried[same[1]]) / (anchor[1] - same[1][1])
        if secant > 0:
            slope = secant
    code = round(anchor[1] + math.log(TARGET_HZ / tried[anchor]) / slope)
    if span[0] <= code <= span[1]:
        return band, code
    shift = round(math.log(TARGET_HZ / tried[anchor]) / math.log(ratio))
    return band + (shift or (1 if code > span[1] else -1)), guess_code


def power_run(context, name, band, code, max_step):
    """clk_out frequency (Hz) and supply current (A) over the window, from the held ring's operating point."""
    level = loop_deck.setting(loop_deck.band_word(context, band), code)
    start = RELEASE + SETTLE
    stop = start + WINDOW
    # Nodes behind open bank and load switches need a DC path for the operating point.
    body = "\n".join([
        loop_deck.source_lines(cycles=2),
        loop_deck.analog_top_lines(),
        static_codes(level),
        ".option klu rshunt=1e10",
        f".tran 2p {stop:g} 0 {max_step:g}",
        f".meas tran supply_current avg i(vsupply) from={start:g} to={stop:g}",
        ".save i(vsupply)",
        loop_deck.write_lines(["clk_out"], f"{name}.txt"),
    ])
    run = context.run_ngspice(context.write_deck(name, body, include=loop_deck.INCLUDES), minutes=20)
    frequency = measure("freq", str(context.path(f"{name}.txt")), "clk_out", "mid", f"{start:g}", f"{stop:g}")
    return frequency["frequency_hz"], -run.need("supply_current")


def main(context):
    if context.corner not in GUESS or context.corner not in loop_deck.MAX_STEP:
        raise BenchError(f"no start of the search at corner {context.corner}")
    band, code = GUESS[context.corner]
    tried = {}
    for attempt in range(RUNS):
        if not 0 <= band <= 31:
            raise BenchError(f"no band reaches {TARGET_HZ / 1e9:.1f} GHz (runs so far: {tried})")
        frequency, current = power_run(context, f"power{attempt}", band, code, loop_deck.MAX_STEP[context.corner])
        tried[(band, code)] = frequency
        error = frequency / TARGET_HZ - 1
        note(f"band {band}, I = {code}: clk_out at {frequency / 1e9:.4f} GHz ({error * 100:+.3f}%), "
             f"supply current {current * 1e3:.3f} mA")
        if abs(error) <= TOLERANCE:
            emit("power_mw", current * context.vdd * 1e3)
            emit("frequency_ghz", frequency / 1e9)
            emit("band", band)
            emit("integral", code)
            emit("runs", attempt + 1)
            emit("cpu_seconds", context.cpu_seconds)
            return
        band, code = next_setting(tried, band, GUESS[context.corner][1])
    raise BenchError(f"clk_out did not come within {TOLERANCE * 100:.1f}% of 3.0 GHz in {RUNS} runs "
                     f"(band, I: GHz {', '.join(f'{key}: {hz / 1e9:.4f}' for key, hz in tried.items())})")
