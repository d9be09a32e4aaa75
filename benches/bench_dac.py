import bisect
import math
import re
import sys
from pathlib import Path

import spicerun
from spicerun import BenchError, emit, note

HERE = Path(__file__).resolve().parent
SPICE = HERE.parent / "spice"
CODES = 128
BITS = 7
HOLD_PS = 4000   # one reference cycle a code, as the integral sigma-delta moves it
EDGE_PS = 10

# STEP RUN
BAND_WORD = 63                  # band 21, about 3.0 GHz at tt
PROP_UNITS = 7
RELEASE_S = 1e-9
STEP_CODES = (63, 64, 63, 71, 72)   # two carries through every tree level, a fine step, an LSB step mid string
STEP_TIMES_S = (6e-9, 12e-9, 18e-9, 24e-9)
ONE_LSB_STEPS = (0, 1, 3)
EIGHT_LSB_STEP = 2
STOP_S = 30e-9
AVERAGE_S = 1e-9                # final level taken as the mean over the last nanosecond of a hold
LONGEST_STEP_S = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}


# NETLIST HELPERS

def ports(cell):
    path = SPICE / f"{cell}.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    match = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", path.read_text())
    if not match or match[1].lower() != cell:
        raise BenchError(f"{path.name} does not define subcircuit {cell}")
    return match[2].split()


