"""The loop at FCW 12 by the two-run scheme: the model, fitted from open-loop runs of the transistor deck and
fed the decision instants measured at the corner, makes the product's cold start with phase alignment, then
the transistor deck, preloaded with that state, holds lock and takes a reference phase step, and the model
runs again from the same start for comparison."""
import math
import os
import shutil
import subprocess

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
# EDGE_ROTATE puts the wrap of e on that count step. The phase offset from these is only the estimate
# that the 48-cycle loop starts from.
E_TO_N0_STEPS = 7.5
RETIME_LEAD = 6e-12             # a ckv fall up to this long before fref_s still decides ckr (retime bench, tt)

# TRANSISTOR RUN
# Reset is released before the first reference edge, so the synchroniser lets the ring go on the third
# clk_ref rise and the seed follows LATENCY + 2 rises later. P after clk_ref rise k comes from the
# sample of fref_s rise k - 1.
RESET_RELEASE = loop_deck.EARLY_RESET
RELEASE_CYCLE = loop_deck.RING_RELEASE_CYCLE
SEED_CYCLE = RELEASE_CYCLE + 4
LOCKED_SAMPLES = 15             # samples in lock from the seed's on
# The ring runs on the preset's integer code until the seed's codes arrive, which the fifth sample from the
# seed's on is the first to show, and the proportional kick of a start two steps off settles over two more
# (model and transistors at ss), so the static phase error is judged after them.
OPEN_SAMPLES = 7
DRIFT_BOUND = 3e-12             # judged samples: mean of the second half less the first, at most
STEP_SAMPLES = 10               # samples from the reference phase step on
STEP_STEPS = 5.0
COUNT_TOLERANCE = 1.5           # steps of P against the reference step
LOCK_WINDOW = 2.0               # |P| in lock, steps

FIRST_SAMPLE = SEED_CYCLE - 1
STEP_EDGE = FIRST_SAMPLE + LOCKED_SAMPLES
LAST_SAMPLE = STEP_EDGE + STEP_SAMPLES - 1


def logic_presets(found, step_s):
    """Cosim parameters from the band run: codes for 3.0 GHz, gain trims, e wrap and an estimated offset."""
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


# MODEL CORE AT THE DECK'S ROTATION

def build_model(context, rotate):
    """caiven_model on a core built with EDGE_ROTATE rotate in this run's own folder, and its build's CPU time (s).

    The folder is emptied first because the core's build depends on the RTL's time stamps only, so a core
    of another rotation left by an earlier run would be kept."""
    folder = context.path("model")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    program = folder / "caiven_model"
    command = ["make", "--no-print-directory", "-C", str(bench_model.ROOT), "-f", "mk/model.mk",
               f"MODEL_BUILD={folder}", f"MODEL_EDGE_ROTATE={rotate}", str(program)]
    with open(folder / "build.log", "wb") as log:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    context._add_cpu(cpu)
    if os.waitstatus_to_exitcode(status) != 0 or not program.is_file():
        raise BenchError(f"the model with EDGE_ROTATE {rotate} did not build; see {folder / 'build.log'}")
    note(f"model core with EDGE_ROTATE {rotate}: {cpu:.1f} s CPU to build")
    return program, cpu


# RETIME INSTANT
# ckr is decided by the first ckv fall that sees fref_s high, so the clk_out rise that closes the count is
# about half a DCO period before fref_s, outside the span of the model bench's decision runs. This search
# runs around the half period itself, with fref_s late enough that the retime flops have run a whole
# clk_out cycle before the fall tried. The model bench takes it from here.

RETIME_REFERENCE_EDGE = 0.9e-9
RETIME_STOP = 1.9e-9
RETIME_SEARCH = 60e-12
RETIME_ITERATIONS = 8


