#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_tdc  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402


def transitions(context, tag, word, integral, shifts):
    """Ring crossings and sampler leads of the 18 transitions, as the tdc bench finds them for one seed."""
    ring = bench_tdc.run_ring(context, tag, word, integral, bench_tdc.alter_lines(shifts))
    leads = bench_tdc.measure_leads(context, tag, ring, bench_tdc.alter_lines(bench_tdc.replay_shifts(shifts)))
    keys = sorted(ring.crossings)
    return [ring.crossings[key] - ring.start for key in keys], [leads[key] for key in keys]


def main():
    parser = argparse.ArgumentParser(description="Show that two mismatch seeds differ and that one seed repeats.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--word", type=int, required=True, help="cap word, as the tdc bench found it")
    parser.add_argument("--integral", type=int, required=True)
    arguments = parser.parse_args()
    try:
        context = spicerun.standalone("tdc_seed_check", arguments.corner)
        device_list = bench_tdc.device_table(context)
        runs = {}
        for tag, seed in (("seed1_first", 1), ("seed1_again", 1), ("seed2", 2)):
            runs[tag] = transitions(context, tag, arguments.word, arguments.integral,
                                    bench_tdc.offsets(device_list, seed))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    verdict = 0
    for index, name in ((0, "crossing"), (1, "lead")):
        repeat = max(abs(a - b) for a, b in zip(runs["seed1_first"][index], runs["seed1_again"][index]))
        spread = max(abs(a - b) for a, b in zip(runs["seed1_first"][index], runs["seed2"][index]))
        print(f"seed 1 against seed 1: largest {name} difference {repeat * 1e12:.4f} ps")
        print(f"seed 1 against seed 2: largest {name} difference {spread * 1e12:.4f} ps")
        if repeat != 0 or spread <= 0:
            verdict = 1
    print(f"CPU {context.cpu_seconds:.1f} s")
    return verdict


if __name__ == "__main__":
    sys.exit(main())