def instance(name, cell, nets):
    """One subcircuit line; every port must have a net, so a changed port list fails here."""
    missing = [port for port in ports(cell) if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports the dac bench does not drive: {', '.join(missing)}")
    return f"x{name} " + " ".join(nets[port] for port in ports(cell)) + f" {cell}"


def devices(cell):
    """Kit transistors in one subcircuit file (instance lines starting with N)."""
    text = (SPICE / f"{cell}.sp").read_text()
    return sum(1 for line in text.splitlines() if re.match(r"(?i)^N\w*\s", line))


def driven(name, level):
    """A logic input through its logic_driver from a static source at the inverted level."""
    return [f"V{name}_b {name}_b 0 {'0' if level else '{vdd}'}", f"xdrive_{name} {name}_b {name} vdd 0 logic_driver",
            f"Cwire_{name} {name} 0 {{wire_cap}}"]


def bias_lines():
    nets = {"vbp": "vbp", "vtop": "vtop", "vfloor": "vfloor", "bypass": "bypass", "vdd": "vdd", "vss": "0"}
    lines = ["* BIAS", "Vsupply vdd 0 {vdd}"]
    if "bypass" in ports("bias_mirror"):
        # The vbp filter is bypassed, as while the ring is held, so vbp is settled from the start.
        lines += driven("bypass", 1)
    lines.append(instance("bias", "bias_mirror", nets))
    lines += ["Cwire_vbp vbp 0 {wire_cap}", "Cwire_vtop vtop 0 {wire_cap}", "Cwire_vfloor vfloor 0 {wire_cap}"]
    return lines


def ring_lines(ring_en_source):
    """The real ring on both weight outputs, with its next stages as in the dco bench."""
    nets = {"vbp": "vbp", "vw_main": "vw_main", "vw_int": "vw_int", "ring_en": "ring_en", "vdd": "vdd_ring", "vss": "0"}
    lines = ["", "* RING", "Vring vdd_ring 0 {vdd}"]
    for port in ports("dco_ring"):
        match = re.fullmatch(r"(n|cap|prop|range)(\d+)", port)
        if not match:
            continue
        nets[port] = port
        kind, index = match[1], int(match[2])
        if kind == "cap":
            lines += driven(port, BAND_WORD >> index & 1)
        elif kind == "prop":
            lines += driven(port, index < PROP_UNITS)
        elif kind == "range":
            lines += driven(port, 0)
    lines += [f"Vring_en_b ring_en_b 0 {ring_en_source}", "xdrive_ring_en ring_en_b ring_en vdd 0 logic_driver",
              "Cwire_ring_en ring_en 0 {wire_cap}"]
    lines.append(instance("ring", "dco_ring", nets))
    for node in range(9):
        lines.append(f"Nsample_plus{node} 0 n{node} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"Nsample_minus{node} 0 n{node} 0 0 nmos_lvt l=20n nfin=2")
    # out_buffer's input pair on n0, n1, n7 and n8
    for node in (0, 1, 7, 8):
        lines += [f"Nbuffer_p{node} buffer{node} n{node} vdd_ring vdd_ring pmos_lvt l=20n nfin=9",
                  f"Nbuffer_n{node} buffer{node} n{node} 0 0 nmos_lvt l=20n nfin=2",
                  f"Nbuffer_load{node} 0 buffer{node} 0 0 nmos_lvt l=20n nfin=12", f"Cbuffer{node} buffer{node} 0 {{wire_cap}}"]
    # The shunt gives the nodes behind off switches (bank capacitors, unselected tree branches) a DC path
    # for the operating point.
    lines.append(".option rshunt=1e10")
    return lines


def _pwl(levels, times_ps):
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append(f"{times_ps[index]}p {levels[index - 1]}")
            points.append(f"{times_ps[index] + EDGE_PS}p {levels[index]}")
    return " ".join(points)


def code_lines(codes, times_ps):
    """wint follows codes and wmain = 127 - wint. The drivers invert, so each source carries the complement."""
    lines = ["", "* CODES"]
    for bit in range(BITS):
        int_bits = [code >> bit & 1 for code in codes]
        lines.append(f"Vint{bit} int_drive{bit} 0 PWL({_pwl(['0' if b else '{vdd}' for b in int_bits], times_ps)})")
        lines.append(f"Vmain{bit} main_drive{bit} 0 PWL({_pwl(['{vdd}' if b else '0' for b in int_bits], times_ps)})")
        lines.append(f"xdrive_int{bit} int_drive{bit} wint{bit} vdd 0 logic_driver")
        lines.append(f"xdrive_main{bit} main_drive{bit} wmain{bit} vdd 0 logic_driver")
        lines.append(f"Cwire_wint{bit} wint{bit} 0 {{wire_cap}}")
        lines.append(f"Cwire_wmain{bit} wmain{bit} 0 {{wire_cap}}")
    lines += ["", "* WEIGHTS"]
    for name, out in (("int", "vw_int"), ("main", "vw_main")):
        nets = {f"code{bit}": f"w{name}{bit}" for bit in range(BITS)}
        nets |= {"vtop": "vtop", "vfloor": "vfloor", "vout": out, "vdd": "vdd", "vss": "0"}
        lines.append(instance(f"dac_{name}", "weight_dac", nets))
    lines += ["Cwire_vw_int vw_int 0 {wire_cap}", "Cwire_vw_main vw_main 0 {wire_cap}"]
    return lines


def _write(workdir, name, header, netlist, body):
    includes = [header, netlist] + [SPICE / f"{cell}.sp" for cell in ("logic_driver", "dco_ring")]
    for path in includes:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    cells = Path(netlist).read_text().lower()
    lines = [f"* dac bench {name}"]
    for path in includes:
        # A leaf cell that the netlist already holds is not included twice.
        if Path(path).parent == SPICE and re.search(rf"(?m)^\.subckt\s+{Path(path).stem}\b", cells):
            continue
        lines.append(f'.include "{path}"')
    text = "\n".join(lines) + "\n" + spicerun._batch_control(body.strip("\n")) + "\n.end\n"
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    return deck


# LEVEL RUN

def _levels_body():
    codes = list(range(CODES))
    lines = bias_lines() + ring_lines("{vdd}") + code_lines(codes, [code * HOLD_PS for code in codes])
    lines += ["", ".control", f"tran 50p {CODES * HOLD_PS}p"]
    for code in codes:
        sample = (code + 1) * HOLD_PS - 20
        lines.append(f"meas tran level_int_{code} find v(vw_int) at={sample}p")
        lines.append(f"meas tran level_main_{code} find v(vw_main) at={sample}p")
    sample = HOLD_PS - 20
    for name in ("vbp", "vtop", "vfloor"):
        lines.append(f"meas tran bias_{name} find v({name}) at={sample}p")
    lines.append(f"meas tran supply_current avg i(vsupply) from=0 to={sample}p")
    lines.append(".endc")
    return "\n".join(lines)


def dac_voltages(workdir, header, netlist, context=None):
    """Levels of both weight DACs driven as in the loop, each read at the end of its reference cycle.

    Returns (weights, bias): weights[I] = (vw_int, vw_main) for wint = I and wmain = 127 - I,
    and bias = {"vbp", "vtop", "vfloor", "supply_current"} in volts and amperes.
    """
    deck = _write(workdir, "dac_levels", header, netlist, _levels_body())
    result = spicerun.run_ngspice(deck, minutes=20, context=context)
    weights = [(result.need(f"level_int_{code}"), result.need(f"level_main_{code}")) for code in range(CODES)]
    bias = {name: result.need(f"bias_{name}") for name in ("vbp", "vtop", "vfloor")}
    bias["supply_current"] = -result.need("supply_current")
    return weights, bias


def linearity(levels, floor, top):
    """DNL of each step and INL of each code, in LSB of (top - floor)/128, against floor + code LSB."""
    if len(levels) != CODES:
        raise BenchError(f"linearity needs {CODES} levels, got {len(levels)}")
    values = [floor, top] + list(levels)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError("linearity got a level that is not a finite number")
    if top <= floor:
        raise BenchError(f"linearity needs top above floor ({top} against {floor})")
    lsb = (top - floor) / CODES
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(levels, levels[1:])]
    inl = [(level - floor) / lsb - code for code, level in enumerate(levels)]
    return dnl, inl


# STEP RUN

def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) < 2:
        raise BenchError(f"{path.name} has no column names")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric") from None
    return columns


