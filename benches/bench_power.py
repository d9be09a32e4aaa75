"""Power of the analog and DCO-rate circuits at 3.0 GHz, with the sampler and counter running."""
import math
import re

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

# SUPPLY GROUPS
# Each group of caiven_analog takes its supply through its own 0 V ammeter from vdd, so the groups add up to
# the current of vsupply. The logic's input pins and the reference driver go with the logic drivers.
GROUPS = {
    "ring": ("xring", "xbias", "xdac_int", "xdac_main"),
    "tdc": ("xsampler", "xcounter", "xretime", "xalign_path"),
    "buffer": ("xbuffer",),
    "drivers": ("xdrive_",),
}
SPLIT_TOP = "caiven_analog_split"
SUM_TOLERANCE = 1e-3            # the groups must add up to the supply current within 0.1%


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


def group_of(instance):
    found = [group for group, prefixes in GROUPS.items()
             if any(instance == prefix or (prefix.endswith("_") and instance.startswith(prefix)) for prefix in prefixes)]
    if len(found) != 1:
        raise BenchError(f"instance {instance} of caiven_analog belongs to {len(found)} supply groups")
    return found[0]


def split_top(text):
    """caiven_analog with one supply port a group in place of vdd, from the text of spice/caiven_analog.sp."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    supplies = " ".join(f"vdd_{group}" for group in GROUPS)
    out, inside, seen = [], False, set()
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "caiven_analog"]:
            if words.count("vdd") != 1:
                raise BenchError("caiven_analog has no single vdd port")
            out.append(" ".join([".subckt", SPLIT_TOP] + [supplies if word == "vdd" else word for word in words[2:]]))
            inside = True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and "vdd" in words and not words[0].startswith("*"):
            if not words[0].lower().startswith("x"):
                raise BenchError(f"caiven_analog ties {words[0]} to vdd outside any block")
            group = group_of(words[0].lower())
            seen.add(group)
            words = [f"vdd_{group}" if word == "vdd" else word for word in words]
            line = " ".join(words)
        out.append(line)
    if inside or len(seen) != len(GROUPS):
        raise BenchError(f"caiven_analog gave the supply groups {sorted(seen)}, not {list(GROUPS)}")
    return "\n".join(out) + "\n"


def replaced(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the loop deck's lines hold '{old}' {text.count(old)} times, not once")
    return text.replace(old, new)


def split_lines():
    """The loop deck's supply, reference and analog top, with the groups on their own ammeters."""
    supplies = " ".join(f"vdd_{group}" for group in GROUPS)
    sources = replaced(loop_deck.source_lines(cycles=2), "ref_drive ref_in vdd 0 logic_driver",
                       "ref_drive ref_in vdd_drivers 0 logic_driver")
    top = replaced(loop_deck.analog_top_lines(), "ring_en_b vdd 0 caiven_analog",
                   f"ring_en_b {supplies} 0 {SPLIT_TOP}")
    top, pins = re.subn(r"(?m)^(xpin_\w+ \w+) vdd 0 logic_input", r"\1 vdd_drivers 0 logic_input", top)
    if pins != len(loop_deck.LOGIC_INPUTS) or re.search(r"(?m)\svdd\s", top):
        raise BenchError("the loop deck's analog top ties a pin to vdd outside the supply groups")
    meters = "\n".join(f"vmeter_{group} vdd vdd_{group} 0" for group in GROUPS)
    return f"{sources}\n* SUPPLY GROUPS\n{meters}\n{top}"


def power_run(context, name, band, code, max_step):
    """clk_out frequency (Hz), supply current (A) and the current of each group over the window."""
    level = loop_deck.setting(loop_deck.band_word(context, band), code)
    start = RELEASE + SETTLE
    stop = start + WINDOW
    top = context.path(f"{SPLIT_TOP}.sp")
    top.write_text(split_top((context.root / "spice" / "caiven_analog.sp").read_text()))
    includes = [item for item in loop_deck.INCLUDES if item != "caiven_analog.sp"]
    if len(includes) != len(loop_deck.INCLUDES) - 1:
        raise BenchError("the loop deck no longer includes caiven_analog.sp")
    # Nodes behind open bank and load switches need a DC path for the operating point. The deck runs on the
    # sparse solver, because KLU stopped it on a time step too small 0.16 ns in once the group ammeters were
    # added (doc/failures/power_split_klu_timestep.md).
    body = "\n".join([
        split_lines(),
        static_codes(level),
        ".option rshunt=1e10",
        f".tran 2p {stop:g} 0 {max_step:g}",
        f".meas tran supply_current avg i(vsupply) from={start:g} to={stop:g}",
        *[f".meas tran current_{group} avg i(vmeter_{group}) from={start:g} to={stop:g}" for group in GROUPS],
        ".save i(vsupply) " + " ".join(f"i(vmeter_{group})" for group in GROUPS),
        loop_deck.write_lines(["clk_out"], f"{name}.txt"),
    ])
    run = context.run_ngspice(context.write_deck(name, body, include=[*includes, str(top)]), minutes=20)
    frequency = measure("freq", str(context.path(f"{name}.txt")), "clk_out", "mid", f"{start:g}", f"{stop:g}")
    total = -run.need("supply_current")
    groups = {group: run.need(f"current_{group}") for group in GROUPS}
    if not math.isclose(sum(groups.values()), total, rel_tol=SUM_TOLERANCE):
        raise BenchError(f"the supply groups draw {sum(groups.values()) * 1e3:.4f} mA against "
                         f"{total * 1e3:.4f} mA from the supply")
    return frequency["frequency_hz"], total, groups


def main(context):
    if context.corner not in GUESS or context.corner not in loop_deck.MAX_STEP:
        raise BenchError(f"no start of the search at corner {context.corner}")
    band, code = GUESS[context.corner]
    tried = {}
    for attempt in range(RUNS):
        if not 0 <= band <= 31:
            raise BenchError(f"no band reaches {TARGET_HZ / 1e9:.1f} GHz (runs so far: {tried})")
        frequency, current, groups = power_run(context, f"power{attempt}", band, code, loop_deck.MAX_STEP[context.corner])
        tried[(band, code)] = frequency
        error = frequency / TARGET_HZ - 1
        note(f"band {band}, I = {code}: clk_out at {frequency / 1e9:.4f} GHz ({error * 100:+.3f}%), "
             f"supply current {current * 1e3:.3f} mA")
        if abs(error) <= TOLERANCE:
            emit("power_mw", current * context.vdd * 1e3)
            for group, group_current in groups.items():
                emit(f"power_{group}_mw", group_current * context.vdd * 1e3)
            emit("frequency_ghz", frequency / 1e9)
            emit("band", band)
            emit("integral", code)
            emit("runs", attempt + 1)
            emit("cpu_seconds", context.cpu_seconds)
            return
        band, code = next_setting(tried, band, GUESS[context.corner][1])
    raise BenchError(f"clk_out did not come within {TOLERANCE * 100:.1f}% of 3.0 GHz in {RUNS} runs "
                     f"(band, I: GHz {', '.join(f'{key}: {hz / 1e9:.4f}' for key, hz in tried.items())})")
