import bisect
import math
import random
import re
import sys
from pathlib import Path

import spicerun
from spicerun import BenchError, emit, measure, note, parallel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import band_table  # noqa: E402

TARGET_HZ = 3.0e9
TUNE_TOLERANCE = 0.01           # every ring, nominal or a seed, within 1% of 3.0 GHz
SEEDS = range(1, 9)
SIGMA_ONE_FIN = 0.020           # V, threshold sigma of a one-fin device
PROPS = 7                       # proportional units on, the middle of the fifteen
CODES = 128

# One ngspice run at a time, as in the dco bench, so that signoff's first eight benches fill the eight
# cores without more runs than cores. The power bench frees its core first, for the loop at ss, and the
# tdc bench next, for the loop at ff.
WORKERS = 1

# Preset band and integral code near 3.0 GHz from the dco bench, the start of the tuning.
PRESETS = {"tt": (23, 69), "ss": (30, 70), "ff": (14, 80)}
# Relative frequency step of one integral code, a line in the code: its value at I = 64 and its change per
# code. ln f is concave in I at every corner, so a single step sent the tuning short going up and long
# going down. Fitted to the tuning runs of seeds 1 to 8 in the signoff run of 6018bb2.
CODE_SLOPES = {"tt": (0.00089, -8.9e-6), "ss": (0.00143, -1.04e-5), "ff": (0.00066, -9.6e-6)}
MIDDLE_CODE = 64
# The integral span that a tuned seed may use, as the loop's band search keeps it. Near its ends the code of
# one weight DAC is close to zero, and at ss the ring's operating point under mismatch needed source stepping
# (I = 115 and 16) or was not found at all (I = 126).
SPAN = (16, 111)
TUNE_RUNS = 6

# RING RUN
RELEASE_S = 30e-12
# The run starts from the held ring's operating point, so the release comes early. The third n0 rise after
# it comes 2.62 periods later at tt and 2.67 at ss, so the record runs 2.75 periods of a ring 1% slow and
# then the replay margin.
RECORD_PERIODS = 2.75
RING_STEP_S = 2e-12
RELEASE_EDGE_S = 10e-12
# A tuning run gives only a frequency, at a 4 ps step and in half the CPU of a record run. It read 0.06% to
# 0.10% low against the 2 ps runs at the same codes. 8 ps stopped at tt with a time step too small, and at ff
# 4 ps stopped as the 10 ps release edge let go, and so did a tt run of duty seed 6 once the buffer's latch
# was held at the start, so a tuning run lets go over 50 ps, which only delays the ring's first edge. The
# latch buffer, since replaced, also needed the record step at ff.
TUNING_STEP_S = {"tt": 4e-12, "ss": 4e-12, "ff": 4e-12}
TUNING_EDGE_S = 50e-12
TUNING_SPEED = 0.9              # a tuning run still takes in its measured period with the ring 10% slow
# Away from the three corners the preset codes can leave the ring far from 3.0 GHz (2.21 GHz at ff with
# 0.665 V and 125 °C), too slow for a record window. The tuning then starts again from one tuning run long
# enough for a ring at half speed.
SEARCH_SPEED = 0.5
TILE_LOAD_F = 20e-15
REPLAY_MARGIN_S = 160e-12       # ring record needed after the measured period

# SAMPLER REPLAY
FIRST_CLOCK_S = 150e-12         # first fref_s rise of a replay run
PROBE_SPACING_S = 200e-12       # from one fref_s rise to the next
CLOCK_HIGH_S = 100e-12          # at the source
WINDOW_BEFORE_S = 80e-12        # a window of ring record starts this long before its fref_s rise
SOURCE_EDGE_S = 20e-12
GRID_S = 2e-12                  # common time grid of every replay source
REPLAY_STEP_S = 2e-12
DELAY_GUESS_S = 25e-12          # source edge to fref_s at mid-supply, refined by every run
THINNING_V = 0.5e-3             # a replay point is dropped where the line through its neighbours stays this close
LEAD_RANGE_S = 24e-12           # nominal decision searched from 24 ps after the crossing to 24 ps before it
BISECTIONS = 7                  # 48 ps / 2^7, a lead within 0.2 ps
SEED_RANGE_S = 6e-12            # a seed's decision searched within 6 ps of the nominal one, about 5 sigma
SEED_BISECTIONS = 5             # 12 ps / 2^5, a lead within 0.2 ps
PRESET_LEAD_S = 30e-12          # a probe this far after a rising crossing reads one at every corner

