# API: main(context) gets a Context. context.write_deck(name, body, include=("dco_ring.sp",)) -> Path,
# context.run_ngspice(deck, minutes=30, may_fail=()) -> Measures (dict of name: float, .cpu_seconds, .log),
# parallel(function, items, workers=2), measure(kind, *arguments) -> dict, emit(name, value), note(text), BenchError.

import concurrent.futures
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "caiven.toml"
LIMITS = ROOT / "signoff" / "caiven.limits.toml"
MEASURE_TOOL = ROOT / "build" / "bin" / "caiven_measure"

# Lines of an ngspice log that void its results. An ASAP7 run that aborts can still exit with 0.
ABORT = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|aborted|Timestep too small|no such command|"
                   r"Unable to open input file|^\s*Undefined parameter|is not a valid .* line, ignored|"
                   r"Too (few|many) parameters for subcircuit|interrupted due to error")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^\s*(\w+)\s*=\s*failed\s*$", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(Exception):
    pass


# MESSAGES

def emit(name, value):
    """Print one figure for signoff. A missing or non-finite value is an error, never a silent zero."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise BenchError(f"figure name '{name}' is not a plain identifier")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"figure {name} has no numeric value ({value!r})") from None
    if not math.isfinite(number):
        raise BenchError(f"figure {name} is {number}")
    print(f"{name} = {number:.6g}", flush=True)


def note(text):
    """Progress to stderr. Signoff reads the merged streams, so a note never takes the form 'name = value'."""
    print(f"# {text}", file=sys.stderr, flush=True)


# CONFIGURATION FILES

def _toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None


def leaf_cells():
    return list(_toml(CONFIG).get("library", {}).get("cells", []))


def bench_cells(name):
    for bench in _toml(CONFIG).get("bench", []):
        if bench.get("name") == name:
            cells = bench.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
    return leaf_cells()


def corner_table():
    return {corner["name"]: corner for corner in _toml(LIMITS).get("corner", [])}


# CONTEXT

@dataclass
class Context:
    bench: str
    corner: str
    folder: Path                 # work folder, SIGNOFF_DIR under signoff
    header: Path
    netlist: Path
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)   # res_scale, cap_scale, wire_cap, wire_scale and any --at
    standalone: bool = False
    root: Path = ROOT
    environment: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0     # sum over every run of this context
    _lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def param(self, name):
        if name not in self.params:
            raise BenchError(f"corner parameter {name} is not set at corner {self.corner}")
        return self.params[name]

    def path(self, name):
        return self.folder / name

    def write_deck(self, name, body, include=()):
        """Write NAME.sp into the work folder: title, header, leaf netlist, the listed spice/ files, then body."""
        leaves = {cell.lower() for cell in leaf_cells()}
        lines = [f"* {self.bench} bench {name} at corner {self.corner}"]
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f'.include "{path}"')
        for item in include:
            path = Path(item) if Path(item).is_absolute() else self.root / "spice" / item
            if path.stem.lower() in leaves:
                raise BenchError(f"{path.name} is a leaf cell, already in the netlist: include only the levels above it")
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f'.include "{path}"')
        text = "\n".join(lines) + "\n" + _batch_control(body.strip("\n")) + "\n"
        if not re.search(r"(?im)^\.end\s*$", text):
            text += ".end\n"
        deck = self.folder / (name if name.endswith(".sp") else f"{name}.sp")
        deck.write_text(text)
        return deck

    def run_ngspice(self, deck, minutes=30, may_fail=()):
        """Run one deck in batch mode on one thread. Returns its measures, or raises BenchError."""
        return run_ngspice(deck, minutes, may_fail, self)

    def _add_cpu(self, seconds):
        with self._lock:
            self.cpu_seconds += seconds


def _batch_control(body):
    # In batch mode ngspice runs the netlist's analyses again after a .control block that has no quit,
    # which doubles the run time, so quit is added at the end of the block.
    blocks = list(re.finditer(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", body))
    if not blocks or re.search(r"(?im)^\s*(quit|exit)\b", blocks[-1][1]):
        return body
    end = blocks[-1].end(1)
    return body[:end] + "quit\n" + body[end:]


def from_signoff(bench):
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    names = set()
    for entry in corner_table().values():
        names |= set(entry.get("params", {}))
    params = {}
    for name in sorted(names):
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            raise BenchError(f"SIGNOFF_{name.upper()} is not set")
        params[name] = float(text)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    return Context(bench=bench, corner=corner, folder=folder, header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]), params=params)


def standalone(bench, corner, overrides=None):
    """Build the header, netlist and start-up file from the kit and the project's TOML, under build/bench/."""
    table = corner_table()
    if corner not in table:
        raise BenchError(f"unknown corner {corner} (known: {', '.join(table)})")
    entry = table[corner]
    overrides = dict(overrides or {})
    vdd = float(overrides.pop("vdd", entry["vdd"]))
    temp = float(overrides.pop("temp", entry["temp"]))
    params = {name: float(value) for name, value in entry.get("params", {}).items()}
    for name, value in overrides.items():
        if name not in params:
            raise BenchError(f"--at {name}: not a corner parameter (known: vdd, temp, {', '.join(params)})")
        params[name] = float(value)

    tag = corner + "".join(f"_{name}{value:g}" for name, value in sorted(overrides.items()))
    folder = ROOT / "build" / "bench" / bench / tag
    folder.mkdir(parents=True, exist_ok=True)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    models = pdk / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    options = _toml(CONFIG).get("spice", {}).get("options", "")
    header = [f"* {bench} at {tag}", f".include {models}", f".option seed=1 {options}".rstrip(),
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    header += [f".param {name}={value:g}" for name, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    parts = [f"* The cells of bench {bench}"]
    for cell in bench_cells(bench):
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        parts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(parts) + "\n")

    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")
    return Context(bench=bench, corner=corner, folder=folder, header=folder / "header.spice",
                   netlist=folder / "cells.spice", vdd=vdd, temp=temp, params=params, standalone=True,
                   environment={"SPICE_USERINIT_DIR": str(folder)})


# NGSPICE RUNS

class Measures(dict):
    """name: last value of every 'name = number' line in the log, with .every, .cpu_seconds and .log."""
    every: dict
    cpu_seconds: float
    log: Path

    def need(self, name):
        if name not in self:
            raise BenchError(f"measure {name} is missing from {self.log}")
        return self[name]


def check_log(text, may_fail=()):
    """Raise BenchError for an abort or a failed measure in an ngspice log."""
    allowed = {name.lower() for name in may_fail}
    failed = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            name = next(part for part in match.groups() if part).lower()
            if name not in allowed and name not in failed:
                failed.append(name)
    # A failed measure is followed by an undefined parameter of the same name, which is no separate fault.
    follow_on = {f"undefined parameter [{name}]" for name in failed} | {f"undefined parameter [{name}]" for name in allowed}
    lines = [line.strip() for line in text.splitlines()
             if ABORT.search(line) and not FAILED_MEASURE.match(line) and line.strip().lower() not in follow_on]
    if lines:
        raise BenchError(f"ngspice failed: {lines[0][:200]}")
    if failed:
        raise BenchError(f"measure {', '.join(failed)} failed")


def parse_measures(text):
    every = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and NUMBER.fullmatch(match[2]):
            every.setdefault(match[1].lower(), []).append(float(match[2]))
    result = Measures({name: values[-1] for name, values in every.items()})
    result.every = every
    return result


def run_ngspice(deck, minutes=30, may_fail=(), context=None):
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"deck {deck} is missing")
    for target in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', deck.read_text()):
        if not Path(target).is_absolute():
            target = deck.parent / target
        if not Path(target).is_file():
            raise BenchError(f"{deck.name} includes {target}, which is missing")

    environment = os.environ | (context.environment if context else {}) | {"OMP_NUM_THREADS": "1"}
    if "SPICE_USERINIT_DIR" not in environment:
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would run without its start-up file")
    program = shutil.which("ngspice", path=environment.get("PATH"))
    if not program:
        raise BenchError("ngspice is not on PATH")
    log = deck.with_suffix(".log")
    argv = [program, "-b", str(deck)]
    if shutil.which("stdbuf"):
        argv = ["stdbuf", "-oL", *argv]

    with open(log, "wb") as stream:
        process = subprocess.Popen(argv, cwd=deck.parent, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        expired = threading.Event()

        def stop():
            expired.set()
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)

    cpu = usage.ru_utime + usage.ru_stime
    if context:
        context._add_cpu(cpu)
    text = log.read_text(errors="replace")
    if expired.is_set():
        raise BenchError(f"{deck.name} had not finished after {minutes} minutes; see {log}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {deck.name}; see {log}")
    try:
        check_log(text, may_fail)
    except BenchError as error:
        raise BenchError(f"{deck.name}: {error}; see {log}") from None
    result = parse_measures(text)
    result.cpu_seconds, result.log = cpu, log
    note(f"{deck.name}: {cpu:.1f} s CPU")
    return result