def retime_deck(context, name, period, ckv_delay):
    lines = bench_model.reference_lines(context, RETIME_REFERENCE_EDGE)
    lines += ["xretime ref_in clk_out fref_s ckr clk_ref vdd 0 ref_retime",
              *bench_model.buffer_lines(context.vdd, ckv_delay, period, "ckv_node", lambda net, delay: [
                  f"V{net} {net}_source 0 pulse(0 {context.vdd:.6g} {delay:.6g} 10p 10p {0.5 * period - 10e-12:.6g} {period:.6g})",
                  f"R{net} {net}_source {net} 1k", f"C{net} {net} 0 {{wire_cap*wire_scale}}"]),
              f"Ctile clk_out 0 {bench_model.TILE_LOAD * context.param('cap_scale'):.4g}", "Cclk_ref clk_ref 0 {wire_cap}"]
    lines += [line.replace(" ckv ", " clk_out ") for line in bench_model.gate_loads("phase_counter", "ckv", "counter_clock")]
    lines += bench_model.gate_loads("phase_counter", "ckr", "counter_capture")
    for flop in range(9):
        lines += [line.replace(" clk ", " fref_s ") for line in bench_model.gate_loads("sample_flop", "clk", f"sampler{flop}_clock")]
    control = [".control", "set wr_singlescale", f"tran 1p {RETIME_STOP:.4g} 0 2p uic",
               f"wrdata {name}.txt v(fref_s) v(clk_out) v(ckr)", ".endc"]
    return context.write_deck(name, "\n".join(lines + control))


