"""The loop at FCW 12 by the two-run scheme: the model settles on an oscillator fitted from open-loop runs
of the transistor deck, then the transistor deck, preloaded with the settled state, holds lock and takes a
reference phase step, and the model runs again from the same start for comparison."""
import math

import bench_model
import loop_deck
from spicerun import BenchError, emit, measure, note

FCW = 12
TARGET_HZ = FCW / loop_deck.REFERENCE_PERIOD
K_NOMINAL_HZ = 2.0e6            # integral LSB that GAIN_I = 1 refers to
UNIT_NOMINAL_HZ = 1.0e6         # proportional unit that GAIN_P = 1 refers to
OFFSET_UNITS_PER_STEP = 4608 / (18 * FCW)  # PHASE_OFFSET counts T_ref / 4608

# Where clk_out meets fref_s, the decoded edge time e is 7.5 steps past the n0 phase seen by the
# buffer (loop bench attempts at tt). The ckv fall that decides ckr is half a period from there, and
# EDGE_ROTATE puts the wrap of e on that count step.
E_TO_N0_STEPS = 7.5
RETIME_LEAD = 6e-12             # a ckv fall up to this long before fref_s still decides ckr (retime bench, tt)

# SETTLING RUN
SETTLE_START_STEPS = 6.0        # phase error at the start
SETTLE_CYCLES = 400

# TRANSISTOR RUN
# Reset is released before the first reference edge, so the synchroniser lets the ring go on the third
# clk_ref rise and the seed follows LATENCY + 2 rises later. P after clk_ref rise k comes from the
# sample of fref_s rise k - 1.
RESET_RELEASE = loop_deck.EARLY_RESET
RELEASE_CYCLE = loop_deck.RING_RELEASE_CYCLE
SEED_CYCLE = RELEASE_CYCLE + 4
LOCKED_SAMPLES = 6              # samples in lock from the seed's on
STEP_SAMPLES = 10               # samples from the reference phase step on
STEP_STEPS = 5.0
COUNT_TOLERANCE = 1.5           # steps of P against the reference step
LOCK_WINDOW = 2.0               # |P| in lock, steps

FIRST_SAMPLE = SEED_CYCLE - 1
STEP_EDGE = FIRST_SAMPLE + LOCKED_SAMPLES
LAST_SAMPLE = STEP_EDGE + STEP_SAMPLES - 1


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


def rises(data, column, start, stop, slope="rise"):
    found = measure("edges", data, column, "mid", f"{start:g}", f"{stop:g}", slope)
    return [found[f"edge_{k + 1}"] for k in range(int(found["count"]))]


# FITTED OSCILLATOR

def model_parameters(context, found):
    """The model's parameter file for the settled band, from the band run at this corner and step.

    The tuning curve is the parabola through the three measured codes, written at every code of their
    span. Only range x1 runs, so ranges x3 and x9 carry 3 and 9 units and are never used. The sampler,
    alignment and retime instants and the code delays are the model's typed-in nominal values."""
    nominal = nominal_instants()
    low, high = min(found["points"]), max(found["points"])
    lines = ["reference_hz 250e6", f"word {found['band']} {found['word']}",
             "source tuning parabola through the loop bench's open-loop codes " + ", ".join(map(str, sorted(found["points"]))),
             "source instants typed-in nominal values, the buffer and clock delays from the band run"]
    lines += [f"band {found['band']} {code} {loop_deck.fitted(found['points'], code):.9g}" for code in range(low, high + 1)]
    lines += [f"unit {index} {found['unit_hz'] * multiple:.6g}" for index, multiple in enumerate((1, 3, 9))]
    lines += [f"unit_at_hz {found['first_hz']:.6g}", "unit_exponent 2"]
    lines += [f"sampler {node} {nominal['sampler_rising']:.6g} {nominal['sampler_falling']:.6g}" for node in range(9)]
    lines += [f"align {nominal['align']:.6g}", f"retime {nominal['retime']:.6g}",
              f"buffer_delay {found['buffer_s']:.6g}", f"clock_delay {found['clock_s']:.6g}",
              f"switch_delay {nominal['switch_delay']:.6g}", f"code_delay {nominal['code_delay']:.6g}",
              "vbp_step 0", "vbp_time_constant 0"]
    path = context.path("loop_parameters.txt")
    path.write_text("\n".join(lines) + "\n")
    return path


