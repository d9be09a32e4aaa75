import random
import re
import sys
from pathlib import Path

import bench_dco
import spicerun
from spicerun import BenchError, emit, measure, note, parallel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import band_table  # noqa: E402

TARGET_HZ = 3.0e9
FREQUENCY_TOLERANCE = 0.05        # mismatch alone moved seed 1 to 2.897 GHz at tt
SEEDS = range(1, 9)
SIGMA_ONE_FIN = 0.020           # V, threshold sigma of a one-fin device
PROPS = 7                       # proportional units on, the middle of the fifteen
CODES = 128

RELEASE_S = 100e-12
FIRST_EDGE_S = 550e-12          # ring settled, a period and a half after release
PRIOR_STOP_S = 2.0e-9
STEP_S = 2e-12
SOURCE_EDGE_S = 20e-12
CLOCK_HIGH_S = 75e-12           # fref_s high, sampler deciding
EDGE_SPACING_S = 160e-12        # from one fref_s edge to the next, 85 ps of track after each decision
TILE_LOAD_F = 20e-15
PERIOD_MARGIN_S = 400e-12       # an n0 rise after the last edge, which its phase needs

# TRANSITION SEARCH
WINDOW_S = 3.5e-12              # half width of the first bracket around the expected transition
FINAL_WIDTH_S = 1.5e-12         # the transition is taken at the middle, within 0.75 ps
WANDER_S = 1.5e-12              # how far a decision moves from edge to edge with the kicks before it
MAX_ROUNDS = 14                 # seed 2 at tt still had 4 brackets open after 10
SAMPLING_LEAD_S = 2.5e-12       # the switches open this long before fref_s reaches mid-supply

BUSES = (("cap", 8), ("wint", 7), ("wmain", 7), ("prop", 15))


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


# OPERATING POINT

def find_codes(context):
    """Band and integral code nearest 3.0 GHz at this corner, from the dco bench's ring runs."""
    words = band_table.read_table(ROOT / "rtl" / "band_table.sv")
    typical = band_table.read_frequencies(ROOT / "rtl" / "band_table.sv")
    speed = bench_dco.CORNER_SPEED.get(context.corner, 1.0)
    band = min(range(len(words)), key=lambda index: abs(typical[index] * speed - TARGET_HZ))
    middle = CODES // 2

    def run(index, codes):
        return bench_dco.run_band(context, index, words[index], typical[index], codes)

    # The band whose middle code lies nearest 3.0 GHz, among those that bracket it, keeps I near mid-range.
    tried = {}
    for _ in range(6):
        if band not in tried:
            tried[band] = run(band, [0, middle, CODES - 1])
            note(f"band {band}: {tried[band][0] / 1e9:.4f} {tried[band][middle] / 1e9:.4f} "
                 f"{tried[band][CODES - 1] / 1e9:.4f} GHz")
        step = 1 if tried[band][middle] < TARGET_HZ else -1
        if not 0 <= band + step < len(words) or band + step in tried:
            break
        band += step
    bracketing = [item for item in tried if tried[item][0] <= TARGET_HZ <= tried[item][CODES - 1]]
    if not bracketing:
        raise BenchError(f"no band reaches 3.0 GHz at corner {context.corner} (tried {sorted(tried)})")
    band = min(bracketing, key=lambda item: abs(tried[item][middle] - TARGET_HZ))
    frequencies = dict(tried[band])

    # Two passes of linear interpolation in I, the second between the codes that bracket the target.
    low, high = (0, middle) if frequencies[middle] >= TARGET_HZ else (middle, CODES - 1)
    for _ in range(2):
        span = frequencies[high] - frequencies[low]
        code = low + round((TARGET_HZ - frequencies[low]) / span * (high - low)) if span > 0 else low
        code = min(max(code, 0), CODES - 1)
        if code in (low, high):
            break
        frequencies.update(run(band, [code]))
        low, high = (low, code) if frequencies[code] >= TARGET_HZ else (code, high)
    code = min((low, high), key=lambda item: abs(frequencies[item] - TARGET_HZ))
    note(f"band {band} (cap word {words[band]}), I = {code}: {frequencies[code] / 1e9:.4f} GHz in the dco bench's deck")
    return band, words[band], code


# MISMATCH

def subcircuits(paths):
    """{name: (ports, body lines)} from SPICE files, continuation lines joined."""
    found = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = [w for w in words[2:] if "=" not in w], []
            elif keyword == ".ends":
                current = None
            elif current:
                found[current][1].append(line.split("$")[0])
    return found


