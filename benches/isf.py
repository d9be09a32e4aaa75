import math
import os
import re
from pathlib import Path

import numpy

import bench_model
import spicerun
from spicerun import BenchError, note, parallel

ROOT = Path(__file__).resolve().parent.parent

MAIN_NODES = [f"n{k}" for k in range(9)]
INTERP_NODES = [f"int{k}" for k in (1, 2, 3, 5, 6, 7, 8)]
STEPS_PER_CYCLE = 200
KICKS_PER_NODE = 3
KICK_CHARGE = 0.2e-15          # about 2% of a node's swing charge
KICK_WIDTH = 2e-12
KICK_SPACING = 1.0             # cycles between kicks
SETTLE_CYCLES = 3              # after the release, before the first kick
EXCLUDE = 0.5                  # cycles after a kick whose edges are not used
SNAPSHOTS = 4                  # bias points of the noise run, each giving every node
NOISE_LOW_HZ = 100e3
NOISE_HIGH_HZ = 100.1e6
SHIFT_V = 5e-3                 # weight and supply moves for df/dv
WORKERS = 2


# SHIFT EXTRACTION

def crossings(times, values, threshold, kind):
    """Interpolated instants where values cross threshold, rising or falling."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - threshold, values[k] - threshold
        if (kind == "rise" and a < 0 <= b) or (kind == "fall" and a > 0 >= b):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return found


def kick_shifts(edges, kicks, period, exclude=EXCLUDE):
    """Delay added by each kick (s, positive when the ring falls behind) from a least-squares fit of every
    edge class: edge n of class c at offset[c] + n T + the shifts of the kicks settled before it.

    edges maps a class name to its rising instants in order; kicks are the kick instants in order. Edges
    within exclude periods after a kick carry its transient and are left out."""
    if not kicks or sorted(kicks) != list(kicks):
        raise BenchError("the kicks must be given in time order")
    if not period > 0:
        raise BenchError("the period must be positive")
    classes = sorted(edges)
    rows, targets = [], []
    for index, name in enumerate(classes):
        instants = edges[name]
        if len(instants) < 3 or any(b <= a for a, b in zip(instants, instants[1:])):
            raise BenchError(f"edge class {name} has fewer than three rising instants in order")
        for n, instant in enumerate(instants):
            if any(kick <= instant < kick + exclude * period for kick in kicks):
                continue
            row = [0.0] * (len(classes) + 1 + len(kicks))
            row[index] = 1.0
            row[len(classes)] = n * period
            for j, kick in enumerate(kicks):
                if instant >= kick + exclude * period:
                    row[len(classes) + 1 + j] = 1.0
            rows.append(row)
            targets.append(instant)
    matrix = numpy.array(rows)
    if len(rows) < matrix.shape[1] + len(kicks) or numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("too few edges between the kicks to fit every shift")
    # The period enters scaled, so every column is of order one.
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(targets) - numpy.array(targets).min(), rcond=None)
    residual = numpy.array(targets) - numpy.array(targets).min() - matrix @ solution
    return [float(value) for value in solution[len(classes) + 1:]], float(numpy.sqrt(numpy.mean(residual ** 2)))


def own_phase(instant, rises, period):
    """Phase (cycles) of an instant after the last rising crossing of the node before it."""
    before = [rise for rise in rises if rise <= instant]
    if not before:
        raise BenchError("an instant comes before the node's first rise")
    return ((instant - before[-1]) / period) % 1.0


def on_grid(points, size=400):
    """Values of points (phase, value) on an even grid of one cycle, joined linearly and wrapping round."""
    points = sorted(points)
    if len(points) < 3:
        raise BenchError("a cycle needs three points")
    grid = numpy.linspace(0.0, 1.0, size, endpoint=False)
    return numpy.interp(grid, [p for p, _ in points], [v for _, v in points], period=1.0)


# KICKED RING
# The ring deck exposes the interpolating nodes as ports, so that the kick sources reach them. Its devices
# are those of dco_ring. The kicked run takes vbp and the weights from sources at the levels of the model
# bench's bias and DAC run, as its far bands do, because the real blocks doubled its CPU time; vbp sits on
# the 50 pF filter capacitor, so a kick of 0.2 fC does not move it.

def exposed_ring(context):
    text = (ROOT / "spice" / "dco_ring.sp").read_text()
    match = re.search(r"(?im)^\.subckt\s+dco_ring\s+(.*)$", text)
    if not match:
        raise BenchError("spice/dco_ring.sp has no dco_ring subcircuit")
    for node in INTERP_NODES:
        if not re.search(rf"(?im)^\S+\s.*\b{node}\b", text):
            raise BenchError(f"dco_ring has no node {node}")
    text = text.replace(match[0], f".subckt dco_ring_exposed {match[1]} {' '.join(INTERP_NODES)}")
    # Decks of this run may be reading the file while another deck is written, so it is replaced whole.
    path = context.path("dco_ring_exposed.sp")
    if not path.exists() or path.read_text() != text:
        partial = path.with_name(path.name + f".{os.getpid()}.part")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def ring_lines(context, setting, real, ring_en_held=False):
    lines = bench_model.ring_circuit(context, setting["word"], setting["code"], 7, 0, setting["vbp"], setting["levels"], real=real)
    ring = next(k for k, line in enumerate(lines) if line.startswith("xring "))
    lines[ring] = lines[ring].replace(" dco_ring", " " + " ".join(INTERP_NODES) + " dco_ring_exposed")
    if ring_en_held:
        lines = [f"Vring_en_source ring_en_source 0 dc {context.vdd:.6g}" if line.startswith("Vring_en_source") else line
                 for line in lines]
    return lines


def kick_plan(nodes, period, start):
    """(node, instant) of every kick. The nodes take turns a whole cycle apart, so a round kicks them all
    at one instant of the cycle, and each round comes 1/(9 KICKS_PER_NODE) of a cycle later. The main
    nodes switch at multiples of a ninth of the cycle, so their kicks together fall on an even grid of
    their own phase."""
    plan = []
    for m in range(KICKS_PER_NODE):
        for j, node in enumerate(nodes):
            plan.append((node, start + ((m * len(nodes) + j) * KICK_SPACING + m / (9 * KICKS_PER_NODE)) * period))
    return plan


def kick_run(context, setting, tag="isf", nodes=MAIN_NODES + INTERP_NODES):
    period = 1.0 / setting["hz"]
    start = bench_model.RELEASE_S + SETTLE_CYCLES * period
    plan = kick_plan(nodes, period, start)
    stop = plan[-1][1] + 2 * period
    step = period / STEPS_PER_CYCLE
    lines = ring_lines(context, setting, real=False)
    for node in nodes:
        points = ["0 0"]
        for target, instant in plan:
            if target == node:
                peak = 2 * KICK_CHARGE / KICK_WIDTH
                points += [f"{instant - KICK_WIDTH / 2:.6g} 0", f"{instant:.6g} {peak:.6g}", f"{instant + KICK_WIDTH / 2:.6g} 0"]
        lines.append(f"Ikick_{node} 0 {node} pwl({' '.join(points)})")
    probes = " ".join(f"v({node})" for node in MAIN_NODES + INTERP_NODES)
    control = [".control", "set noaskquit", "set wr_singlescale", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               f"wrdata {tag}.txt {probes}", ".endc"]
    deck = context.write_deck(tag, "\n".join(lines + control), include=(str(exposed_ring(context)),))
    context.run_ngspice(deck, minutes=30)
    columns = bench_model.read_columns(context.path(f"{tag}.txt"))
    return plan, columns


def isf_samples(context, setting, columns, plan):
    """(node, own phase, delay per charge in s/C) of every kick, and the run's edge record."""
    period = 1.0 / setting["hz"]
    mid = context.vdd / 2
    times = columns[0]
    names = MAIN_NODES + INTERP_NODES
    rises = {name: crossings(times, columns[1 + k], mid, "rise") for k, name in enumerate(names)}
    falls = {name: crossings(times, columns[1 + k], mid, "fall") for k, name in enumerate(names)}
    begin = plan[0][1] - period
    edges = {}
    for name in MAIN_NODES:
        edges[f"{name}_rise"] = [t for t in rises[name] if t > begin]
        edges[f"{name}_fall"] = [t for t in falls[name] if t > begin]
    shifts, residual = kick_shifts(edges, [instant for _, instant in plan], period)
    samples = [(node, own_phase(instant, rises[node], period), shift / KICK_CHARGE)
               for (node, instant), shift in zip(plan, shifts)]
    return samples, residual, rises


