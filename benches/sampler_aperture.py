#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from spicerun import BenchError, note  # noqa: E402

CROSSING_S = 300e-12
SLOPE_V_PER_S = 7.5e9           # each input, so the pair difference moves 15 mV/ps as at the ring's low crossings
LOW_LEVEL = 0.05
SOURCE_OHMS = 2000              # ring node output resistance
SEARCH_S = (200e-12, 400e-12)
BISECTIONS = 11
READ_S = 690e-12


def ramp(context, rising, level):
    """An input that crosses level at CROSSING_S with the bench slope, clipped at the rails."""
    low, high = LOW_LEVEL, context.vdd
    start = CROSSING_S - ((level - low) if rising else (high - level)) / SLOPE_V_PER_S
    stop = CROSSING_S + ((high - level) if rising else (level - low)) / SLOPE_V_PER_S
    first, last = (low, high) if rising else (high, low)
    return f"pwl(0 {first} {max(start, 1e-12):.6e} {first} {stop:.6e} {last})"


def deck(context, name, clock_s, level, rising):
    """n0 and n1 cross at level, the other nodes sit at the rails. The first clock edge, at 60 ps, sets
    state0 to the value the inputs give before the crossing, so an undecided second edge reads as before."""
    rails = [f"Vnode{index} n{index} 0 {LOW_LEVEL if index % 2 == 0 else '{vdd}'}" for index in range(2, 9)]
    states = " ".join(f"state{index}" for index in range(9))
    body = "\n".join([
        "Vsupply vdd 0 {vdd}",
        f"Vplus plus 0 {ramp(context, rising, level)}",
        f"Vminus minus 0 {ramp(context, not rising, level)}",
        f"Rplus plus n0 {SOURCE_OHMS}",
        f"Rminus minus n1 {SOURCE_OHMS}",
        *rails,
        f"Vclock clock 0 pwl(0 {{vdd}} 50p {{vdd}} 70p 0 140p 0 160p {{vdd}} {clock_s - 10e-12:.6e} {{vdd}} "
        f"{clock_s + 10e-12:.6e} 0)",
        "xdriver clock ref_in vdd 0 logic_driver",
        "xretime ref_in 0 fref_s ckr clk_ref vdd 0 ref_retime",
        "Cckr ckr 0 1f",
        "Cclk_ref clk_ref 0 1f",
        f"xsampler n0 n1 n2 n3 n4 n5 n6 n7 n8 fref_s {states} vdd 0 tdc_sampler",
        *[f"Cstate{index} state{index} 0 1f" for index in range(9)],
        ".tran 0.5p 700p 0 1p",
        ".control",
        "run",
        f"meas tran state_read find v(state0) at={READ_S:.4g}",
        ".endc",
    ])
    return context.write_deck(name, body, include=("tdc_sampler.sp",))


def decision_instant(context, level, rising):
    """Time from the source edge (before ref_retime's two inverters) to the crossing at which state0 flips."""
    def decided(clock_s):
        path = deck(context, f"aperture_{level:.3f}_{int(rising)}", clock_s, level, rising)
        return context.run_ngspice(path, minutes=5).need("state_read") > 0.5 * context.vdd

    early, late = SEARCH_S
    before = decided(early)
    if decided(late) == before:
        raise BenchError(f"state0 does not flip between {early:.3g} and {late:.3g} s at {level} V")
    for _ in range(BISECTIONS):
        middle = 0.5 * (early + late)
        if decided(middle) == before:
            early = middle
        else:
            late = middle
    return CROSSING_S - 0.5 * (early + late)


def node_load(context, clock_level):
    """Charge that n0 takes from 0.1 to 0.6 V over the swing, against 16 fins of NMOS gate on the same ramp."""
    rails = [f"Vnode{index} n{index} 0 {LOW_LEVEL if index % 2 == 0 else '{vdd}'}" for index in range(2, 9)]
    states = " ".join(f"state{index}" for index in range(9))
    body = "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Vnode0 n0 0 pwl(0 0.1 100p 0.6)",
        "Vgate gate 0 pwl(0 0.1 100p 0.6)",
        "Vnode1 n1 0 0.35",
        *rails,
        f"Vclock fref_s 0 {clock_level}",
        f"xsampler n0 n1 n2 n3 n4 n5 n6 n7 n8 fref_s {states} vdd 0 tdc_sampler",
        "Nreference 0 gate 0 0 nmos_lvt l=20n nfin=16",
        ".tran 0.1p 100p",
        ".control",
        "run",
        "meas tran node_charge integ i(vnode0) from=0 to=100p",
        "meas tran gate_charge integ i(vgate) from=0 to=100p",
        ".endc",
    ])
    path = context.write_deck(f"load_{'hold' if clock_level else 'track'}", body, include=("tdc_sampler.sp",))
    result = context.run_ngspice(path, minutes=5)
    return -result.need("node_charge") / 0.5, -result.need("gate_charge") / 0.5


def main():
    parser = argparse.ArgumentParser(description="Decision instant of the TDC sampler against the crossing level.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--levels", default="0.25,0.35,0.45")
    parser.add_argument("--rising-only", action="store_true", help="only n0 rising through the level")
    parser.add_argument("--load", action="store_true", help="only the ring node load in track and in hold")
    arguments = parser.parse_args()
    try:
        context = spicerun.standalone("sampler_aperture", arguments.corner)
        if arguments.load:
            for phase, level in (("track", 0), ("hold", context.vdd)):
                node, gate = node_load(context, level)
                print(f"{phase}: n0 takes {node * 1e15:.3f} fF, 16 fins of gate {gate * 1e15:.3f} fF", flush=True)
            return 0
        for level in (float(item) for item in arguments.levels.split(",")):
            for rising in (True,) if arguments.rising_only else (True, False):
                instant = decision_instant(context, level, rising)
                print(f"level {level:.2f} V, n0 {'rising' if rising else 'falling'}: {instant * 1e12:.2f} ps", flush=True)
        note(f"{context.cpu_seconds:.1f} s CPU in ngspice")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