def devices(cells, instances, prefix=""):
    """(ngspice path, nfin) of every kit device under the given (instance, subcircuit) pairs."""
    result = []
    for instance, cell in instances:
        if cell not in cells:
            raise BenchError(f"subcircuit {cell} of {instance} is not in the netlist")
        for line in cells[cell][1]:
            words = line.split()
            name = words[0].lower()
            if name.startswith("n"):
                match = re.search(r"\bnfin=(\d+)", line)
                if not match:
                    raise BenchError(f"device {name} in {cell} has no literal nfin")
                result.append((f"{prefix}{instance}.{name}", int(match[1])))
            elif name.startswith("x"):
                inner = [word.lower() for word in words[1:] if "=" not in word][-1]
                result += devices(cells, [(name, inner)], f"{prefix}{instance}.")
    return result


def mismatch_lines(device_list, seed):
    """alter lines that give every device a threshold offset of sigma 20 mV/sqrt(nfin), fixed by the seed."""
    draw = random.Random(seed)
    lines = []
    for path, fins in sorted(device_list):
        shift = draw.gauss(0.0, SIGMA_ONE_FIN / fins ** 0.5)
        lines.append(f"alter @n.{path}[delvtrand]={shift:.6e}")
    return lines


# DECK

def instances():
    """The IP blocks of the deck, as (instance, subcircuit); the bench's own reference driver is left out."""
    blocks = [("xbias", "bias_mirror"), ("xdac_int", "weight_dac"), ("xdac_main", "weight_dac"),
              ("xring", "dco_ring"), ("xsampler", "tdc_sampler"), ("xbuffer", "out_buffer"),
              ("xretime", "ref_retime"), ("xdrive_ring_en", "logic_driver"), ("xdrive_range0", "logic_driver"),
              ("xdrive_range1", "logic_driver"), ("xdrive_bypass", "logic_driver")]
    for name, width in BUSES:
        blocks += [(f"xdrive_{name}{bit}", "logic_driver") for bit in range(width)]
    return blocks


def deck_body(context, word, integral, edges, stop, mismatch):
    levels = {"cap": word, "wint": integral, "wmain": CODES - 1 - integral, "prop": (1 << PROPS) - 1}
    lines = ["Vsupply vdd 0 {vdd}", "", "* CODES", "* Each bit leaves the logic inverted and passes one logic_driver."]
    for name, width in BUSES:
        for bit in range(width):
            inverted = not (levels[name] >> bit) & 1
            lines.append(f"V{name}_b{bit} {name}_b{bit} 0 {'{vdd}' if inverted else '0'}")
            lines.append(f"xdrive_{name}{bit} {name}_b{bit} {name}{bit} vdd 0 logic_driver")
            lines.append(f"Cwire_{name}{bit} {name}{bit} 0 {{wire_cap}}")
    lines.append(f"Vring_en_b ring_en_b 0 pwl(0 {{vdd}} {RELEASE_S:.4g} {{vdd}} {RELEASE_S + 10e-12:.4g} 0)")
    lines.append("xdrive_ring_en ring_en_b ring_en vdd 0 logic_driver")
    lines.append("Cwire_ring_en ring_en 0 {wire_cap}")
    # One unit capacitor behind each proportional switch, and the vbp filter bypass open as in closed loop.
    for name in ("range0", "range1", "bypass"):
        lines += [f"V{name}_b {name}_b 0 {{vdd}}", f"xdrive_{name} {name}_b {name} vdd 0 logic_driver",
                  f"Cwire_{name} {name} 0 {{wire_cap}}"]

    caps, props, weights = nodes("cap", 8), nodes("prop", 15), (nodes("wint", 7), nodes("wmain", 7))
    lines += ["", "* BIAS AND WEIGHTS", "xbias vbp vtop vfloor bypass vdd 0 bias_mirror",
              f"xdac_int {weights[0]} vtop vfloor vw_int vdd 0 weight_dac",
              f"xdac_main {weights[1]} vtop vfloor vw_main vdd 0 weight_dac"]
    lines += [f"Cwire_{net} {net} 0 {{wire_cap}}" for net in ("vbp", "vtop", "vfloor", "vw_int", "vw_main")]

    ring, states = nodes("n", 9), nodes("state", 9)
    lines += ["", "* RING, SAMPLER AND BUFFER",
              f"xring {ring} {caps} {props} range0 range1 ring_en vbp vw_main vw_int vdd 0 dco_ring",
              f"xsampler {ring} fref_s {states} vdd 0 tdc_sampler",
              "xbuffer n0 clk_out vdd 0 out_buffer",
              "xretime ref_in clk_out fref_s ckr clk_ref vdd 0 ref_retime",
              f"Ctile clk_out 0 {TILE_LOAD_F:g}",
              "Cwire_fref_s fref_s 0 {wire_cap*wire_scale}"]
    lines += [f"Cstate{bit} state{bit} 0 1f" for bit in range(9)]
    lines += ["Cckr ckr 0 1f", "Cclk_ref clk_ref 0 1f"]

    # The driver inverts, so the source falls where ref_in rises.
    points = ["0 {vdd}"]
    for edge in edges:
        points += [f"{edge:.6e} {{vdd}}", f"{edge + SOURCE_EDGE_S:.6e} 0",
                   f"{edge + CLOCK_HIGH_S:.6e} 0", f"{edge + CLOCK_HIGH_S + SOURCE_EDGE_S:.6e} {{vdd}}"]
    lines += ["", "* REFERENCE", f"Vreference ref_source 0 pwl({' '.join(points)})",
              "Rreference ref_source ref_drive {100*res_scale}",
              "xreference_driver ref_drive ref_in vdd 0 logic_driver"]

    # Nodes behind an off bank switch have no DC path of their own at the operating point.
    lines += ["", ".option klu rshunt=1e10", f".tran {STEP_S:.3g} {stop:.6g} 0 {STEP_S:.3g}"]
    saved = " ".join(f"v(n{index})" for index in range(9)) + " v(fref_s) " + " ".join(f"v(state{bit})" for bit in range(9))
    lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    lines += mismatch
    lines += ["run", f"wrdata wave.txt {saved.replace('v(', '').replace(')', '')}", ".endc"]
    return "\n".join(lines)


