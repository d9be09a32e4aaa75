"""Debugging loop: behavioural oscillator, sampler and counter around the real logic. Not a signoff bench."""
import loop_deck
from spicerun import emit

FCW = 12
PHASE_STEP_STEPS = 9        # reference phase step after the seed, in TDC steps
F_PRESET = 2.999e9          # at the preset codes, seven loads on
CAP_OFFSET = 100            # fixed node capacitance in cap-word units
K_INTEGRAL = 2.0e6          # Hz per integral LSB
K_PROPORTIONAL = 1.0e6      # Hz per unit load
PRESETS = {"BAND": 16, "INTEGRAL_PRESET": 64 * 4096, "GAIN_I": 64, "GAIN_P": 64, "RANGE": 0, "FCW": FCW,
           "PHASE_OFFSET": 0}


def weighted(name, width):
    return " + ".join(f"{2 ** bit}*(1 - v({name}{bit})/vdd)" for bit in range(width))


def oscillator_lines(preset_word):
    """f from the bridged codes; the codes arrive inverted, as the analog top would take them."""
    loads = " + ".join(f"(1 - v(prop_b{bit})/vdd)" for bit in range(15))
    return f"""
* BEHAVIOURAL OSCILLATOR
* Frequency in GHz, held near zero while ring_en is low.
bfrequency frequency 0 v = (1 - v(ring_en_b)/vdd)*({F_PRESET / 1e9:.9g}*({CAP_OFFSET} + {preset_word})
+ /({CAP_OFFSET} + {weighted("cap_b", 8)}) + {K_INTEGRAL / 1e9:.9g}*({weighted("wint_b", 7)} - 64)
+ - {K_PROPORTIONAL / 1e9:.9g}*({loads} - 7)) + 0.001
.model oscillator d_osc cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
aoscillator frequency d_ckv oscillator
"""


def main(context):
    folder = context.root / "benches" / "behavioural"
    logic = loop_deck.compile_logic(context, PRESETS, "loop_behavioural",
                                    [folder / "dco_behavioural.v", folder / "loop_behavioural.v"])
    signals = ["ref_in", "clk_ref", "clk_out", "fref_s", "frequency"] + [f"p{bit}" for bit in range(14)]
    body = "\n".join([
        loop_deck.source_lines(PHASE_STEP_STEPS / 18 / FCW * loop_deck.REFERENCE_PERIOD),
        "rclock ref_in clk_ref 1",
        "rfref ref_in fref_s 1",
        "cfref fref_s 0 1f",
        "cclock clk_ref 0 1f",
        oscillator_lines(loop_deck.band_word(context, PRESETS["BAND"])),
        loop_deck.logic_lines(logic, inputs="d_clk_ref d_rst_n d_fref d_ckv"),
        "aadc_fref [fref_s] [d_fref] to_logic",
        "adac_ckv [d_ckv] [clk_out] to_analog",
        "rclk_out clk_out 0 1meg",
        f".tran 2p {loop_deck.stop_time():g}",
        loop_deck.write_lines(signals),
    ])
    deck = context.write_deck("loop_behavioural", body)
    context.run_ngspice(deck, minutes=20)
    locked, phase_ps, frequency_error, worst = loop_deck.judge(context, str(context.path("loop.txt")), FCW)
    emit("locked", 1 if locked else 0)
    emit("phase_error_ps", phase_ps)
    emit("frequency_error_pct", frequency_error)
    emit("worst_phase_steps", worst)
