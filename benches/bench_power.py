"""Power of the analog and DCO-rate circuits at 3.0 GHz, with the sampler and counter running."""
import loop_deck
from bench_loop import PRESETS
from spicerun import BenchError, emit, measure, note

SETTLE = 12e-9                  # bias settled and ring running
WINDOW = 8e-9                   # two reference cycles


def code_lines(context, presets):
    """The logic's inverted code levels as static sources, as caiven_cosim would drive them at the presets."""
    word = loop_deck.band_word(context, presets["BAND"])
    integral = presets["INTEGRAL_PRESET"] >> 12
    levels = {"cap": word, "wint": integral, "wmain": 127 - integral, "prop": (1 << 7) - 1}
    lines = ["vring_en_b ring_en_b 0 0"]
    for name, width in loop_deck.WIDTHS:
        for bit in range(width):
            inverted = 0 if (levels[name] >> bit) & 1 else 1
            lines.append(f"v{name}_b{bit} {name}_b{bit} 0 {'{vdd}' if inverted else '0'}")
    return "\n".join(lines)


def main(context):
    if context.corner not in PRESETS:
        raise BenchError(f"no preset codes for corner {context.corner}")
    stop = SETTLE + WINDOW
    body = "\n".join([
        loop_deck.source_lines(),
        code_lines(context, PRESETS[context.corner]),
        f"""
* ANALOG TOP
xtop ref_in clk_out fref_s {loop_deck.bus("state", 9)} {loop_deck.bus("count", 5)} clk_ref
+ {" ".join(loop_deck.bus(f"{name}_b", width) for name, width in loop_deck.WIDTHS)} ring_en_b vdd 0 caiven_analog
ctile clk_out 0 {loop_deck.TILE_LOAD:g}
""",
        "\n".join(f"cstate{bit} state{bit} 0 1f" for bit in range(9)),
        "\n".join(f"ccount{bit} count{bit} 0 1f" for bit in range(5)),
        "cclk_ref clk_ref 0 1f",
        f".tran 2p {stop:g} 0 3p uic",
        f".meas tran supply_current avg i(vsupply) from={SETTLE:g} to={stop:g}",
        f""".control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata power.txt clk_out
.endc""",
    ])
    deck = context.write_deck("power", body, include=("dco_ring.sp", "tdc_sampler.sp", "caiven_analog.sp"))
    run = context.run_ngspice(deck, minutes=30)
    frequency = measure("freq", str(context.path("power.txt")), "clk_out", "mid", f"{SETTLE:g}", f"{stop:g}")
    current = -run.need("supply_current")
    note(f"clk_out at {frequency['frequency_hz'] / 1e9:.4f} GHz, supply current {current * 1e3:.3f} mA")
    emit("power_mw", current * context.vdd * 1e3)
    emit("frequency_ghz", frequency["frequency_hz"] / 1e9)