# WAVEFORMS

def read_wave(path):
    """{signal: [values]} and the time list of a single-scale wrdata file with its header."""
    text = Path(path).read_text().splitlines()
    header = text[0].split()
    columns = [[] for _ in header]
    for line in text[1:]:
        values = line.split()
        if len(values) != len(header):
            raise BenchError(f"{path.name}: a row has {len(values)} columns, the header {len(header)}")
        for column, value in zip(columns, values):
            column.append(float(value))
    return columns[0], {name: column for name, column in zip(header[1:], columns[1:])}


def difference_crossings(time, upper, lower, start):
    """Times after start where upper - lower crosses zero, upward and downward, by linear interpolation."""
    up, down = [], []
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        before, after = upper[k - 1] - lower[k - 1], upper[k] - lower[k]
        if before < 0 <= after or before > 0 >= after:
            crossing = time[k - 1] + before / (before - after) * (time[k] - time[k - 1])
            (up if after > before else down).append(crossing)
    return up, down


def ring_phase(rises, time):
    """Phase (0 to 1) of time within the n0 cycle around it, and that cycle's period."""
    for first, second in zip(rises, rises[1:]):
        if first <= time < second:
            return (time - first) / (second - first), second - first
    raise BenchError(f"no n0 cycle around {time:.4g} s")


# ROUNDS

class Search:
    """Bisection of one sampler transition in its lead, the time from its pair's crossing to the fref_s edge.
    after is the state bit once the edge has passed, and crossing the pair's crossing phase in the first run."""

    def __init__(self, flop, after, crossing, centre, half_width):
        self.flop, self.after, self.crossing, self.half_width = flop, after, crossing, half_width
        self.low, self.high = centre - half_width, centre + half_width
        self.low_known = self.high_known = False

    def probe(self):
        if self.high - self.low < FINAL_WIDTH_S:
            if not self.low_known:
                return self.low
            if not self.high_known:
                return self.high
        return 0.5 * (self.low + self.high)

    def done(self):
        return self.low_known and self.high_known and self.high - self.low <= FINAL_WIDTH_S

    def record(self, lead, bit):
        # An edge just past a confirmed bound that reads the other way shows how far the decision wanders
        # from edge to edge, and the bracket becomes the span between the two. Further out, the bound moves
        # out by a whole window, unconfirmed.
        if bit == self.after:
            if lead <= self.low:
                if self.low_known and self.low - lead <= WANDER_S:
                    self.low, self.high, self.high_known = lead, self.low, True
                    return
                self.low, self.low_known = lead - 2 * self.half_width, False
            if not self.high_known or lead < self.high:
                self.high = lead
            self.high_known = True
        else:
            if lead >= self.high:
                if self.high_known and lead - self.high <= WANDER_S:
                    self.low, self.high, self.low_known = self.high, lead, True
                    return
                self.high, self.high_known = lead + 2 * self.half_width, False
            if not self.low_known or lead > self.low:
                self.low = lead
            self.low_known = True

    def estimate(self):
        return 0.5 * (self.low + self.high)


