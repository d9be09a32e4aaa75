"""Reset test of the logic in Icarus: outputs still unknown after reset."""
import re
import subprocess

import loop_deck
from spicerun import BenchError, emit, note


def main(context):
    root = context.root
    image = context.path("reset_test.vvp")
    sources = [root / "tests/rtl/reset_test.sv", *loop_deck.rtl_sources(root)]
    built = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    if done.returncode != 0 or len(found) != 1 or not re.search(r"(?m)^(PASS|FAIL) ", done.stdout):
        raise BenchError(f"the reset test gave no result: {(done.stdout + done.stderr).strip()[-400:]}")
    for line in re.findall(r"(?m)^FAIL .*$", done.stdout):
        note(line)
    emit("unknown_outputs", int(found[0]))
