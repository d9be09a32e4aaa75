"""The 48-cycle transistor loop at tt behind `make loop`, with the bench's own presets."""
import bench_loop
from spicerun import BenchError

CYCLES = 48


def main(context):
    if context.corner != "tt":
        raise BenchError("the long loop runs at tt only")
    bench_loop.run_loop(context, CYCLES)