def time_at(rises, cycle, phase):
    """Time of a ring phase in cycle (counted from the first rise), extrapolated past the last rise."""
    if cycle + 1 < len(rises):
        return rises[cycle] + phase * (rises[cycle + 1] - rises[cycle])
    period = (rises[-1] - rises[-4]) / 3
    return rises[-1] + (cycle - len(rises) + 1 + phase) * period


def plan_edges(probes, rises, delay):
    """Source edge times that put each ring phase, in order, one edge spacing or more after the last."""
    cursor, cycle, edges = FIRST_EDGE_S, 0, []
    for phase in probes:
        while time_at(rises, cycle, phase % 1.0) < cursor:
            cycle += 1
        target = time_at(rises, cycle, phase % 1.0)
        edges.append(target - delay)
        cursor = target + EDGE_SPACING_S
    return edges


def run_round(context, tag, word, integral, edges, mismatch):
    folder = context.path(tag)
    folder.mkdir(exist_ok=True)
    stop = (edges[-1] + 2 * EDGE_SPACING_S + PERIOD_MARGIN_S) if edges else PRIOR_STOP_S
    body = deck_body(context, word, integral, edges, stop, mismatch)
    deck = context.write_deck(f"{tag}/tdc", body, include=("dco_ring.sp", "tdc_sampler.sp"))
    context.run_ngspice(deck, minutes=60)
    wave = folder / "wave.txt"
    if not wave.is_file():
        raise BenchError(f"{tag}: the transient wrote no waveform")
    return wave


def read_round(context, wave, start):
    """n0 rises, and for each fref_s rising edge its time and the state word read as it falls."""
    rises = _edges(wave, "n0", "mid", start, "rise")
    half = f"{0.5 * context.vdd:.6g}"
    risen = _edges(wave, "fref_s", half, start, "rise")
    words = measure("word", wave, "fref_s", half, f"{start:.6g}", "1", 0, *[f"state{bit}" for bit in range(9)])
    samples = []
    for k in range(1, int(words["samples"]) + 1):
        rise = max((edge for edge in risen if edge < words[f"time_{k}"]), default=None)
        if rise is not None:
            samples.append((rise, int(round(words[f"word_{k}"])) % 512))
    return rises, samples


def pair_crossings(wave, start):
    """{(flop, after): crossing times} of every adjacent node difference in a run."""
    time, signals = read_wave(wave)
    found = {}
    for flop in range(9):
        ups, downs = difference_crossings(time, signals[f"n{flop}"], signals[f"n{(flop + 1) % 9}"], start)
        found[(flop, 1)], found[(flop, 0)] = ups, downs
    return found


def _edges(wave, column, threshold, start, slope):
    found = measure("edges", wave, column, threshold, f"{start:.6g}", "1", slope)
    return [found[f"edge_{k}"] for k in range(1, int(found["count"]) + 1)]