# DEVICE NOISE
# Each bias point holds every ring node at its voltage at one instant of the cycle, so the noise current of
# the devices on a node flows into its own holding source, read as a voltage across a 1 ohm sensing
# source. The deck holds the ring's own stage and interpolating instances only, because below 100 MHz the
# bank and proportional switches reach the nodes through open capacitors, and gates add no channel noise.
# vbp and the weights are sources here, since the bias and DAC noise are counted through df/dv.

def stage_lines():
    ring = (ROOT / "spice" / "dco_ring.sp").read_text()
    lines = re.findall(r"(?im)^x\S+\s.*\s(?:nor_stage|nor_interp)\s*$", ring)
    if len(lines) != len(MAIN_NODES) + len(INTERP_NODES):
        raise BenchError(f"dco_ring has {len(lines)} stage and interpolating instances, not 16")
    return [line.replace(" vss ", " 0 ").rstrip() for line in lines]


def noise_deck(context, setting, name, voltages):
    levels = setting["levels"][setting["code"]]
    lines = ["Vdd vdd 0 {vdd}", f"Vbp vbp 0 {setting['vbp']:.6g}", f"Vw_int vw_int 0 {levels[0]:.6g}",
             f"Vw_main vw_main 0 {levels[1]:.6g}"] + stage_lines()
    names = MAIN_NODES + INTERP_NODES
    for node in names:
        lines += [f"Vhold_{node} {node} 0 dc {voltages[0][node]:.6g}", f"Hsense_{node} sense_{node} 0 Vhold_{node} 1"]
    lines += ["Vnoise_input noise_input 0 dc 0 ac 1", "Rnoise_input noise_input 0 1k"]
    # KLU breaks .noise, so the default sparse solver runs these decks. Each noise analysis adds two
    # plots, its spectrum first.
    control = [".option sparse", ".control", "set noaskquit"]
    plot = 1
    for index, point in enumerate(voltages):
        for node in names:
            control.append(f"alter Vhold_{node} dc={point[node]:.6g}")
        for node in names:
            control += [f"noise v(sense_{node}) Vnoise_input lin 2 {NOISE_LOW_HZ:.6g} {NOISE_HIGH_HZ:.6g}",
                        f"let low_{index}_{node} = noise{plot}.onoise_spectrum[0]",
                        f"let high_{index}_{node} = noise{plot}.onoise_spectrum[1]",
                        f"print low_{index}_{node} high_{index}_{node}"]
            plot += 2
    control.append(".endc")
    return context.write_deck(name, "\n".join(lines + control))


