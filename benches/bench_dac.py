import sys
from pathlib import Path

import spicerun

HERE = Path(__file__).resolve().parent
CODES = 128
BITS = 7
HOLD_PS = 2500   # code hold in the level run, over the slowest settling of the step deck
EDGE_PS = 10


def _pwl(levels):
    points = [f"0 {levels[0]}"]
    for code in range(1, CODES):
        if levels[code] != levels[code - 1]:
            start = code * HOLD_PS
            points.append(f"{start}p {levels[code - 1]}")
            points.append(f"{start + EDGE_PS}p {levels[code]}")
    return " ".join(points)


def _levels_body():
    lines = ["Vsupply vdd 0 {vdd}", "xbias vbp vtop vfloor vdd 0 bias_mirror", "", "* CODES"]
    lines.append("* wint = I and wmain = 127 - I, one code every hold; the drivers invert, so the sources carry")
    lines.append("* the complement of each bit")
    for bit in range(BITS):
        int_bits = [(code >> bit) & 1 for code in range(CODES)]
        lines.append(f"Vint{bit} int_drive{bit} 0 PWL({_pwl(['0' if b else '{vdd}' for b in int_bits])})")
        lines.append(f"Vmain{bit} main_drive{bit} 0 PWL({_pwl(['{vdd}' if b else '0' for b in int_bits])})")
        lines.append(f"xdrive_int{bit} int_drive{bit} wint{bit} vdd 0 logic_driver")
        lines.append(f"xdrive_main{bit} main_drive{bit} wmain{bit} vdd 0 logic_driver")
    lines += ["", "* WEIGHTS"]
    lines.append("xdac_int " + " ".join(f"wint{bit}" for bit in range(BITS)) + " vtop vfloor vw_int vdd 0 weight_dac")
    lines.append("xdac_main " + " ".join(f"wmain{bit}" for bit in range(BITS)) + " vtop vfloor vw_main vdd 0 weight_dac")
    lines += ["Cwire_vw_int vw_int 0 {wire_cap}", "Cwire_vw_main vw_main 0 {wire_cap}", ""]
    lines += ["* RING GATE LOAD",
              "* Without it a switch edge kicks the bare output by a third of a volt, far beyond the loop's case",
              "Nload_int 0 vw_int 0 0 nmos_lvt l=40n nfin=144",
              "Nload_main 0 vw_main 0 0 nmos_lvt l=40n nfin=1728", ""]
    lines += [".control", f"tran 100p {CODES * HOLD_PS}p"]
    for code in range(CODES):
        sample = (code + 1) * HOLD_PS - 20
        lines.append(f"meas tran level_int_{code} find v(vw_int) at={sample}p")
        lines.append(f"meas tran level_main_{code} find v(vw_main) at={sample}p")
    sample = HOLD_PS - 20
    for name in ("vbp", "vtop", "vfloor"):
        lines.append(f"meas tran bias_{name} find v({name}) at={sample}p")
    lines.append("meas tran supply_current avg i(vsupply) from=0 to=" + f"{sample}p")
    lines.append(".endc")
    return "\n".join(lines)


def _write(workdir, name, header, netlist, body):
    includes = [header, netlist, HERE.parent / "spice" / "logic_driver.sp"]
    for path in includes:
        if not Path(path).is_file():
            raise spicerun.BenchError(f"{path} is missing")
    text = f"* dac bench {name}\n" + "".join(f'.include "{path}"\n' for path in includes)
    text += spicerun._batch_control(body.strip("\n")) + "\n.end\n"
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    return deck


def dac_voltages(workdir, header, netlist, context=None):
    """Levels of both weight DACs driven as in the loop, read 2.5 ns after each code step.

    Returns (weights, bias): weights[I] = (vw_int, vw_main) for wint = I and wmain = 127 - I,
    and bias = {"vbp", "vtop", "vfloor", "supply_current"} in volts and amperes.
    """
    deck = _write(workdir, "dac_levels", header, netlist, _levels_body())
    result = spicerun.run_ngspice(deck, minutes=20, context=context)
    weights = [(result.need(f"level_int_{code}"), result.need(f"level_main_{code}")) for code in range(CODES)]
    bias = {name: result.need(f"bias_{name}") for name in ("vbp", "vtop", "vfloor")}
    bias["supply_current"] = -result.need("supply_current")
    return weights, bias


def steps(values):
    return [later - earlier for earlier, later in zip(values, values[1:])]


def main(context):
    weights, bias = dac_voltages(context.folder, context.header, context.netlist, context)
    int_steps = steps([pair[0] for pair in weights])
    main_steps = [-step for step in steps([pair[1] for pair in weights])]
    worst = min(int_steps + main_steps)

    for name in ("vbp", "vtop", "vfloor"):
        spicerun.emit(f"dac_{name}", bias[name])
    spicerun.emit("dac_bias_ua", bias["supply_current"] * 1e6)
    spicerun.emit("dac_span", weights[-1][0] - weights[0][0])
    spicerun.emit("dac_step_min_mv", worst * 1e3)
    spicerun.emit("dac_step_max_mv", max(int_steps + main_steps) * 1e3)
    spicerun.emit("dac_monotonic", 1 if worst > 0 else 0)

    deck = _write(context.folder, "dac_step", context.header, context.netlist, (HERE / "dac_step.sp").read_text())
    step = context.run_ngspice(deck, minutes=20)
    settle = [step.need(name) for name in ("settle_int_up_ns", "settle_int_down_ns",
                                            "settle_main_down_ns", "settle_main_up_ns")]
    spicerun.emit("dac_settle_int_ns", max(settle[:2]))
    spicerun.emit("dac_settle_main_ns", max(settle[2:]))
    spicerun.emit("dac_kick_mv", max(step.need("kick_top_mv"), step.need("kick_floor_mv")))
    spicerun.emit("dac_rout_int_kohm", step.need("rout_int_kohm"))
    spicerun.emit("dac_rout_main_kohm", step.need("rout_main_kohm"))

    if worst <= 0:
        raise spicerun.BenchError(f"a weight DAC is not monotonic: smallest step {worst * 1e3:.3f} mV")


if __name__ == "__main__":
    sys.exit("run through benches/run.py dac")