def measure_seed(context, seed, word, integral, device_list):
    """The 18 transition phases of one seed and its frequency, from the first run's crossings."""
    mismatch = mismatch_lines(device_list, seed)
    wave = run_round(context, f"seed{seed}_prior", word, integral, [], mismatch)
    rises = _edges(wave, "n0", "mid", FIRST_EDGE_S, "rise")
    if len(rises) < 4:
        raise BenchError(f"seed {seed}: the ring made fewer than four cycles")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    crossings = pair_crossings(wave, rises[0])
    searches = []
    for (flop, after), times in sorted(crossings.items()):
        if not times:
            raise BenchError(f"seed {seed}: n{flop} and its neighbour never cross")
        searches.append(Search(flop, after, ring_phase(rises, times[0])[0], SAMPLING_LEAD_S, WINDOW_S))

    # Each edge is judged against its own pair's crossing in the same run, so the kicks of earlier edges,
    # which move the ring, do not move the result. The kicks pile up along a round in much the same way
    # every round, so the k-th edge of a round is aimed off by where the k-th edge of the last round landed.
    delay, misses = 30e-12, [0.0]
    for round_index in range(MAX_ROUNDS):
        waiting = [search for search in searches if not search.done()]
        if not waiting:
            break
        # Probes taken in phase order but half the list apart, so two fit in one ring period.
        waiting.sort(key=lambda search: (search.crossing + search.probe() / period) % 1.0)
        half = (len(waiting) + 1) // 2
        waiting = [item for pair in zip(waiting[:half], waiting[half:] + [None]) for item in pair if item is not None]
        aims = [search.probe() for search in waiting]
        corrections = [misses[min(k, len(misses) - 1)] for k in range(len(aims))]
        edges = plan_edges([search.crossing + (aim - correction) / period
                            for search, aim, correction in zip(waiting, aims, corrections)], rises, delay)
        wave = run_round(context, f"seed{seed}_round{round_index}", word, integral, edges, mismatch)
        rises, samples = read_round(context, wave, FIRST_EDGE_S - 2 * EDGE_SPACING_S)
        if len(samples) != len(edges):
            raise BenchError(f"seed {seed}, round {round_index}: {len(edges)} fref_s edges, {len(samples)} samples")
        delay = sum(rise - edge for (rise, _), edge in zip(samples, edges)) / len(edges)
        local = pair_crossings(wave, 0.0)
        misses = []
        for search, aim, correction, (rise, value) in zip(waiting, aims, corrections, samples):
            lead = rise - min(local[(search.flop, search.after)], key=lambda time: abs(time - rise))
            misses.append(correction + lead - aim)
            search.record(lead, value >> search.flop & 1)
        note(f"seed {seed}, round {round_index}: {len(edges)} edges, "
             f"{sum(not search.done() for search in searches)} transitions still open")
    else:
        if any(not search.done() for search in searches):
            raise BenchError(f"seed {seed}: transitions not bracketed within {MAX_ROUNDS} rounds")

    phases = {(search.flop, search.after): search.crossing + search.estimate() / period for search in searches}
    leads = {(search.flop, search.after): search.estimate() for search in searches}
    figures = dnl(context, seed, phases, 1.0 / period)
    note(f"seed {seed} done: DNL {figures['dnl_min_lsb']:+.3f} to {figures['dnl_max_lsb']:+.3f} LSB")
    return phases, 1.0 / period, leads


def dnl(context, seed, phases, frequency):
    listing = context.path(f"seed{seed}_transitions.txt")
    period = 1.0 / frequency
    listing.write_text("\n".join(f"{(phase % 1.0) * period:.6e}" for phase in phases.values()) + "\n")
    return measure("dnl", listing, f"{period:.9e}")


def main(context):
    band, word, integral = find_codes(context)
    cells = subcircuits([context.netlist, ROOT / "spice" / "dco_ring.sp", ROOT / "spice" / "tdc_sampler.sp"])
    device_list = devices(cells, instances())
    note(f"{len(device_list)} devices carry a threshold offset")

    results = dict(zip(SEEDS, parallel(lambda seed: measure_seed(context, seed, word, integral, device_list),
                                       SEEDS, workers=2)))

    worst_seed, worst = None, None
    rows = ["seed,frequency_hz,dnl_min_lsb,dnl_max_lsb,dnl_worst_lsb"]
    lead_rows = ["seed,flop,after,lead_s"]
    for seed, (phases, frequency, leads) in results.items():
        lead_rows += [f"{seed},{flop},{after},{lead:.4e}" for (flop, after), lead in sorted(leads.items())]
        if abs(frequency / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"seed {seed} runs at {frequency / 1e9:.4f} GHz, off 3.0 GHz by more than 5%")
        figures = dnl(context, seed, phases, frequency)
        rows.append(f"{seed},{frequency:.6e},{figures['dnl_min_lsb']:.4f},{figures['dnl_max_lsb']:.4f},"
                    f"{figures['dnl_worst_lsb']:.4f}")
        note(f"seed {seed}: {frequency / 1e9:.4f} GHz, DNL {figures['dnl_min_lsb']:+.3f} to "
             f"{figures['dnl_max_lsb']:+.3f} LSB")
        if worst is None or figures["dnl_worst_lsb"] > worst:
            worst_seed, worst = seed, figures["dnl_worst_lsb"]
    context.path("tdc_dnl.csv").write_text("\n".join(rows) + "\n")
    context.path("tdc_leads.csv").write_text("\n".join(lead_rows) + "\n")

    # The lead of a transition is how long before the fref_s edge the sampler reads its pair. Rising and
    # falling crossings of n[i] against n[i+1] sit at different levels, so their mean leads show how far
    # the decision instant moves with the crossing level.
    for after, name in ((1, "rising"), (0, "falling")):
        values = [lead for _, _, leads in results.values() for (flop, sense), lead in leads.items() if sense == after]
        emit(f"lead_{name}_ps", 1e12 * sum(values) / len(values))

    emit("dnl_lsb", worst)
    emit("dnl_seed", worst_seed)
    emit("band", band)
    emit("integral", integral)
    emit("cpu_s", context.cpu_seconds)