def nominal_instants():
    """The decision instants and delays of the model's nominal parameter set (model/parameters.cpp)."""
    return {"sampler_rising": 4e-12, "sampler_falling": 12e-12, "align": 8e-12, "retime": -1.5e-12,
            "switch_delay": 50e-12, "code_delay": 0.8e-9}


def band_run_timing(found):
    """Buffer delay, fref_s to clk_ref, and the ring's start from ring_en_b, all from the band run."""
    data = found["data"]
    hold = loop_deck.HOLD_END
    first = hold + loop_deck.RING_START
    last = first + loop_deck.MEASURE
    buffer = measure("phase", data, "xtop.n0", "clk_out", "mid", f"{first:g}", f"{last:g}")
    reference = rises(data, "fref_s", 0, loop_deck.REFERENCE_DELAY + 0.5e-9)
    clock = rises(data, "clk_ref", 0, loop_deck.REFERENCE_DELAY + 0.5e-9)
    release = rises(data, "ring_en_b", hold - 0.1e-9, hold + 0.2e-9, "fall")
    if len(reference) != 1 or len(clock) != 1 or len(release) != 1:
        raise BenchError("the band run shows no single first fref_s rise, clk_ref rise or ring release")

    # The ring's start, as the time its steady rises extrapolate back to
    ring = rises(data, "xtop.n0", release[0], last)
    period = 1 / found["first_hz"]
    steady = [(index, time) for index, time in enumerate(ring) if time >= first]
    if len(steady) < 4:
        raise BenchError("the band run has too few ring cycles after the start")
    origin = sum(time - index * period for index, time in steady) / len(steady)
    found.update(buffer_s=buffer["phase_signed_s"], clock_s=max(clock[0] - reference[0], 0.0),
                 fref_s0=reference[0], clk_ref0=clock[0], start_s=origin - release[0])
    note(f"band run: buffer {found['buffer_s'] * 1e12:.1f} ps, clk_ref {(clock[0] - reference[0]) * 1e12:+.1f} ps "
         f"from fref_s, first ring rise {found['start_s'] * 1e12:.1f} ps after ring_en_b")


def placement(found, integral):
    """Reference shift from edge RELEASE_CYCLE + 1 on that puts a clk_out rise on the seed's fref_s rise.

    The ring runs from its release to the seed at the integer part of the preset word with the centre
    loads, and its start delay scales with its period from the band run's start at the middle code."""
    period = 1 / loop_deck.fitted(found["points"], math.floor(integral))
    release = found["clk_ref0"] + RELEASE_CYCLE * loop_deck.REFERENCE_PERIOD + loop_deck.BRIDGE_DELAY
    origin = release + found["start_s"] * period * found["first_hz"]
    reference = found["fref_s0"] + FIRST_SAMPLE * loop_deck.REFERENCE_PERIOD
    return (origin + found["buffer_s"] - reference) % period


# TRANSISTOR RUN