def parallel(function, items, workers=2):
    """function(item) for every item, at most workers at once (one ngspice thread each), results in order."""
    items = list(items)
    workers = max(1, min(int(workers), len(items) or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# MEASUREMENT TOOL

def measure(kind, *arguments):
    """Run caiven_measure KIND ARGUMENTS and return its 'name = value' lines as floats."""
    if not MEASURE_TOOL.is_file():
        raise BenchError(f"{MEASURE_TOOL} is missing: run 'make measure' first")
    done = subprocess.run([str(MEASURE_TOOL), kind, *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"caiven_measure {kind} failed: {done.stderr.strip() or done.stdout.strip()}")
    result = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            result[match[1]] = float(match[2])
    return result


# OPERATING POINTS

# out_buffer's nodes with the ring held (n0 high, n1, n7 and n8 low), as fractions of vdd
HELD_BUFFER = {"b1": 0, "b2": 1, "b3": 0, "dummy1": 1, "dummy7": 1, "dummy8": 1}


def held_point(context, name, circuit, include, output="clk_out", start=None):
    """Node voltages of a held ring deck whose out_buffer is the top-level instance xbuffer on output.

    With the latch buffer, gmin and source stepping found no point at ff for some codes of the whole deck.
    The ring without the buffer converges, so its point and the buffer's held levels start Newton on the
    whole deck, which then needs no stepping. With the chain the whole deck also converges at ff by gmin
    stepping, but more slowly than the two runs together."""
    bare = [line for line in circuit if "xbuffer" not in line.lower()]
    if len(bare) == len(circuit):
        raise BenchError(f"{name}: the deck has no out_buffer instance xbuffer")
    # start: node voltages that the ring without the buffer starts Newton from, where stepping alone failed
    start = [f".nodeset v({net})={value:.7g}" for net, value in (start or {}).items()]
    control = [".control", "op", f"print all > {name}_bare.txt", ".endc"]
    context.run_ngspice(context.write_deck(f"{name}_bare", "\n".join(bare + start + control), include=include), minutes=20)
    guess = operating_point(context.path(f"{name}_bare.txt"))
    guess.update({f"xbuffer.{net}": level * context.vdd for net, level in HELD_BUFFER.items()})
    guess[output.lower()] = context.vdd
    nodeset = [f".nodeset v({net})={value:.7g}" for net, value in guess.items()]
    control = [".control", "op", f"print all > {name}.txt", ".endc"]
    deck = context.write_deck(name, "\n".join(circuit + nodeset + control), include=include)
    context.run_ngspice(deck, minutes=20)
    return operating_point(context.path(f"{name}.txt"))


def operating_point(path):
    """Node voltages from ngspice 'print all' after op. Device-internal nodes (name#...) are left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written: the operating point failed")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or "#" in match[1]:
            continue
        if not NUMBER.fullmatch(match[2]):
            raise BenchError(f"{path.name}: '{line.strip()}' is not a node voltage")
        values[match[1].lower()] = float(match[2])
    if not values:
        raise BenchError(f"{path.name} holds no node voltage")
    return values


def ring_nodeset(reference, word, vdd, loads=None, unit_range=None):
    """Nodesets of the held ring at cap word from the operating point of another word at the same codes.

    Only the bank nodes and the bank's code nets depend on the word: an enabled capacitor sits at its
    main node and a disabled one at ground. Given loads and unit_range, the nets of the proportional
    switches and the range inputs are set to them, and the nodes behind the switches are left as found."""
    guess = {}
    for name, value in reference.items():
        unit = re.fullmatch(r"prop(\d+)(?:_source)?", name)
        multiple = re.fullmatch(r"range(\d)(?:_source)?", name)
        if unit and loads is not None:
            guess[name] = vdd if int(unit[1]) < loads else 0.0
            continue
        if multiple and unit_range is not None:
            guess[name] = vdd if unit_range > int(multiple[1]) else 0.0
            continue
        bit = re.fullmatch(r"cap(\d)(?:_source)?", name)
        complement = re.fullmatch(r"cap(\d)_b|xring\.cap_b(\d)", name)
        bank = re.fullmatch(r"xring\.bank(\d)_(\d)", name)
        if bit:
            value = vdd if word >> int(bit[1]) & 1 else 0.0
        elif complement:
            value = 0.0 if word >> int(complement[1] or complement[2]) & 1 else vdd
        elif bank:
            if f"n{bank[1]}" not in reference:
                raise BenchError(f"the operating point has no node n{bank[1]}")
            value = reference[f"n{bank[1]}"] if word >> int(bank[2]) & 1 else 0.0
        guess[name] = value
    return [f".nodeset v({name})={value:.7g}" for name, value in guess.items()]
