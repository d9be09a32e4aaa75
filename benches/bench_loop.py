"""The whole loop on transistors, with the logic through d_cosim, at FCW 12 from codes found at the corner."""
import loop_deck
from spicerun import BenchError, emit, measure, note

FCW = 12
TARGET_HZ = FCW / loop_deck.REFERENCE_PERIOD
PHASE_STEP_STEPS = 7            # reference phase step after the seed, in TDC steps
INITIAL_STEPS = 5               # least phase error the run must start from
K_NOMINAL_HZ = 2.0e6            # integral LSB that GAIN_I = 1 refers to
UNIT_NOMINAL_HZ = 1.0e6         # proportional unit that GAIN_P = 1 refers to
OFFSET_UNITS_PER_STEP = 4608 / (18 * FCW)  # PHASE_OFFSET counts T_ref / 4608
CYCLES = 24                     # loop cycles after the loop closes: step, settling, 16 judged

# Where clk_out meets fref_s, the decoded edge time e is 7.5 steps past the n0 phase seen by the
# buffer (loop bench attempts at tt). The ckv fall that decides ckr is half a period from there, and
# EDGE_ROTATE puts the wrap of e on that count step.
E_TO_N0_STEPS = 7.5
RETIME_LEAD = 6e-12             # a ckv fall up to this long before fref_s still decides ckr (retime bench, tt)


def logic_presets(found, step_s):
    """Cosim parameters from the band run: codes for 3.0 GHz, gain trims, e wrap and buffer offset."""
    buffer_steps = found["buffer_s"] / step_s
    rotate = round(1 + buffer_steps + RETIME_LEAD / step_s) % 18
    offset = 18 - buffer_steps + E_TO_N0_STEPS + rotate
    offset -= 18 * round(offset / 18)
    return {
        "PRESET": 1,
        "BAND": found["band"],
        "INTEGRAL_PRESET": round(found["integral"] * 4096),
        "GAIN_I": gain(K_NOMINAL_HZ / found["k_hz"]),
        "GAIN_P": gain(UNIT_NOMINAL_HZ / found["unit_hz"]),
        "RANGE": 0,
        "FCW": FCW,
        "PHASE_OFFSET": round(offset * OFFSET_UNITS_PER_STEP),
        "EDGE_ROTATE": rotate,
        "TRACKING": 0,
        "REFERENCE_FRACTION": 0,
    }


def gain(value):
    """A gain trim in the logic's 2.6 format."""
    return max(1, min(255, round(64 * value)))


def main(context):
    run_loop(context, CYCLES)


def run_loop(context, cycles):
    step_s = 1 / TARGET_HZ / 18
    bias = loop_deck.bias_point(context)
    found = loop_deck.settled_band(context, TARGET_HZ, loop_deck.BAND_GUESS[context.corner], loop_deck.MAX_STEP, bias)
    buffer = measure("phase", found["data"], "xtop.n0", "clk_out", "mid", f"{loop_deck.HOLD_END:g}",
                     f"{loop_deck.HOLD_END + 2 * loop_deck.SEGMENT:g}")
    found["buffer_s"] = buffer["phase_signed_s"]
    presets = logic_presets(found, step_s)
    note(f"presets at {context.corner}: " + ", ".join(f"{name} {value}" for name, value in presets.items())
         + f"; K {found['k_hz'] / 1e6:.3f} MHz, unit {found['unit_hz'] / 1e6:.3f} MHz, buffer {found['buffer_s'] * 1e12:.1f} ps")
    logic = loop_deck.compile_logic(context, presets)

    signals = ["ref_in", "fref_s", "clk_out", "clk_ref", "xtop.n0", "align"] + [f"p{bit}" for bit in range(14)]
    body = "\n".join([
        loop_deck.source_lines(PHASE_STEP_STEPS * step_s, cycles),
        loop_deck.analog_top_lines(),
        loop_deck.initial_lines(context, bias),
        loop_deck.logic_lines(logic),
        # KLU takes 17% less CPU than the default solver on this deck (24 ns at tt, same iteration count).
        ".option klu",
        f".tran 2p {loop_deck.stop_time(cycles):g} 0 {loop_deck.MAX_STEP:g} uic",
        loop_deck.write_lines(signals),
    ])
    deck = context.write_deck("loop", body, include=loop_deck.INCLUDES)
    run = context.run_ngspice(deck, minutes=120)
    data = str(context.path("loop.txt"))

    initial = initial_error(data)
    locked, phase_ps, frequency_error, worst = loop_deck.judge(context, data, FCW, cycles=cycles)
    note(f"phase error after the step: {initial:.3f} steps")
    if abs(initial) < INITIAL_STEPS:
        raise BenchError(f"the run started {abs(initial):.2f} steps from lock, under {INITIAL_STEPS}")
    emit("locked", 1 if locked else 0)
    emit("phase_error_ps", phase_ps)
    emit("initial_phase_steps", abs(initial))
    emit("frequency_error_pct", frequency_error)
    emit("worst_phase_steps", worst)
    emit("devices", loop_deck.device_count(run.log))
    emit("loop_cpu_seconds", run.cpu_seconds)
    emit("cpu_seconds", context.cpu_seconds)


def initial_error(data):
    """The largest |P| in the three cycles after the phase step."""
    start = loop_deck.REFERENCE_DELAY + loop_deck.STEP_CYCLE * loop_deck.REFERENCE_PERIOD
    words = measure("word", data, "clk_ref", "mid", f"{start:g}", f"{start + 3 * loop_deck.REFERENCE_PERIOD:g}", "4",
                    *[f"p{bit}" for bit in range(14)])
    return max(words["word_min"], words["word_max"], key=abs)