def main(context):
    step_s = 1 / TARGET_HZ / 18
    bias = loop_deck.bias_point(context, loop_deck.SEARCH_CODES[1])
    max_step = loop_deck.MAX_STEP[context.corner]
    found = loop_deck.settled_band(context, TARGET_HZ, loop_deck.BAND_GUESS[context.corner], max_step, bias)
    band_run_timing(found)
    presets = logic_presets(found, step_s)
    note(f"presets at {context.corner}: " + ", ".join(f"{name} {value}" for name, value in presets.items())
         + f"; K {found['k_hz'] / 1e6:.3f} MHz, unit {found['unit_hz'] / 1e6:.3f} MHz")

    # SETTLING RUN
    parameters = model_parameters(context, found)
    start = {"fcw": FCW, "band": found["band"], "integral": presets["INTEGRAL_PRESET"] / 4096,
             "gain_i": presets["GAIN_I"] / 64, "gain_p": presets["GAIN_P"] / 64, "range": 0,
             "offset": presets["PHASE_OFFSET"] / OFFSET_UNITS_PER_STEP}
    arguments = [f"{name}={value}" for name, value in start.items()]
    settled = bench_model.run_model(context, parameters, "settle", *arguments,
                                    f"phase={SETTLE_START_STEPS}", f"cycles={SETTLE_CYCLES}")
    note(f"settling run: lock at cycle {settled['lock_cycle']:.0f} of {SETTLE_CYCLES}, I = {settled['integral']:.4f}, "
         f"mean P {settled['mean_phase_steps']:+.3f} steps, worst {settled['worst_phase_steps']:.3f} over the last 32")
    if not settled["locked"]:
        raise BenchError(f"the settling run did not hold lock over its last 32 of {SETTLE_CYCLES} cycles")
    presets.update(INTEGRAL_PRESET=round(settled["integral"] * 4096), TRACKING=1)

    # PLACEMENT AND RUN
    shift = placement(found, settled["integral"])
    note(f"reference shifted by {shift * 1e12:.1f} ps from edge {RELEASE_CYCLE + 1} on")
    held = loop_deck.setting(found["word"], math.floor(settled["integral"]))
    logic, mask = loop_deck.held_logic(context, presets, held)
    start_bias = loop_deck.held_state(context, "held_loop", held, bias)
    stop = (loop_deck.reference_edge(LAST_SAMPLE + 1, STEP_STEPS * step_s, STEP_EDGE, shift, RELEASE_CYCLE + 1)
            + loop_deck.REFERENCE_PERIOD / 2 + 0.3e-9)
    signals = ["ref_in", "fref_s", "clk_out", "clk_ref", "xtop.n0", "ring_en_b", "locked"] + [f"p{bit}" for bit in range(14)]
    body = "\n".join([
        loop_deck.source_lines(STEP_STEPS * step_s, LAST_SAMPLE + 4 - loop_deck.CLOSE_CYCLES, STEP_EDGE, shift,
                               RELEASE_CYCLE + 1, RESET_RELEASE),
        loop_deck.analog_top_lines(),
        loop_deck.initial_lines(context, start_bias),
        loop_deck.logic_lines(logic, mask=mask),
        # KLU takes 17% less CPU than the default solver on this deck (24 ns at tt, same iteration count).
        ".option klu",
        f".tran 2p {stop:g} 0 {max_step:g} uic",
        loop_deck.write_lines(signals),
    ])
    deck = context.write_deck("loop", body, include=loop_deck.INCLUDES)
    run = context.run_ngspice(deck, minutes=60)
    data = str(context.path("loop.txt"))

    phases, words = judge_run(data, shift, step_s)
    static = phases[:LOCKED_SAMPLES]
    in_lock = words[:LOCKED_SAMPLES]
    jump = words[LOCKED_SAMPLES] - words[LOCKED_SAMPLES - 1]
    pulled = words[-1] - words[LOCKED_SAMPLES]
    count_right = abs(jump + STEP_STEPS) <= COUNT_TOLERANCE
    correction_right = pulled >= 1.0 and abs(words[-1]) < abs(words[LOCKED_SAMPLES])
    in_window = max(abs(word) for word in in_lock) <= LOCK_WINDOW
    note("P after each sample: " + " ".join(f"{word:+.2f}" for word in words))
    note("clk_out after fref_s: " + " ".join(f"{phase * 1e12:+.1f}" for phase in phases) + " ps")
    note(f"in lock: |P| worst {max(abs(word) for word in in_lock):.3f} steps; step: P moved {jump:+.2f} steps "
         f"against {-STEP_STEPS:+.1f}; then {pulled:+.2f} steps over {STEP_SAMPLES - 1} cycles")

    # MODEL FROM THE SAME START
    # Each step response is taken from its own phase on the last sample before the step, so that the
    # comparison holds the proportional path and the latency, and the frequency each run had before.
    model = model_phases(context, parameters, start, settled, data, shift, step_s, words[0])
    before = LOCKED_SAMPLES - 1
    differences = [abs((a - phases[before]) - (b - model[before]))
                   for a, b in zip(phases[LOCKED_SAMPLES:], model[LOCKED_SAMPLES:])]
    note("model clk_out after fref_s: " + " ".join(f"{phase * 1e12:+.1f}" for phase in model) + " ps")

    emit("locked", 1 if in_window and count_right and correction_right else 0)
    emit("phase_error_ps", abs(sum(static) / len(static)) * 1e12)
    emit("model_error_pct", max(differences) / (STEP_STEPS * step_s) * 100)
    emit("settle_lock_cycle", settled["lock_cycle"])
    emit("settle_start_steps", SETTLE_START_STEPS)
    emit("lock_worst_steps", max(abs(word) for word in in_lock))
    emit("step_jump_steps", abs(jump))
    emit("step_pull_steps", pulled)
    emit("devices", loop_deck.device_count(run.log))
    emit("loop_cpu_seconds", run.cpu_seconds)
    emit("cpu_seconds", context.cpu_seconds)


