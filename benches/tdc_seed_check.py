#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_tdc  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402


def crossings(context, tag, word, integral, device_list, seed):
    """Times of the 18 adjacent-node crossings after the first n0 rise, from the tdc bench's first run."""
    wave = bench_tdc.run_round(context, tag, word, integral, [], bench_tdc.mismatch_lines(device_list, seed))
    time, signals = bench_tdc.read_wave(wave)
    rises = bench_tdc._edges(wave, "n0", "mid", bench_tdc.FIRST_EDGE_S, "rise")
    found = []
    for flop in range(9):
        ups, downs = bench_tdc.difference_crossings(time, signals[f"n{flop}"], signals[f"n{(flop + 1) % 9}"], rises[0])
        found += [ups[0] - rises[0], downs[0] - rises[0]]
    return found


def main():
    parser = argparse.ArgumentParser(description="Show that two mismatch seeds differ and that one seed repeats.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--word", type=int, required=True, help="cap word, as the tdc bench found it")
    parser.add_argument("--integral", type=int, required=True)
    arguments = parser.parse_args()
    try:
        context = spicerun.standalone("tdc_seed_check", arguments.corner)
        cells = bench_tdc.subcircuits([context.netlist, bench_tdc.ROOT / "spice" / "dco_ring.sp",
                                       bench_tdc.ROOT / "spice" / "tdc_sampler.sp"])
        device_list = bench_tdc.devices(cells, bench_tdc.instances())
        first = crossings(context, "seed1_first", arguments.word, arguments.integral, device_list, 1)
        again = crossings(context, "seed1_again", arguments.word, arguments.integral, device_list, 1)
        other = crossings(context, "seed2", arguments.word, arguments.integral, device_list, 2)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    repeat = max(abs(a - b) for a, b in zip(first, again))
    spread = max(abs(a - b) for a, b in zip(first, other))
    print(f"seed 1 against seed 1: largest crossing difference {repeat * 1e12:.4f} ps")
    print(f"seed 1 against seed 2: largest crossing difference {spread * 1e12:.4f} ps")
    return 0 if repeat == 0 and spread > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