def white_and_flicker(low, high):
    """White level (A^2/Hz) and flicker coefficient (A^2, S = F/f) from densities (A/sqrt(Hz)) at the two
    noise frequencies."""
    low, high = low ** 2, high ** 2
    flicker = (low - high) / (1.0 / NOISE_LOW_HZ - 1.0 / NOISE_HIGH_HZ)
    return max(high - flicker / NOISE_HIGH_HZ, 0.0), max(flicker, 0.0)


def device_noise(context, setting, columns, rises):
    """(node, own phase, white A^2/Hz, flicker A^2) at SNAPSHOTS instants. The instants are a ninth of a
    cycle over SNAPSHOTS apart, so the main nodes, which switch a ninth of a cycle apart, together
    give an even grid of their own phase."""
    period = 1.0 / setting["hz"]
    names = MAIN_NODES + INTERP_NODES
    times = numpy.array(columns[0])
    first = next(t for t in rises["n0"] if t > bench_model.RELEASE_S + (SETTLE_CYCLES - 1.2) * period)
    instants = [first + (m + 0.5) * period / (9 * SNAPSHOTS) for m in range(SNAPSHOTS)]
    voltages = [{name: float(numpy.interp(t, times, columns[1 + k])) for k, name in enumerate(names)} for t in instants]
    measured = context.run_ngspice(noise_deck(context, setting, "noise_points", voltages), minutes=20)
    samples = []
    for index, instant in enumerate(instants):
        for node in names:
            white, flicker = white_and_flicker(measured.need(f"low_{index}_{node}"), measured.need(f"high_{index}_{node}"))
            samples.append((node, own_phase(instant, rises[node], period), white, flicker))
    return samples