def _integral(times, values):
    total, running = [0.0], 0.0
    for index in range(1, len(times)):
        running += (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2
        total.append(running)
    return total


def _integral_at(times, values, integral, at):
    index = max(0, min(bisect.bisect_right(times, at) - 1, len(times) - 2))
    span = times[index + 1] - times[index]
    value = values[index] + (values[index + 1] - values[index]) * (at - times[index]) / span
    return integral[index] + (at - times[index]) * (values[index] + value) / 2


def window_mean(times, values, low, high, integral=None):
    integral = integral or _integral(times, values)
    return (_integral_at(times, values, integral, high) - _integral_at(times, values, integral, low)) / (high - low)


def settling(times, values, start, end, tolerance, window):
    """Time from start after which the mean over a centred window stays within tolerance of the final level.

    The final level is the mean over the last window before end. A window of one ring period removes the
    ring's own ripple, which repeats every cycle and is not a settling error.
    """
    if len(times) != len(values) or len(times) < 3:
        raise BenchError("settling needs equal time and value lists of three points or more")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise BenchError("settling got a sample that is not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("settling needs strictly rising times")
    if not (window > 0 and tolerance > 0 and times[0] <= start and end <= times[-1] and end - start > 3 * window):
        raise BenchError(f"settling window {window:g} s does not fit between {start:g} and {end:g} s")
    integral = _integral(times, values)
    final = window_mean(times, values, end - window, end, integral)
    last = start
    for at in times[bisect.bisect_left(times, start + window / 2):bisect.bisect_right(times, end - window / 2)]:
        if abs(window_mean(times, values, at - window / 2, at + window / 2, integral) - final) > tolerance:
            last = at
    return last - start


def _step_body(context):
    times_ps = [0] + [round(time * 1e12) for time in STEP_TIMES_S]
    step = LONGEST_STEP_S.get(context.corner)
    if step is None:
        raise BenchError(f"no step limit for corner {context.corner}")
    release = f"PWL(0 {{vdd}} {RELEASE_S:g} {{vdd}} {RELEASE_S + 10e-12:g} 0)"
    lines = bias_lines() + ring_lines(release) + code_lines(STEP_CODES, times_ps)
    lines += ["", ".save v(n0) v(vw_int) v(vw_main) v(vtop) v(vfloor)", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=9", f"tran 1p {STOP_S:g} 0 {step:g}",
              "wrdata dac_step.txt n0 vw_int vw_main vtop vfloor", ".endc"]
    return "\n".join(lines)


def step_figures(context):
    deck = _write(context.folder, "dac_step", context.header, context.netlist, _step_body(context))
    context.run_ngspice(deck, minutes=30)
    path = context.path("dac_step.txt")
    columns = read_columns(path)
    for name in ("time", "n0", "vw_int", "vw_main", "vtop", "vfloor"):
        if name not in columns:
            raise BenchError(f"{path.name} has no column {name}")
    times = columns["time"]
    ring = spicerun.measure("freq", path, "n0", "mid", f"{STOP_S - 3e-9:g}", f"{STOP_S:g}")
    period = 1 / ring["frequency_hz"]
    note(f"ring at {ring['frequency_hz'] / 1e9:.3f} GHz during the step run")

    first = STEP_TIMES_S[0]
    top = window_mean(times, columns["vtop"], first - AVERAGE_S, first)
    floor = window_mean(times, columns["vfloor"], first - AVERAGE_S, first)
    lsb = (top - floor) / CODES
    ends = list(STEP_TIMES_S[1:]) + [STOP_S]
    figures = {}
    for name in ("int", "main"):
        values = columns[f"vw_{name}"]
        settle = [settling(times, values, start, end, lsb / 4, period) for start, end in zip(STEP_TIMES_S, ends)]
        ripple = []
        for end in ends:
            window = [value for time, value in zip(times, values) if end - AVERAGE_S <= time <= end]
            ripple.append((max(window) - min(window)) / lsb)
        note(f"vw_{name} settling to a quarter LSB (ns): " + ", ".join(f"{value * 1e9:.2f}" for value in settle))
        figures[name] = (settle, ripple)
    kick = 0.0
    for name, level in (("vtop", top), ("vfloor", floor)):
        kick = max(kick, max(abs(value - level) for time, value in zip(times, columns[name]) if time >= first))
    return figures, kick, lsb


def main(context):
    weights, bias = dac_voltages(context.folder, context.header, context.netlist, context)
    int_levels = [pair[0] for pair in weights]
    main_levels = [weights[CODES - 1 - code][1] for code in range(CODES)]
    int_dnl, int_inl = linearity(int_levels, bias["vfloor"], bias["vtop"])
    main_dnl, main_inl = linearity(main_levels, bias["vfloor"], bias["vtop"])
    lsb = (bias["vtop"] - bias["vfloor"]) / CODES
    worst = min(int_dnl + main_dnl)

    for name in ("vbp", "vtop", "vfloor"):
        emit(f"dac_{name}", bias[name])
    emit("dac_bias_ua", bias["supply_current"] * 1e6)
    emit("dac_span", weights[-1][0] - weights[0][0])
    emit("dac_step_min_mv", (1 + worst) * lsb * 1e3)
    emit("dac_step_max_mv", (1 + max(int_dnl + main_dnl)) * lsb * 1e3)
    emit("dac_dnl_min_lsb", worst)
    emit("dac_dnl_max_lsb", max(int_dnl + main_dnl))
    emit("dac_inl_max_lsb", max(abs(value) for value in int_inl + main_inl))
    emit("dac_monotonic", 1 if worst > -1 else 0)
    emit("dac_devices", devices("weight_dac"))

    figures, kick, lsb = step_figures(context)
    for name in ("int", "main"):
        settle, ripple = figures[name]
        emit(f"dac_settle_{name}_ns", max(settle[index] for index in ONE_LSB_STEPS) * 1e9)
        emit(f"dac_settle_{name}_8lsb_ns", settle[EIGHT_LSB_STEP] * 1e9)
        emit(f"dac_ripple_{name}_lsb", max(ripple))
    emit("dac_kick_mv", kick * 1e3)

    if worst <= -1:
        raise BenchError(f"a weight DAC is not monotonic: DNL {worst:.3f} LSB")


if __name__ == "__main__":
    sys.exit("run through benches/run.py dac")