BUSES = (("cap", 8), ("wint", 7), ("wmain", 7), ("prop", 15))


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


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


def offsets(device_list, seed):
    """{path: threshold offset} with sigma 20 mV/sqrt(nfin).

    Each device draws from its own stream, named by seed and path, so a device added to or taken from the
    netlist leaves the offsets of every other device as they were.
    """
    return {path: random.Random(f"{seed}:{path}").gauss(0.0, SIGMA_ONE_FIN / fins ** 0.5) for path, fins in device_list}


def alter_lines(shifts):
    return [f"alter @n.{path}[delvtrand]={shift:.6e}" for path, shift in sorted(shifts.items())]


def ring_instances():
    """The IP blocks of the ring run, as (instance, subcircuit); the bench's reference driver is left out."""
    blocks = [("xbias", "bias_mirror"), ("xdac_int", "weight_dac"), ("xdac_main", "weight_dac"),
              ("xring", "dco_ring"), ("xsampler", "tdc_sampler"), ("xbuffer", "out_buffer"),
              ("xretime", "ref_retime"), ("xdrive_ring_en", "logic_driver"), ("xdrive_range0", "logic_driver"),
              ("xdrive_range1", "logic_driver"), ("xdrive_bypass", "logic_driver")]
    for name, width in BUSES:
        blocks += [(f"xdrive_{name}{bit}", "logic_driver") for bit in range(width)]
    return blocks


def device_table(context):
    cells = subcircuits([context.netlist, ROOT / "spice" / "dco_ring.sp", ROOT / "spice" / "tdc_sampler.sp"])
    return devices(cells, ring_instances())


def replay_shifts(shifts):
    """The sampler and retime offsets of the ring run, under the replay deck's instance names."""
    moved = {}
    for path, shift in shifts.items():
        if path.startswith("xsampler."):
            moved[path[len("xsampler."):]] = shift
        elif path.startswith("xretime."):
            moved[path] = shift
    if not any(path.startswith("xflop") for path in moved):
        raise BenchError("the replay deck finds no sampler device of the ring run")
    return moved


# WAVEFORMS

