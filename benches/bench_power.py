"""Power of the analog and DCO-rate circuits at 3.0 GHz, with the sampler and counter running."""
import loop_deck
from spicerun import BenchError, emit, measure, note

TARGET_HZ = 3.0e9
TOLERANCE = 0.005               # clk_out within 0.5% of 3.0 GHz, or the figure is void
SETTLE = loop_deck.HOLD_END + 3e-9  # the ring's start transient over
WINDOW = 8e-9                   # two reference cycles


def main(context):
    bias = loop_deck.bias_point(context, loop_deck.SEARCH_CODES[1])
    max_step = loop_deck.MAX_STEP[context.corner]
    found = loop_deck.settled_band(context, TARGET_HZ, loop_deck.BAND_GUESS[context.corner], max_step, bias)
    code = round(found["integral"])
    stop = SETTLE + WINDOW
    body = "\n".join([
        loop_deck.source_lines(),
        loop_deck.code_sources([loop_deck.setting(found["word"], code)]),
        loop_deck.analog_top_lines(),
        loop_deck.initial_lines(context, loop_deck.held_state(context, "held_power", loop_deck.setting(found["word"], code), bias)),
        ".option klu",
        f".tran 2p {stop:g} 0 {max_step:g} uic",
        f".meas tran supply_current avg i(vsupply) from={SETTLE:g} to={stop:g}",
        ".save i(vsupply)",
        loop_deck.write_lines(["clk_out"], "power.txt"),
    ])
    deck = context.write_deck("power", body, include=loop_deck.INCLUDES)
    run = context.run_ngspice(deck, minutes=30)
    frequency = measure("freq", str(context.path("power.txt")), "clk_out", "mid", f"{SETTLE:g}", f"{stop:g}")
    current = -run.need("supply_current")
    note(f"band {found['band']}, I = {code}: clk_out at {frequency['frequency_hz'] / 1e9:.4f} GHz, "
         f"supply current {current * 1e3:.3f} mA")
    error = frequency["frequency_hz"] / TARGET_HZ - 1
    if abs(error) > TOLERANCE:
        raise BenchError(f"clk_out ran {error * 100:+.2f}% from 3.0 GHz, outside {TOLERANCE * 100:.1f}%")
    emit("power_mw", current * context.vdd * 1e3)
    emit("frequency_ghz", frequency["frequency_hz"] / 1e9)
    emit("cpu_seconds", context.cpu_seconds)