def judge_run(data, shift, step_s):
    """clk_out after fref_s (s) and P (steps) for each sample from the seed's to the last, after checking
    that the ring was released and the seed taken on the planned clk_ref rises."""
    edge = lambda cycle: loop_deck.reference_edge(cycle, STEP_STEPS * step_s, STEP_EDGE, shift, RELEASE_CYCLE + 1)
    period = loop_deck.REFERENCE_PERIOD
    release = rises(data, "ring_en_b", 0, edge(LAST_SAMPLE + 1), "fall")
    if len(release) != 1 or not edge(RELEASE_CYCLE) < release[0] < edge(RELEASE_CYCLE) + 0.2e-9:
        raise BenchError(f"the ring was released at {[f'{t * 1e9:.3f}' for t in release]} ns, not just after "
                         f"clk_ref rise {RELEASE_CYCLE}")
    seed = rises(data, "locked", 0, edge(LAST_SAMPLE + 1))
    if not seed or not edge(SEED_CYCLE) < seed[0] < edge(SEED_CYCLE) + 0.2e-9:
        raise BenchError(f"the lock flag rose at {[f'{t * 1e9:.3f}' for t in seed]} ns, not at the seed on clk_ref rise {SEED_CYCLE}")
    if len(seed) != 1 or rises(data, "locked", seed[0], edge(LAST_SAMPLE + 1) + period / 2, "fall"):
        raise BenchError("the lock flag fell during the transistor run")

    start, stop = edge(FIRST_SAMPLE) - 0.2e-9, edge(LAST_SAMPLE) + 0.2e-9
    phase = measure("phase-cycles", data, "fref_s", "clk_out", "mid", f"{start:g}", f"{stop:g}")
    count = LAST_SAMPLE - FIRST_SAMPLE + 1
    if phase["cycles"] != count:
        raise BenchError(f"{phase['cycles']:.0f} fref_s rises with clk_out around them, not {count}")
    phases = [phase[f"error_{k + 1}"] for k in range(count)]

    start, stop = edge(FIRST_SAMPLE + 1), edge(LAST_SAMPLE + 1) + period / 2 + 0.1e-9
    found = measure("word", data, "clk_ref", "mid", f"{start:g}", f"{stop:g}", "4", *[f"p{bit}" for bit in range(14)])
    if found["samples"] != count:
        raise BenchError(f"P was read {found['samples']:.0f} times, not {count}")
    return phases, [found[f"word_{k + 1}"] for k in range(count)]


def model_phases(context, parameters, start, settled, data, shift, step_s, seed_steps):
    """clk_out after fref_s from the model, started with the transistor run's codes and its ring phase at
    the first fref_s rise after the release, with the same step on the same rise. The model's sampler
    instants are typed-in, so its phase offset is moved until its P at the seed is the transistor run's."""
    edge = lambda cycle: loop_deck.reference_edge(cycle, STEP_STEPS * step_s, STEP_EDGE, shift, RELEASE_CYCLE + 1)
    first = RELEASE_CYCLE + 1
    placed = measure("phase-cycles", data, "fref_s", "clk_out", "mid", f"{edge(first) - 0.2e-9:g}", f"{edge(first) + 0.2e-9:g}")
    if placed["cycles"] != 1:
        raise BenchError("no clk_out rise around the first fref_s rise after the release")
    period = 1 / TARGET_HZ
    phase_steps = 18 * (placed["error_1"] % period) / period
    offset = int(settled["released_cycle"]) - first
    begin = dict(start, integral=round(settled["integral"] * 4096) / 4096, tracking=1)
    for _ in range(2):
        fref, clk_out, steps = bench_model.step_response(context, parameters, begin, f"{phase_steps:.4f}", STEP_STEPS,
                                                         STEP_EDGE + offset, LAST_SAMPLE + offset + 2)
        moved = steps[SEED_CYCLE + offset] - seed_steps
        begin["offset"] = begin["offset"] + moved
    if abs(steps[SEED_CYCLE + offset] - seed_steps) > 0.5:
        raise BenchError(f"the model's P at the seed stays {steps[SEED_CYCLE + offset]:+.2f} steps against {seed_steps:+.2f}")
    phases = []
    for cycle in range(FIRST_SAMPLE, LAST_SAMPLE + 1):
        reference = fref[cycle + offset]
        following = min((time for time in clk_out if time >= reference), default=None)
        if following is None:
            raise BenchError("the model run has no clk_out rise after a compared fref_s rise")
        error = following - reference
        phases.append(error - period if error > period / 2 else error)
    return phases