def read_wave(path):
    """The time list and {signal: [values]} of a single-scale wrdata file with its header."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    text = path.read_text().splitlines()
    if len(text) < 3:
        raise BenchError(f"{path.name} holds no waveform")
    header = text[0].split()
    columns = [[] for _ in header]
    for line in text[1:]:
        values = line.split()
        if len(values) != len(header):
            raise BenchError(f"{path.name}: a row has {len(values)} columns, the header {len(header)}")
        for column, value in zip(columns, values):
            column.append(float(value))
    return columns[0], {name: column for name, column in zip(header[1:], columns[1:])}


def difference_crossings(time, upper, lower, start=0.0):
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


def level_crossings(time, values, level, rising):
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(time[k - 1] + before / (before - after) * (time[k] - time[k - 1]))
    return found


def interpolate(time, values, at):
    k = bisect.bisect_right(time, at)
    if k == 0 or k == len(time):
        raise BenchError(f"the ring record has no sample at {at:.4g} s")
    share = (at - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


# RING RUN
# The real ring with its bias, weights, code drivers, samplers, buffer and retiming, fref_s low so the
# samplers load the nodes as they do just before a reference edge.

def ring_body(word, integral, stop, mismatch, step=RING_STEP_S, edge=RELEASE_EDGE_S, probes=()):
    levels = {"cap": word, "wint": integral, "wmain": CODES - 1 - integral, "prop": (1 << PROPS) - 1}
    lines = ["Vsupply vdd 0 {vdd}", "", "* CODES", "* Each bit leaves the logic inverted and passes one logic_driver."]
    for name, width in BUSES:
        for bit in range(width):
            inverted = not (levels[name] >> bit) & 1
            lines.append(f"V{name}_b{bit} {name}_b{bit} 0 {'{vdd}' if inverted else '0'}")
            lines.append(f"xdrive_{name}{bit} {name}_b{bit} {name}{bit} vdd 0 logic_driver")
            lines.append(f"Cwire_{name}{bit} {name}{bit} 0 {{wire_cap}}")
    lines.append(f"Vring_en_b ring_en_b 0 pwl(0 {{vdd}} {RELEASE_S:.4g} {{vdd}} {RELEASE_S + edge:.4g} 0)")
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
              "xbuffer n0 n1 n7 n8 clk_out vdd 0 out_buffer",
              "xretime ref_in clk_out fref_s ckr clk_ref vdd 0 ref_retime",
              f"Ctile clk_out 0 {TILE_LOAD_F:g}",
              "Cwire_fref_s fref_s 0 {wire_cap*wire_scale}"]
    lines += [f"Cstate{bit} state{bit} 0 1f" for bit in range(9)]
    lines += ["Cckr ckr 0 1f", "Cclk_ref clk_ref 0 1f"]

    # The driver inverts, so a source held high keeps fref_s low.
    lines += ["", "* REFERENCE", "Vreference ref_source 0 {vdd}", "Rreference ref_source ref_drive {100*res_scale}",
              "xreference_driver ref_drive ref_in vdd 0 logic_driver"]

    # Nodes behind an off bank switch have no DC path of their own at the operating point.
    lines += ["", ".option klu rshunt=1e10", f".tran {step:.3g} {stop:.6g} 0 {step:.3g}"]
    saved = " ".join([f"v(n{index})" for index in range(9)] + [f"v({net})" for net in probes])
    lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    lines += mismatch
    lines += ["run", f"wrdata ring.txt {saved.replace('v(', '').replace(')', '')}", ".endc"]
    return "\n".join(lines)


class ShortRecord(BenchError):
    pass


class Ring:
    """One ring run: its record, the n0 rises and the 18 pair crossings of the measured period."""

    def __init__(self, tag, time, signals, vdd):
        self.tag, self.time, self.signals = tag, time, signals
        rises = [edge for edge in level_crossings(time, signals["n0"], 0.5 * vdd, True) if edge > RELEASE_S]
        if len(rises) < 3:
            raise ShortRecord(f"{tag}: the ring made fewer than two periods after its release")
        self.start, self.stop = rises[1], rises[2]
        self.period = self.stop - self.start
        self.frequency = 1.0 / self.period
        self.record_end = time[-1]
        # (flop, after): crossing of n[flop] - n[flop+1] in the measured period, after = 1 for the upward one
        self.crossings = {}
        for flop in range(9):
            ups, downs = difference_crossings(time, signals[f"n{flop}"], signals[f"n{(flop + 1) % 9}"])
            for after, found in ((1, ups), (0, downs)):
                inside = [edge for edge in found if self.start <= edge < self.stop]
                if len(inside) != 1:
                    raise BenchError(f"{tag}: n{flop} - n{(flop + 1) % 9} crosses "
                                     f"{'up' if after else 'down'} {len(inside)} times in one period")
                self.crossings[(flop, after)] = inside[0]


def run_ring(context, tag, word, integral, mismatch, tuning=False, periods=RECORD_PERIODS, probes=(),
             speed=TUNING_SPEED):
    """A record run, or a shorter tuning run at a longer step that serves only its frequency. A record run can
    run more periods and save more nets."""
    folder = context.path(tag)
    folder.mkdir(exist_ok=True)
    if tuning:
        if context.corner not in TUNING_STEP_S:
            raise BenchError(f"no tuning step for corner {context.corner}")
        stop, step = RELEASE_S + RECORD_PERIODS / (TARGET_HZ * speed), TUNING_STEP_S[context.corner]
        edge = TUNING_EDGE_S
    else:
        stop = RELEASE_S + periods / (TARGET_HZ * (1 - TUNE_TOLERANCE)) + REPLAY_MARGIN_S
        step, edge = RING_STEP_S, RELEASE_EDGE_S
    deck = context.write_deck(f"{tag}/ring", ring_body(word, integral, stop, mismatch, step, edge,
                                                       () if tuning else probes),
                              include=("dco_ring.sp", "tdc_sampler.sp"))
    context.run_ngspice(deck, minutes=30)
    time, signals = read_wave(folder / "ring.txt")
    return Ring(tag, time, signals, context.vdd)


# SAMPLER REPLAY
# Each sample_flop of tdc_sampler gets its own pair of sources that replay that seed's ring record around one
# of its pair's crossings, shifted so the crossing comes a chosen lead before the fref_s rise. With every
# input driven, the nine flops no longer share nodes and each searches its own two transitions at once.

class Transition:
    """Bisection of one transition in its lead, the time from the pair's crossing to the fref_s rise."""

    def __init__(self, flop, after, centre=0.0, half_width=LEAD_RANGE_S):
        self.flop, self.after, self.half_width = flop, after, half_width
        self.low, self.high = centre - half_width, centre + half_width
        self.low_read = self.high_read = False

    def aim(self):
        return 0.5 * (self.low + self.high)

    def record(self, lead, bit):
        if bit == self.after:
            if lead <= self.low:
                raise BenchError(f"flop {self.flop}: read its new state at a lead of {1e12 * lead:.2f} ps, below "
                                 f"{1e12 * self.low:.2f} ps where it read the old one")
            self.high, self.high_read = min(self.high, lead), True
        else:
            if lead >= self.high:
                raise BenchError(f"flop {self.flop}: read its old state at a lead of {1e12 * lead:.2f} ps, above "
                                 f"{1e12 * self.high:.2f} ps where it read the new one")
            self.low, self.low_read = max(self.low, lead), True

    def lead(self):
        if not (self.low_read and self.high_read):
            raise BenchError(f"flop {self.flop} ({'rising' if self.after else 'falling'} pair): the decision lies "
                             f"more than {1e12 * self.half_width:.0f} ps from where the search started")
        return 0.5 * (self.low + self.high)