def retime_instant(context, period):
    """The earliest clk_out rise, from the fref_s rise (s), whose count ckr still takes: the model's retime."""
    def trial(name, ckv_delay):
        context.run_ngspice(retime_deck(context, name, period, ckv_delay), minutes=20)
        wave = context.path(f"{name}.txt")
        fref = bench_model.rises(context, wave, 1, 0.1e-9, RETIME_STOP)
        clock = bench_model.rises(context, wave, 2, 0.0, RETIME_STOP)
        if len(fref) != 1:
            raise BenchError(f"retime run {name}: fref_s did not rise exactly once")
        ckr = bench_model.rises(context, wave, 3, fref[0], RETIME_STOP)
        if not ckr or len(clock) < 3:
            raise BenchError(f"retime run {name}: no ckr after fref_s, or too few clk_out rises")
        return fref[0], clock, ckr[0]

    # Probe: fref_s, and what the buffer adds to the ckv source
    start = 0.1e-9
    fref, clock, _ = trial("loop_retime_probe", start)
    offset = min(clock, key=lambda time: abs(time - start - period)) - (start + period)

    def decides(name, instant):
        """Whether the clk_out rise placed at instant after fref_s closes the count that ckr takes."""
        delay = fref + instant - offset - period
        _, clock, ckr = trial(name, delay)
        placed = min(clock, key=lambda time: abs(time - fref - instant))
        earlier = [time for time in clock if time <= ckr - 0.5 * period]
        if not earlier:
            raise BenchError(f"retime run {name}: no clk_out rise half a period before ckr")
        return max(earlier) == placed

    low = -0.5 * period - RETIME_SEARCH
    high = -0.5 * period + RETIME_SEARCH
    if decides("loop_retime_low", low) or not decides("loop_retime_high", high):
        raise BenchError(f"the retime decision lies outside {low * 1e12:.1f} to {high * 1e12:.1f} ps from fref_s")
    for iteration in range(RETIME_ITERATIONS):
        middle = 0.5 * (low + high)
        if decides(f"loop_retime_{iteration}", middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# INSTANTS AT THE CORNER

def corner_instants(context, found):
    """Sampler, retime and alignment decision instants at this corner, from block runs at the settled band.

    The sampler instants come from the model bench's geometry and decision runs, and the retime instant
    from this bench's own search. The alignment instant comes from the analog top's own alignment path,
    whose matched delay the model bench's bare flop lacks."""
    code = min(127, max(0, round(found["integral"])))
    # The decision decks run one at a time, as the rest of this bench does: its three corners run side by
    # side, and each run of the loop deck holds a core.
    bench_model.WORKERS = 1
    vbp, levels = bench_model.weight_levels(context, [code])
    hz = loop_deck.fitted(found["points"], code)
    shape = bench_model.geometry(context, found["word"], code, hz, vbp, levels)
    instants = bench_model.decisions(context, shape)
    retime = retime_instant(context, shape["period"])
    align = loop_deck.alignment_instant(context)
    note("sampler decisions (ps): " + " ".join(f"{value * 1e12:.1f}" for value in instants[:-1])
         + f"; retime {retime * 1e12:.1f}; alignment path {align * 1e12:.1f} (bare flop {instants[-1] * 1e12:.1f})")
    return {"samplers": instants[:-1], "retime": retime, "align": align, "crossings": shape["crossings"]}


# FITTED MODEL

def model_parameters(context, found, instants):
    """The model's parameter file: the band run's parabola for the settled band with the residual of the
    codes near the target, written at every code of its span, and the decision instants measured at this
    corner.

    Band search in the model's cold start needs every band. The others take the settled band's curve
    scaled by the band table's typical ratios, so only the search sees them. Only range x1 runs, so
    ranges x3 and x9 carry 3 and 9 units. The code delays are the model's typed-in nominal values."""
    typical = bench_model.band_table.read_frequencies(bench_model.ROOT / "rtl" / "band_table.sv")
    words = bench_model.band_table.read_table(bench_model.ROOT / "rtl" / "band_table.sv")
    if None in typical or words[found["band"]] != found["word"]:
        raise BenchError("the band table gives no typical frequency for a band, or another word for the settled band")
    low, high = min(found["points"]), max(found["points"])
    lines = ["reference_hz 250e6",
             "source tuning parabola through the loop bench's open-loop codes " + ", ".join(map(str, loop_deck.SEARCH_CODES))
             + " with the residual of codes " + ", ".join(str(code) for code in sorted(found["points"])
                                                   if code not in loop_deck.SEARCH_CODES)
             + "; other bands scaled from it by the band table's typical ratios",
             "source instants sampler, retime and alignment path measured at the corner; buffer and clock delays from the band run"]
    for band in range(32):
        scale = typical[band] / typical[found["band"]]
        lines.append(f"word {band} {words[band]}")
        lines += [f"band {band} {code} {loop_deck.fitted(found['points'], code) * scale:.9g}" for code in range(low, high + 1)]
    lines += [f"unit {index} {found['unit_hz'] * multiple:.6g}" for index, multiple in enumerate((1, 3, 9))]
    lines += [f"unit_at_hz {found['first_hz']:.6g}", "unit_exponent 2"]
    samplers = instants["samplers"]
    for node in range(9):
        rising, falling = instants["crossings"][node]
        lines.append(f"crossing {node} {rising:.6f} {falling:.6f}")
        lines.append(f"sampler {node} {samplers[2 * node]:.6g} {samplers[2 * node + 1]:.6g}")
    lines += [f"align {instants['align']:.6g}", f"retime {instants['retime']:.6g}",
              f"buffer_delay {found['buffer_s']:.6g}", f"clock_delay {found['clock_s']:.6g}",
              f"switch_delay {bench_model.SWITCH_DELAY_S:.6g}", f"code_delay {bench_model.CODE_DELAY_S:.6g}",
              "vbp_step 0", "vbp_time_constant 0"]
    path = context.path("loop_parameters.txt")
    path.write_text("\n".join(lines) + "\n")
    return path


def band_run_timing(found):
    """Buffer delay and fref_s to clk_ref, from the band run."""
    data = found["data"]
    first = loop_deck.HOLD_END + loop_deck.RELEASE_SETTLE
    buffer = measure("phase", data, "xtop.n0", "clk_out", "mid", f"{first:g}", f"{first + loop_deck.MEASURE:g}")
    early = loop_deck.REFERENCE_DELAY + 0.5e-9
    reference = rises(data, "fref_s", 0, early)
    clock = rises(data, "clk_ref", 0, early)
    if len(reference) != 1 or len(clock) != 1:
        raise BenchError("the band run shows no single first fref_s or clk_ref rise")
    found.update(buffer_s=buffer["phase_signed_s"], clock_s=max(clock[0] - reference[0], 0.0))
    note(f"band run: buffer {found['buffer_s'] * 1e12:.1f} ps, clk_ref {(clock[0] - reference[0]) * 1e12:+.1f} ps from fref_s")


# START OF THE TRANSISTOR RUN
# The deck starts where the model's own override start, from the cold start's codes and offset, holds clk_out
# nearest the cold start's lock point once the seed's codes drive the ring. The ring runs on the preset's
# integer code until then, so that start lies a few picoseconds a cycle away from the lock point.

def phases_after(fref, clk_out, period):
    """Time from each fref_s rise to the next clk_out rise (s), taken within half a period of zero."""
    phases = []
    for reference in fref:
        following = next((time for time in clk_out if time >= reference), None)
        if following is None:
            raise BenchError("a run has no clk_out rise after a compared fref_s rise")
        error = following - reference
        phases.append(error - period if error > period / 2 else error)
    return phases


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def best_start(trials, lock_point, period):
    """Index of the trial whose samples in lock after the open ones stay nearest lock_point (rms)."""
    if not trials or any(len(trial) <= OPEN_SAMPLES for trial in trials):
        raise BenchError("the model's start trials hold no sample after the open ones")
    scores = [sum(wrapped(phase - lock_point, period) ** 2 for phase in trial[OPEN_SAMPLES:]) for trial in trials]
    return min(range(len(trials)), key=scores.__getitem__)


def placement(rises, fref, target, period):
    """Shift of the reference from edge RELEASE_CYCLE + 1 on that puts a clk_out rise target after the fref_s
    rise of the first sample, from the clk_out rises and that fref_s rise of a run without the shift."""
    following = [time for time in rises if time >= fref + target]
    if not following or following[0] - fref - target >= period * 1.05:
        raise BenchError("the run before the seed shows no clk_out rise within a period after the planned one")
    return following[0] - fref - target


# STEP RESPONSE AGREEMENT

def agreement(transistor, model, before, step):
    """Largest difference between two step responses as a share of the model's own correction (%).

    Each response is taken from its own phase on sample before; the samples after it are compared. A
    reference step that comes later by step moves clk_out after fref_s by -step in a loop that does not
    correct, so the model's correction at a sample is its response plus step."""
    if len(transistor) != len(model) or not 0 <= before < len(model) - 1:
        raise BenchError("the step responses to compare differ in length or have no sample after the step")
    responses = [(a - transistor[before], b - model[before]) for a, b in zip(transistor[before + 1:], model[before + 1:])]
    correction = max(abs(b + step) for _, b in responses)
    if correction <= 0.05 * step:
        raise BenchError(f"the model corrects only {correction * 1e12:.2f} ps of the step, too little to compare against")
    return max(abs(a - b) for a, b in responses) / correction * 100


# TRANSISTOR RUN

def main(context):
    step_s = 1 / TARGET_HZ / 18
    bias = loop_deck.bias_point(context, loop_deck.SEARCH_CODES[1])
    max_step = loop_deck.MAX_STEP[context.corner]
    found = loop_deck.settled_band(context, TARGET_HZ, loop_deck.BAND_GUESS[context.corner], max_step, bias)
    band_run_timing(found)
    found = loop_deck.refine_near_target(context, found, max_step, bias)
    if found["unit_hz"] <= 0 or found["k_hz"] <= 0:
        raise BenchError(f"the band run gives a unit of {found['unit_hz'] / 1e6:.3f} MHz and K of "
                         f"{found['k_hz'] / 1e6:.3f} MHz: more loads or a higher code must slow or speed the ring")
    presets = logic_presets(found, step_s)
    note(f"band run presets at {context.corner}: " + ", ".join(f"{name} {value}" for name, value in presets.items())
         + f"; K {found['k_hz'] / 1e6:.3f} MHz, unit {found['unit_hz'] / 1e6:.3f} MHz")

    # COLD START OF THE MODEL
    # Every model run of this bench takes the core built here, because the model's reading of the ring
    # phase depends on the rotation by more than a shift of the offset.
    bench_model.MODEL, build_cpu = build_model(context, presets["EDGE_ROTATE"])
    instants = corner_instants(context, found)
    parameters = model_parameters(context, found, instants)
    gains = {"gain_i": presets["GAIN_I"] / 64, "gain_p": presets["GAIN_P"] / 64}
    aligned = bench_model.run_model(context, parameters, "aligned", f"fcw={FCW}",
                                    *[f"{name}={value}" for name, value in gains.items()])
    note(f"model cold start: lock at cycle {aligned['lock_cycle']:.0f}, band {aligned['band']:.0f}, range "
         f"{aligned['range']:.0f}, I = {aligned['integral']:.4f}, clk_out {aligned['phase_ps']:+.2f} ps after fref_s "
         f"({aligned['phase_rms_ps']:.2f} ps rms); override offset {aligned['offset_steps']:+.4f} steps holds "
         f"{aligned['override_phase_ps']:+.2f} ps")
    if aligned["band"] != found["band"] or aligned["range"] != 0:
        raise BenchError(f"the model's cold start settled in band {aligned['band']:.0f}, range {aligned['range']:.0f}, "
                         f"not in the band run's band {found['band']} at range x1")
    presets.update(INTEGRAL_PRESET=round(aligned["integral"] * 4096),
                   PHASE_OFFSET=round(aligned["offset_steps"] * OFFSET_UNITS_PER_STEP),
                   TRACKING=1)

    # START FROM THE MODEL
    held = loop_deck.setting(found["word"], math.floor(aligned["integral"]))
    logic, mask = loop_deck.held_logic(context, presets, held)
    start_bias = loop_deck.held_state(context, "held_loop", held, bias)
    start = dict(fcw=FCW, band=found["band"], integral=presets["INTEGRAL_PRESET"] / 4096, range=0,
                 offset=aligned["offset_steps"], tracking=1, **gains)
    offset = model_offset(context, parameters, start)
    lock_point = aligned["override_phase_ps"] * 1e-12
    trials = [model_samples(context, parameters, start, offset, index / 4)[0][:LOCKED_SAMPLES] for index in range(72)]
    planned = trials[best_start(trials, lock_point, 1 / TARGET_HZ)]
    note("model start: clk_out after fref_s " + " ".join(f"{phase * 1e12:+.1f}" for phase in planned)
         + f" ps over the samples in lock, for the override start's lock point {lock_point * 1e12:+.2f} ps")
    rises_before, fref_first = run_before_seed(context, logic, mask, start_bias, max_step)
    shift = placement(rises_before, fref_first, planned[0], 1 / TARGET_HZ)
    note(f"reference shifted by {shift * 1e12:.1f} ps from edge {RELEASE_CYCLE + 1} on, for clk_out "
         f"{planned[0] * 1e12:+.1f} ps after the seed's fref_s rise")

    # TRANSISTOR RUN
    edge = lambda cycle: loop_deck.reference_edge(cycle, STEP_STEPS * step_s, STEP_EDGE, shift, RELEASE_CYCLE + 1)
    stop = edge(LAST_SAMPLE + 1) + loop_deck.REFERENCE_PERIOD / 2 + 0.3e-9
    signals = ["ref_in", "fref_s", "clk_out", "clk_ref", "xtop.n0", "ring_en_b", "locked"] + [f"p{bit}" for bit in range(14)]
    body = loop_body(context, logic, mask, start_bias, max_step, stop, STEP_STEPS * step_s, shift, signals)
    deck = context.write_deck("loop", body, include=loop_deck.INCLUDES)
    run = context.run_ngspice(deck, minutes=60)
    data = str(context.path("loop.txt"))
    devices = loop_deck.device_count(run.log)
    note(f"transistor run: {devices} devices, {run.cpu_seconds:.0f} s CPU")

    phases, words = judge_run(data, edge)
    in_lock = words[:LOCKED_SAMPLES]
    jump = words[LOCKED_SAMPLES] - words[LOCKED_SAMPLES - 1]
    pulled = words[-1] - words[LOCKED_SAMPLES]
    count_right = abs(jump + STEP_STEPS) <= COUNT_TOLERANCE
    correction_right = pulled >= 1.0 and abs(words[-1]) < abs(words[LOCKED_SAMPLES])
    in_window = max(abs(word) for word in in_lock) <= LOCK_WINDOW
    static, drift = settled_phase(phases)
    note("P after each sample: " + " ".join(f"{word:+.2f}" for word in words))
    note("clk_out after fref_s: " + " ".join(f"{phase * 1e12:+.1f}" for phase in phases) + " ps")
    note(f"in lock: |P| worst {max(abs(word) for word in in_lock):.3f} steps; first sample {phases[0] * 1e12:+.1f} ps "
         f"against {planned[0] * 1e12:+.1f} planned; samples {OPEN_SAMPLES + 1} to {LOCKED_SAMPLES} mean "
         f"{static * 1e12:+.2f} ps, drift {drift * 1e12:+.2f} ps; step: P moved {jump:+.2f} steps against "
         f"{-STEP_STEPS:+.1f}, then {pulled:+.2f} steps over {STEP_SAMPLES - 1} cycles")

    # MODEL FROM THE SAME START
    model, model_seed = model_phases(context, parameters, start, offset, phases[0])
    note("model clk_out after fref_s: " + " ".join(f"{phase * 1e12:+.1f}" for phase in model)
         + f" ps; P at the seed {model_seed:+.2f} steps in the model, {words[0]:+.2f} on transistors")

    emit("locked", 1 if in_window and count_right and correction_right else 0)
    emit("model_error_pct", agreement(phases, model, LOCKED_SAMPLES - 1, STEP_STEPS * step_s))
    emit("lock_drift_ps", abs(drift) * 1e12)
    emit("start_miss_ps", abs(phases[0] - planned[0]) * 1e12)
    emit("cold_lock_cycle", aligned["lock_cycle"])
    emit("model_phase_ps", aligned["phase_ps"])
    emit("lock_worst_steps", max(abs(word) for word in in_lock))
    emit("step_jump_steps", abs(jump))
    emit("step_pull_steps", pulled)
    emit("devices", devices)
    emit("loop_cpu_seconds", run.cpu_seconds)
    emit("model_build_cpu_seconds", build_cpu)
    emit("cpu_seconds", context.cpu_seconds)
    # A deck that still moves leaves no static phase error to judge. The figure is left out, so that
    # signoff fails the row as unmeasured, while lock and the agreement keep their own figures.
    if abs(drift) > DRIFT_BOUND:
        note(f"clk_out moved {drift * 1e12:+.2f} ps between the halves of samples {OPEN_SAMPLES + 1} to "
             f"{LOCKED_SAMPLES} in lock, over the {DRIFT_BOUND * 1e12:.0f} ps bound, so phase_error_ps is not "
             "printed")
        return
    emit("phase_error_ps", abs(static) * 1e12)


def settled_phase(phases):
    """Mean clk_out after fref_s over the judged samples in lock, those after the open ones, and their drift:
    the mean of the second half less that of the first (s)."""
    judged = phases[OPEN_SAMPLES:LOCKED_SAMPLES]
    if len(phases) < LOCKED_SAMPLES or len(judged) < 4:
        raise BenchError(f"{len(phases)} samples hold too few in lock after the {OPEN_SAMPLES} open ones")
    half = len(judged) // 2
    drift = sum(judged[-half:]) / half - sum(judged[:half]) / half
    return sum(judged) / len(judged), drift


def loop_body(context, logic, mask, start_bias, max_step, stop, step, shift, signals, name="loop.txt"):
    """The transistor deck from the held state, with the reference shifted from edge RELEASE_CYCLE + 1 on and
    stepped on STEP_EDGE."""
    return "\n".join([
        loop_deck.source_lines(step, LAST_SAMPLE + 4 - loop_deck.CLOSE_CYCLES, STEP_EDGE, shift,
                               RELEASE_CYCLE + 1, RESET_RELEASE),
        loop_deck.analog_top_lines(),
        loop_deck.initial_lines(context, start_bias),
        loop_deck.logic_lines(logic, mask=mask),
        # KLU takes 17% less CPU than the default solver on this deck (24 ns at tt, same iteration count).
        ".option klu",
        f".tran 2p {stop:g} 0 {max_step:g} uic",
        loop_deck.write_lines(signals, name),
    ])


def run_before_seed(context, logic, mask, start_bias, max_step):
    """clk_out rises around the first sample and that sample's fref_s rise (s), from the transistor deck
    without the shift up to just after it. The ring runs on the preset's codes there, as in the loop run."""
    fref = loop_deck.reference_edge(FIRST_SAMPLE)
    stop = fref + 0.7e-9
    body = loop_body(context, logic, mask, start_bias, max_step, stop, 0.0, 0.0, ["fref_s", "clk_out", "ring_en_b"],
                     "before_seed.txt")
    run = context.run_ngspice(context.write_deck("before_seed", body, include=loop_deck.INCLUDES), minutes=20)
    note(f"run before the seed: {run.cpu_seconds:.0f} s CPU")
    data = str(context.path("before_seed.txt"))
    reference = rises(data, "fref_s", fref - 0.2e-9, fref + 0.2e-9)
    if len(reference) != 1:
        raise BenchError("the run before the seed shows no single fref_s rise at the first sample")
    return rises(data, "clk_out", fref - 0.5e-9, stop), reference[0]


def judge_run(data, edge):
    """clk_out after fref_s (s) and P (steps) for each sample from the seed's to the last, after checking
    that the ring was released and the seed taken on the planned clk_ref rises."""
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


def model_offset(context, parameters, start):
    """The model's cycle of the first fref_s rise after the release, less the deck's."""
    arguments = [f"{name}={value}" for name, value in start.items() if name != "tracking"]
    released = bench_model.run_model(context, parameters, "settle", *arguments, "phase=0", "cycles=64")
    return int(released["released_cycle"]) - (RELEASE_CYCLE + 1)


def model_samples(context, parameters, start, offset, phase_steps, step_steps=0.0):
    """clk_out after fref_s at every sample from the seed's to the last (s) and P at the seed, from the model
    with clk_out phase_steps after the first fref_s rise after the release and the deck's reference step."""
    fref, clk_out, steps = bench_model.step_response(context, parameters, start, f"{phase_steps:.4f}", step_steps,
                                                     STEP_EDGE + offset, LAST_SAMPLE + offset + 2)
    if len(fref) <= LAST_SAMPLE + offset:
        raise BenchError("the model run ends before the last sample")
    samples = fref[FIRST_SAMPLE + offset:LAST_SAMPLE + offset + 1]
    return phases_after(samples, clk_out, 1 / TARGET_HZ), steps[SEED_CYCLE + offset]


def model_phases(context, parameters, start, offset, first):
    """clk_out after fref_s from the model, started from the transistor run's state with clk_out first after
    the fref_s rise of the first sample, with the same step on the same rise, and the model's P at the seed.

    The ring runs open on the preset's code up to that sample, so the phase at the release follows from a
    run placed at zero."""
    period = 1 / TARGET_HZ
    probe, _ = model_samples(context, parameters, start, offset, 0.0)
    phase_steps = 18 * ((first - probe[0]) % period) / period
    return model_samples(context, parameters, start, offset, phase_steps, STEP_STEPS)
