import re
import subprocess
import sys
import time
from pathlib import Path

from spicerun import BenchError, emit, note

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "bin" / "caiven_logic_bench"


def main(context):
    begin = time.process_time()
    if not BENCH.is_file():
        raise BenchError(f"{BENCH} is missing: run 'make model' first")
    done = subprocess.run([str(BENCH)], capture_output=True, text=True, timeout=1200)
    for line in done.stdout.splitlines():
        if line.startswith(("PASS", "FAIL")):
            note(line)
    if done.returncode != 0:
        raise BenchError(f"the logic bench stopped with {done.returncode}: {done.stderr.strip()[-300:]}")

    # Every case prints PASS or FAIL, and the count of FAIL lines must match the figure.
    figures = dict(re.findall(r"(?m)^(failures|checks) = (\d+)$", done.stdout))
    if set(figures) != {"failures", "checks"}:
        raise BenchError("the logic bench printed no failures or checks line")
    failures = int(figures["failures"])
    listed = len(re.findall(r"(?m)^FAIL ", done.stdout))
    cases = len(re.findall(r"(?m)^(PASS|FAIL) ", done.stdout))
    if listed != failures or cases != int(figures["checks"]) or cases == 0:
        raise BenchError(f"the logic bench's summary ({failures} of {figures['checks']}) does not match its "
                         f"{listed} FAIL lines of {cases}")
    cpu = re.findall(r"caiven_logic_bench: ([\d.]+) s CPU", done.stderr)
    emit("failures", failures)
    emit("cpu_seconds", (float(cpu[-1]) if cpu else 0.0) + time.process_time() - begin)


if __name__ == "__main__":
    sys.exit("run through benches/run.py logic")