# SENSITIVITIES
# Ring runs of the settled FCW 12 setting on the real blocks with one weight or the supply moved either way.

def sensitivities(context, setting):
    period = 1.0 / setting["hz"]
    jobs = []
    for target in ("vw_int", "vw_main", "vdd"):
        for sign in (-1, 1):
            jobs.append((target, sign))

    def run(job):
        target, sign = job
        tag = f"shift_{target}_{'low' if sign < 0 else 'high'}"
        lines = ring_lines(context, setting, real=True)
        shift = sign * SHIFT_V
        if target == "vdd":
            lines = [f"Vdd vdd 0 {context.vdd + shift:.6g}" if line.startswith("Vdd ") else line for line in lines]
        else:
            lines = [re.sub(rf"\b{target}\b", f"{target}_dac", line) if line.startswith(("xdac_", "Cwire_")) else line
                     for line in lines]
            lines.append(f"Vshift_{target} {target} {target}_dac dc {shift:.6g}")
        # The bench's own step limit holds, since 40 steps a cycle (8.3 ps) stopped the scaled ring at ff.
        step = min(period / bench_model.STEPS_PER_CYCLE, bench_model.longest_step(context))
        control = [".control", "set noaskquit", "set wr_singlescale",
                   f"tran {step:.4g} {bench_model.run_stop(period):.4g} 0 {step:.4g}", f"wrdata {tag}.txt v(n0)",
                   ".endc"]
        deck = context.write_deck(tag, "\n".join(lines + control), include=(str(exposed_ring(context)),))
        context.run_ngspice(deck, minutes=20)
        columns = bench_model.read_columns(context.path(f"{tag}.txt"))
        rises = crossings(columns[0], columns[1], context.vdd / 2, "rise")
        if len(rises) < 3:
            raise BenchError(f"{tag}: fewer than three n0 rises")
        return (len(rises) - 2) / (rises[-1] - rises[1])

    found = parallel(run, jobs, workers=WORKERS)
    result = {}
    for k, (target, _) in enumerate(jobs[::2]):
        result[target] = (found[2 * k + 1] - found[2 * k]) / (2 * SHIFT_V)
    return result


# BIAS AND DAC NOISE
# The bias and both weight DACs at the settled code, bypass open as in closed loop, loaded by the ring's
# gates: .noise of vbp, vw_int and vw_main from 100 kHz to 100 MHz.

NOISE_HZ = [1e5 * 10 ** (k / 5) for k in range(16)]


