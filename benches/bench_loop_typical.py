"""The 48-cycle transistor loop at tt behind `make loop`: one closed-loop run from the band run's presets
in the acquisition gear, with a reference phase step after the seed."""
import bench_loop
import loop_deck
from spicerun import BenchError, emit, measure, note

CYCLES = 48
PHASE_STEP_STEPS = 7            # reference phase step after the seed, in TDC steps
INITIAL_STEPS = 5               # least phase error the run must start from


def main(context):
    if context.corner != "tt":
        raise BenchError("the long loop runs at tt only")
    step_s = 1 / bench_loop.TARGET_HZ / 18
    bias = loop_deck.bias_point(context, loop_deck.SEARCH_CODES[1])
    max_step = loop_deck.MAX_STEP[context.corner]
    found = loop_deck.settled_band(context, bench_loop.TARGET_HZ, loop_deck.BAND_GUESS[context.corner], max_step, bias)
    bench_loop.band_run_timing(found)
    presets = bench_loop.logic_presets(found, step_s)
    note(f"presets at {context.corner}: " + ", ".join(f"{name} {value}" for name, value in presets.items())
         + f"; K {found['k_hz'] / 1e6:.3f} MHz, unit {found['unit_hz'] / 1e6:.3f} MHz")
    held = loop_deck.setting(found["word"], presets["INTEGRAL_PRESET"] >> 12)
    logic, mask = loop_deck.held_logic(context, presets, held)

    signals = ["ref_in", "fref_s", "clk_out", "clk_ref", "xtop.n0", "align"] + [f"p{bit}" for bit in range(14)]
    body = "\n".join([
        loop_deck.source_lines(PHASE_STEP_STEPS * step_s, CYCLES, reset_release=loop_deck.EARLY_RESET),
        loop_deck.analog_top_lines(),
        loop_deck.initial_lines(context, loop_deck.held_state(context, "held_loop", held, bias)),
        loop_deck.logic_lines(logic, mask=mask),
        ".option klu",
        f".tran 2p {loop_deck.stop_time(CYCLES):g} 0 {max_step:g} uic",
        loop_deck.write_lines(signals),
    ])
    deck = context.write_deck("loop", body, include=loop_deck.INCLUDES)
    run = context.run_ngspice(deck, minutes=120)
    data = str(context.path("loop.txt"))

    initial = initial_error(data)
    locked, phase_ps, frequency_error, worst = loop_deck.judge(context, data, bench_loop.FCW, cycles=CYCLES)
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
