"""The whole loop on transistors, with the logic through d_cosim, at FCW 12 from preset codes."""
import loop_deck
from spicerun import BenchError, emit, measure, note

FCW = 12
PHASE_STEP_STEPS = 7            # reference phase step after the seed, in TDC steps
INITIAL_STEPS = 5               # least phase error the run must start from
MAX_STEP = 3e-12                # at 4 ps ngspice stops with a time step too small at a reference edge

# Presets for 3.0 GHz at each corner, from the dco bench at that corner (schematic). GAIN_I and GAIN_P
# are g_I and g_P in 2.6 format, PHASE_OFFSET is the buffer-delay offset in units of T_ref/4608, taken
# off P (a sixteenth of a step at FCW 16, 0.87 ps).
# tt: band 21 runs at 2.917, 3.028 and 3.139 GHz at I = 32, 64 and 96 in the transistor loop with the
# presets held (24 ns runs), so 3.0 GHz is at I = 55.85 and K is 3.49 MHz per LSB, g = 2.0 / 3.49. Both
# paths keep that one g until the range input reaches the ring.
# The offset of -53 units (-2.5 steps at FCW 12) with EDGE_ROTATE 0 locks clk_out 152 ps ahead of fref_s,
# away from the retime flop's decision point. EDGE_ROTATE 12 and an offset of 0.31 steps align clk_out
# with fref_s, but put the lock point on that decision point; they wait for the retiming on both ckv edges
# (doc/loop.md).
PRESETS = {
    "tt": {"BAND": 21, "INTEGRAL_PRESET": 228762, "GAIN_I": 37, "GAIN_P": 37, "RANGE": 0, "PHASE_OFFSET": -53},
}


def top_lines():
    codes = " ".join(loop_deck.bus(f"{name}_b", width) for name, width in loop_deck.WIDTHS)
    return f"""
* ANALOG TOP
xtop ref_in clk_out fref_s {loop_deck.bus("state", 9)} {loop_deck.bus("count", 5)} clk_ref
+ {codes} ring_en_b vdd 0 caiven_analog
ctile clk_out 0 {loop_deck.TILE_LOAD:g}
"""


def main(context):
    if context.corner not in PRESETS:
        raise BenchError(f"no preset codes for corner {context.corner}")
    presets = PRESETS[context.corner] | {"FCW": FCW}
    logic = loop_deck.compile_logic(context, presets)
    step = PHASE_STEP_STEPS / 18 / FCW * loop_deck.REFERENCE_PERIOD
    signals = ["ref_in", "fref_s", "clk_out", "clk_ref", "xtop.n0"] + [f"p{bit}" for bit in range(14)]
    body = "\n".join([
        loop_deck.source_lines(step),
        top_lines(),
        loop_deck.logic_lines(logic),
        # KLU takes 17% less CPU than the default solver on this deck (24 ns at tt, same iteration count).
        ".option klu",
        f".tran 2p {loop_deck.stop_time():g} 0 {MAX_STEP:g} uic",
        loop_deck.write_lines(signals),
    ])
    deck = context.write_deck("loop", body, include=("dco_ring.sp", "tdc_sampler.sp", "caiven_analog.sp"))
    run = context.run_ngspice(deck, minutes=120)
    data = str(context.path("loop.txt"))

    initial = initial_error(data)
    locked, phase_ps, frequency_error, worst = loop_deck.judge(context, data, FCW)
    note(f"phase error after the step: {initial:.3f} steps")
    if abs(initial) < INITIAL_STEPS:
        raise BenchError(f"the run started {abs(initial):.2f} steps from lock, under {INITIAL_STEPS}")
    emit("locked", 1 if locked else 0)
    emit("phase_error_ps", phase_ps)
    emit("initial_phase_steps", abs(initial))
    emit("frequency_error_pct", frequency_error)
    emit("worst_phase_steps", worst)
    emit("devices", loop_deck.device_count(run.log))
    emit("cpu_seconds", run.cpu_seconds)


def initial_error(data):
    """The largest |P| in the three cycles after the phase step."""
    start = loop_deck.REFERENCE_DELAY + loop_deck.STEP_CYCLE * loop_deck.REFERENCE_PERIOD
    words = measure("word", data, "clk_ref", "mid", f"{start:g}", f"{start + 3 * loop_deck.REFERENCE_PERIOD:g}", "4",
                    *[f"p{bit}" for bit in range(14)])
    return max(words["word_min"], words["word_max"], key=abs)