def block_noise(context, setting):
    lines = ["Vdd vdd 0 {vdd}"] + bench_model.bias_and_weights(context, setting["code"]) + bench_model.vbp_loads()
    lines += bench_model.weight_loads()
    lines = [f"Vbypass_drive bypass_drive 0 {context.vdd:.6g}" if line.startswith("Vbypass_drive") else line for line in lines]
    lines += ["Vnoise_input noise_input 0 dc 0 ac 1", "Rnoise_input noise_input 0 1k"]
    control = [".option sparse", ".control", "set noaskquit", "op"]
    for plot, net in enumerate(("vbp", "vw_int", "vw_main")):
        control += [f"noise v({net}) Vnoise_input dec 5 100k 100meg"]
        control += [f"let {net}_{k} = noise{2 * plot + 1}.onoise_spectrum[{k}]" for k in range(len(NOISE_HZ))]
        control += [f"print " + " ".join(f"{net}_{k}" for k in range(len(NOISE_HZ)))]
    control.append(".endc")
    deck = context.write_deck("block_noise", "\n".join(lines + control))
    measured = context.run_ngspice(deck, minutes=20)
    return {net: [measured.need(f"{net}_{k}") for k in range(len(NOISE_HZ))] for net in ("vbp", "vw_int", "vw_main")}


# SOURCES FILE

def write_sources(context, setting, isf, noise, sensitivity, bias, dfdvbp):
    """Ring, bias and DAC noise as the model reads it: the ring's white and flicker terms of the excess
    delay rate, summed over the nodes, and the frequency noise of each block at the noise frequencies."""
    hz = setting["hz"]
    groups = {"main": MAIN_NODES, "interp": INTERP_NODES}
    white_total, flicker_total = 0.0, 0.0
    lines = [f"carrier_hz {hz:.9g}"]
    for group, nodes in groups.items():
        kicks = [(phase, value) for node, phase, value in isf if node in nodes]
        points = [(phase, white, flicker) for node, phase, white, flicker in noise if node in nodes]
        h = on_grid(kicks)
        white = on_grid([(phase, value) for phase, value, _ in points])
        sigma = on_grid([(phase, math.sqrt(value)) for phase, _, value in points])
        # The bound on flicker upconversion: the mean of |h| sigma over the node's devices together is
        # at least as large as for any split of the node's noise among its devices.
        white_node = float(numpy.mean(h ** 2 * white))
        flicker_node = float(numpy.mean(numpy.abs(h) * sigma)) ** 2
        white_total += len(nodes) * white_node
        flicker_total += len(nodes) * flicker_node
        lines.append(f"isf_{group} {len(kicks)} kicks, rms {float(numpy.sqrt(numpy.mean(h ** 2))):.6g} s/C, "
                     f"mean {float(numpy.mean(h)):.6g} s/C, white {white_node:.6g}, flicker {flicker_node:.6g}")
    lines += [f"ring_white {white_total:.6g}", f"ring_flicker {flicker_total:.6g}"]
    gains = {"vbp": dfdvbp, "vw_int": sensitivity["vw_int"], "vw_main": sensitivity["vw_main"]}
    for net, values in bias.items():
        for f, density in zip(NOISE_HZ, values):
            lines.append(f"fm {net} {f:.6g} {(gains[net] * density) ** 2:.6g}")
    lines.append(f"supply_hz_per_v {sensitivity['vdd']:.6g}")
    path = context.path("noise_sources.txt")
    path.write_text("\n".join(lines) + "\n")
    return path


def sources(context, setting):
    """Run the ISF, the device noise, the sensitivities and the block noise at the settled FCW 12 setting;
    returns the sources file for the model."""
    plan, columns = kick_run(context, setting)
    isf, residual, rises = isf_samples(context, setting, columns, plan)
    note(f"ISF fit residual {residual * 1e15:.1f} fs")
    noise = device_noise(context, setting, columns, rises)
    sensitivity = sensitivities(context, setting)
    bias = block_noise(context, setting)
    path = write_sources(context, setting, isf, noise, sensitivity, bias, setting["dfdvbp"])
    table = context.path("isf_samples.txt")
    table.write_text("".join(f"{node} {phase:.5f} {value:.6g}\n" for node, phase, value in isf))
    return path, isf, sensitivity