def thinned(values):
    """Indices of the grid points a source keeps, leaving out points on a straight run."""
    kept = [0]
    for k in range(1, len(values) - 1):
        start = kept[-1]
        span = k + 1 - start
        if any(abs(values[start] + (values[k + 1] - values[start]) * (j - start) / span - values[j]) > THINNING_V
               for j in range(start + 1, k + 1)):
            kept.append(k)
    kept.append(len(values) - 1)
    return kept


def replay_body(ring, probes, delay, stop, mismatch):
    """probes: one list per fref_s rise of (flop, after, lead) for each flop."""
    clocks = [FIRST_CLOCK_S + k * PROBE_SPACING_S for k in range(len(probes))]
    grid = [k * GRID_S for k in range(int(round(stop / GRID_S)) + 1)]

    # Window k runs from WINDOW_BEFORE_S ahead of its rise to the same point of the next probe, inside the
    # precharge, so a source steps only while the sense amplifier is reset.
    def window(at):
        return max(0, min(len(clocks) - 1, int((at - clocks[0] + WINDOW_BEFORE_S) // PROBE_SPACING_S)))

    sources, crossings = [], {}
    for flop in range(9):
        plus, minus = [], []
        for at in grid:
            k = window(at)
            _, after, lead = probes[k][flop]
            recorded = at - clocks[k] + lead + ring.crossings[(flop, after)]
            plus.append(interpolate(ring.time, ring.signals[f"n{flop}"], recorded))
            minus.append(interpolate(ring.time, ring.signals[f"n{(flop + 1) % 9}"], recorded))
        ups, downs = difference_crossings(grid, plus, minus)
        for k, probe in enumerate(probes):
            _, after, lead = probe[flop]
            aimed = clocks[k] - lead
            found = ups if after else downs
            if not found:
                raise BenchError(f"flop {flop}: the replay has no crossing")
            crossings[(k, flop)] = min(found, key=lambda edge: abs(edge - aimed))
        # A PWL source makes every corner a breakpoint, which cut the time step fourfold, and a behavioural
        # source on time does not.
        for name, values in ((f"in{flop}p", plus), (f"in{flop}m", minus)):
            points = ", ".join(f"{grid[k]:.4e}, {values[k]:.5f}" for k in thinned(values))
            sources.append(f"B{name} {name} 0 v = pwl(time, {points})")

    reference = ["0 {vdd}"]
    for clock in clocks:
        edge = clock - delay
        reference += [f"{edge:.6e} {{vdd}}", f"{edge + SOURCE_EDGE_S:.6e} 0",
                      f"{edge + CLOCK_HIGH_S:.6e} 0", f"{edge + CLOCK_HIGH_S + SOURCE_EDGE_S:.6e} {{vdd}}"]

    lines = ["Vsupply vdd 0 {vdd}", "", "* REFERENCE", f"Vreference ref_source 0 pwl({' '.join(reference)})",
             "Rreference ref_source ref_drive {100*res_scale}", "xreference_driver ref_drive ref_in vdd 0 logic_driver",
             "xretime ref_in 0 fref_s ckr clk_ref vdd 0 ref_retime", "Cwire_fref_s fref_s 0 {wire_cap*wire_scale}",
             "Cckr ckr 0 1f", "Cclk_ref clk_ref 0 1f", "", "* SAMPLERS"]
    lines += [f"xflop{flop} in{flop}p in{flop}m fref_s state{flop} vdd 0 sample_flop" for flop in range(9)]
    lines += [f"Cstate{flop} state{flop} 0 1f" for flop in range(9)]
    lines += ["", "* RING REPLAY"] + sources
    saved = "v(fref_s) " + " ".join(f"v(state{flop})" for flop in range(9))
    # The operating point took half the CPU of a run in gmin stepping, so the run starts from zero instead.
    # The nodes settle within the first 100 ps, and the preset edges check the state that the probes start from.
    lines += ["", ".option klu", f".tran {REPLAY_STEP_S:.3g} {stop:.6g} 0 {REPLAY_STEP_S:.3g} uic",
              f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    lines += mismatch
    lines += ["run", f"wrdata replay.txt {saved.replace('v(', '').replace(')', '')}", ".endc"]
    return "\n".join(lines), clocks, crossings


def run_replay(context, tag, ring, probes, delay, mismatch):
    """The state bits each fref_s rise leaves, the lead each probe really had, and the measured delay."""
    stop = FIRST_CLOCK_S + (len(probes) - 1) * PROBE_SPACING_S + PROBE_SPACING_S - WINDOW_BEFORE_S
    body, clocks, crossings = replay_body(ring, probes, delay, stop, mismatch)
    deck = context.write_deck(tag, body, include=("tdc_sampler.sp",))
    context.run_ngspice(deck, minutes=10)
    time, signals = read_wave(context.path(tag).parent / "replay.txt")
    rises = level_crossings(time, signals["fref_s"], 0.5 * context.vdd, True)
    if len(rises) != len(probes):
        raise BenchError(f"{tag}: {len(probes)} reference edges gave {len(rises)} fref_s rises")
    results = []
    for k, rise in enumerate(rises):
        read_at = clocks[k] + PROBE_SPACING_S - WINDOW_BEFORE_S - 2 * GRID_S
        bits = [int(interpolate(time, signals[f"state{flop}"], read_at) > 0.5 * context.vdd) for flop in range(9)]
        leads = [rise - crossings[(k, flop)] for flop in range(9)]
        results.append((bits, leads))
    measured = sum(rise - clock for rise, clock in zip(rises, clocks)) / len(rises) + delay
    return results, measured


def measure_leads(context, tag, ring, mismatch, nominal=None):
    """The decision lead of each of the 18 transitions, searched around the nominal leads where given.
    A probe starts from the state before its transition, as a phase moving slowly through it leaves, because
    the hold latch loads the sense amplifier by its state. A preset edge far past a crossing sets that state."""
    folder = context.path(tag)
    folder.mkdir(exist_ok=True)
    if nominal is None:
        searches = {(flop, after): Transition(flop, after) for flop in range(9) for after in (1, 0)}
        steps = BISECTIONS
    else:
        searches = {key: Transition(*key, nominal[key], SEED_RANGE_S) for key in nominal}
        steps = SEED_BISECTIONS
    delay = DELAY_GUESS_S
    for step in range(steps):
        probes = []
        for after in (1, 0):
            probes.append([(flop, 1 - after, PRESET_LEAD_S) for flop in range(9)])
            probes.append([(flop, after, searches[(flop, after)].aim()) for flop in range(9)])
        results, delay = run_replay(context, f"{tag}/replay{step}", ring, probes, delay, mismatch)
        for index, state in ((0, 0), (2, 1)):
            if results[index][0] != [state] * 9:
                raise BenchError(f"{tag}, run {step}: a preset edge left states {results[index][0]}, not all {state}")
        for index in (1, 3):
            for (flop, after, _), bit, lead in zip(probes[index], *results[index]):
                searches[(flop, after)].record(lead, bit)
    return {key: search.lead() for key, search in searches.items()}


# FIGURES

def dnl(context, tag, transitions, period):
    listing = context.path(f"{tag}_transitions.txt")
    listing.write_text("\n".join(f"{time % period:.6e}" for time in transitions) + "\n")
    return measure("dnl", listing, f"{period:.9e}")


def measure_seed(context, seed, device_list, ring, nominal=None):
    """Ring crossings and sampler leads of one seed. Seed 0 takes the nominal ring's run itself. A seed starts
    from the nominal codes and searches its leads around the nominal ones."""
    tag = f"seed{seed}"
    shifts = offsets(device_list, seed) if seed else {}
    if seed:
        # Mismatch moves the ring by up to 6%, so each seed gets its own codes, as the loop would give it.
        ring = tune_ring(context, tag, ring.band, ring.integral, alter_lines(shifts))
    leads = measure_leads(context, tag, ring, alter_lines(replay_shifts(shifts)) if seed else [], nominal)
    transitions = [ring.crossings[key] + leads[key] - ring.start for key in sorted(ring.crossings)]
    figures = dnl(context, tag, transitions, ring.period)
    alone = dnl(context, f"{tag}_ring", [ring.crossings[key] - ring.start for key in sorted(ring.crossings)],
                ring.period)
    note(f"seed {seed}: {ring.frequency / 1e9:.4f} GHz, DNL {figures['dnl_min_lsb']:+.3f} to "
         f"{figures['dnl_max_lsb']:+.3f}, ring crossings alone {alone['dnl_min_lsb']:+.3f} to {alone['dnl_max_lsb']:+.3f}")
    return {"ring": ring, "leads": leads, "dnl": figures, "ring_dnl": alone}


# TUNING

def code_offset(slopes, start, stop):
    """ln f(stop) - ln f(start) within one band, from the corner's slope line."""
    slope, bend = slopes
    return slope * (stop - start) + 0.5 * bend * ((stop - MIDDLE_CODE) ** 2 - (start - MIDDLE_CODE) ** 2)


def next_setting(tried, band, slopes, typical):
    """Band and integral code for the next run, from the runs so far as {(band, I): frequency}.

    The slope line is anchored at the run nearest the target, and two runs in the band scale it to the
    secant through them. Bands differ by the ratio of their typical frequencies in the band table. Where
    the span's end would leave the target more than half the tolerance away, the band moves."""
    def distance(key):
        return abs(math.log(TARGET_HZ / tried[key]))

    same = sorted((key for key in tried if key[0] == band), key=distance)
    anchor = same[0] if same else min(tried, key=distance)
    scale = 1.0
    if len(same) > 1:
        first, second = same[:2]
        measured = math.log(tried[first] / tried[second])
        modelled = code_offset(slopes, second[1], first[1])
        if measured * modelled > 0:
            scale = min(2.0, max(0.5, measured / modelled))

    def miss(target_band, code):
        predicted = (math.log(tried[anchor] * typical[target_band] / typical[anchor[0]])
                     + scale * code_offset(slopes, anchor[1], code))
        return math.log(TARGET_HZ) - predicted

    def aim(target_band):
        return min(range(SPAN[0], SPAN[1] + 1), key=lambda code: abs(miss(target_band, code)))

    code = aim(band)
    if abs(miss(band, code)) <= TUNE_TOLERANCE / 2:
        return band, code
    nearest = min(range(len(typical)), key=lambda other: abs(miss(other, MIDDLE_CODE)))
    if nearest == band:
        nearest += 1 if miss(band, code) > 0 else -1
    if not 0 <= nearest < len(typical):
        return nearest, code
    return nearest, aim(nearest)


def bracket_setting(tried, band):
    """Midpoint of the closest pair of codes in band whose runs lie either side of the target, or (band, None).

    Under mismatch f(I) can step back at a DAC carry, and the slope line then aims at a code already run.
    """
    runs = sorted((key[1], frequency) for key, frequency in tried.items() if key[0] == band)
    if any(not frequency > 0 for _, frequency in runs):
        raise BenchError(f"band {band}: a tuning run gave no frequency")
    pairs = [(high[0] - low[0], low[0], high[0]) for low, high in zip(runs, runs[1:])
             if (low[1] - TARGET_HZ) * (high[1] - TARGET_HZ) < 0 and high[0] - low[0] > 1]
    if not pairs:
        return band, None
    _, low, high = min(pairs)
    return band, (low + high) // 2


def tune_ring(context, tag, band, integral, mismatch, tuning_first=True, periods=RECORD_PERIODS, probes=()):
    """The ring run, moved in I, and in band where I leaves the span, until it lies within 1% of 3.0 GHz.
    The first run is a tuning run unless tuning_first is off, and record runs follow."""
    if context.corner not in CODE_SLOPES:
        raise BenchError(f"no integral slope for corner {context.corner}")
    words = band_table.read_table(ROOT / "rtl" / "band_table.sv")
    typical = band_table.read_frequencies(ROOT / "rtl" / "band_table.sv")
    if None in typical:
        raise BenchError("the band table gives no typical frequency for every band")
    tried, recorded = {}, set()
    tuning = tuning_first
    searched = False
    runs = 0
    while runs < TUNE_RUNS and 0 <= band < len(words):
        try:
            ring = run_ring(context, f"{tag}_{runs}" if runs else tag, words[band], integral, mismatch, tuning,
                            periods, probes)
        except ShortRecord as error:
            if searched:
                raise
            note(f"{error}, so a search run at band {band}, I = {integral} follows")
            searched, tuning = True, True
            ring = run_ring(context, f"{tag}_search", words[band], integral, mismatch, True, speed=SEARCH_SPEED)
        runs += 1
        ring.band, ring.integral = band, integral
        tried[(band, integral)] = ring.frequency
        note(f"{tag}: band {band}, I = {integral}: {ring.frequency / 1e9:.4f} GHz{' (tuning run)' if tuning else ''}")
        if not tuning:
            recorded.add((band, integral))
            if abs(math.log(TARGET_HZ / ring.frequency)) <= TUNE_TOLERANCE:
                if ring.record_end < ring.stop + REPLAY_MARGIN_S:
                    raise BenchError(f"{tag}: the ring record ends {1e12 * (ring.record_end - ring.stop):.0f} ps "
                                     f"after the measured period, short of the replay's {1e12 * REPLAY_MARGIN_S:.0f} ps")
                return ring
        band, integral = next_setting(tried, band, CODE_SLOPES[context.corner], typical)
        if (band, integral) in recorded:
            band, integral = bracket_setting(tried, band)
        if integral is None:
            break
        tuning = False
    raise BenchError(f"{tag}: did not come within 1% of 3.0 GHz in {runs} runs "
                     f"(band and I: {sorted(tried)})")


def main(context):
    if context.corner not in PRESETS:
        raise BenchError(f"no preset band for corner {context.corner}")
    band, integral = PRESETS[context.corner]
    nominal = tune_ring(context, "seed0", band, integral, [], tuning_first=False)
    device_list = device_table(context)
    note(f"{len(device_list)} devices carry a threshold offset")

    results = {0: measure_seed(context, 0, device_list, ring=nominal)}
    centre = results[0]["leads"]
    results.update(zip(SEEDS, parallel(lambda seed: measure_seed(context, seed, device_list, nominal, centre),
                                       SEEDS, workers=WORKERS)))

    rows = ["seed,band,integral,frequency_hz,dnl_min_lsb,dnl_max_lsb,dnl_worst_lsb,ring_dnl_min_lsb,ring_dnl_max_lsb"]
    lead_rows = ["seed,flop,after,crossing_level_v,lead_s"]
    worst_seed, worst = None, None
    for seed, result in results.items():
        ring, figures, alone = result["ring"], result["dnl"], result["ring_dnl"]
        rows.append(f"{seed},{ring.band},{ring.integral},{ring.frequency:.6e},{figures['dnl_min_lsb']:.4f},{figures['dnl_max_lsb']:.4f},"
                    f"{figures['dnl_worst_lsb']:.4f},{alone['dnl_min_lsb']:.4f},{alone['dnl_max_lsb']:.4f}")
        for (flop, after), lead in sorted(result["leads"].items()):
            level = interpolate(ring.time, ring.signals[f"n{flop}"], ring.crossings[(flop, after)])
            lead_rows.append(f"{seed},{flop},{after},{level:.4f},{lead:.4e}")
        if seed == 0:
            continue
        if worst is None or figures["dnl_worst_lsb"] > worst:
            worst_seed, worst = seed, figures["dnl_worst_lsb"]
    context.path("tdc_dnl.csv").write_text("\n".join(rows) + "\n")
    context.path("tdc_leads.csv").write_text("\n".join(lead_rows) + "\n")

    # Rising and falling crossings of a pair sit at different levels, so their mean leads show how far the
    # decision instant moves with the crossing level.
    for after, name in ((1, "rising"), (0, "falling")):
        values = [lead for seed in SEEDS for (flop, sense), lead in results[seed]["leads"].items() if sense == after]
        emit(f"lead_{name}_ps", 1e12 * sum(values) / len(values))
    emit("dnl_nominal_lsb", results[0]["dnl"]["dnl_worst_lsb"])
    emit("ring_dnl_lsb", max(results[seed]["ring_dnl"]["dnl_worst_lsb"] for seed in SEEDS))
    emit("frequency_ghz", results[worst_seed]["ring"].frequency / 1e9)
    emit("band", nominal.band)
    emit("integral", nominal.integral)
    emit("dnl_seed", worst_seed)
    emit("dnl_lsb", worst)
    emit("cpu_s", context.cpu_seconds)
