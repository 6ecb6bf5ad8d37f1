"""ngspice bench runs"""

import math
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from siksize.kit import CORNERS, KitError, model_header, switch_lines  # noqa: F401

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# Bench runs print their figures as signoff's runs do
BENCH_SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")

# Figures that each project bench must print in every run
EXPECTED = {
    "sense_latch_decision.sp": ("correct_8pct", "resolve_ns", "correct_2pct", "resolve_2pct_ns"),
    "sense_latch_power.sp": ("supply_ua", "held"),
    "level_shifter_delay.sp": ("rise_ns", "fall_ns", "skew_ns"),
    "level_shifter_static.sp": ("low_ua", "high_ua"),
}

# A failed measure counts as an error too. ngspice then goes on with the name
# undefined or holding an older value, and the figures built on it are wrong.
ERRORS = re.compile(
    r"^\s*(Error|ERROR|error:)(?!\s*=)|Timestep too small|simulation\(s\) aborted|no such vector"
    r"|no such command|interrupted due to error|Could not find include file|failed!\s*$"
)
INCLUDE = re.compile(r"""^(\.inc\w*)\s+(['"]?)([^'"\s]+)\2\s*$""", re.IGNORECASE)
LIBRARY_CALL = re.compile(r"""^(\.lib)\s+(['"]?)([^'"\s]+)\2\s+(\S+)\s*$""", re.IGNORECASE)


# A run that takes this long has hung; it fails instead of holding up the rest
RUN_TIMEOUT_S = 600


class SpiceError(Exception):
    pass


def scaled_number(text):
    """A SPICE number with an optional scale suffix (f, p, n, u, m); ValueError if it is none or not finite."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match[1]) * SCALES.get(match[2], 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def ngspice_program():
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    return program


def one_line(error):
    text = " ".join(str(error).split())
    return f"{type(error).__name__}: {text}" if text else type(error).__name__


def absolute_includes(line, folder):
    for pattern in (INCLUDE, LIBRARY_CALL):
        match = pattern.match(line.strip())
        if match and not Path(match[3]).is_absolute():
            path = (folder / match[3]).resolve()
            section = f" {match[4]}" if pattern is LIBRARY_CALL else ""
            return f'{match[1]} "{path}"{section}'
    return line


def parameter_lines(vdd, params):
    return [f".param vdd={vdd}", *(f".param {name}={value}" for name, value in (params or {}).items())]


def bench_deck(deck, netlist, process="tt", temp=27, vdd=1.8, seed=None, params=None, models="transistors"):
    """The text of one run of a bench deck, laid out as signoff lays out its runs.

    The models and switches come first, then the seed, temperature and conditions, the cells, the deck's own
    lines and the conditions once more, because ngspice keeps the last .param of a name and a deck may carry
    its own defaults (.param vdd=1.8). seed None is a run without mismatch, which signoff runs with seed 1.
    """
    deck, netlist = Path(deck).resolve(), Path(netlist).resolve()
    if not deck.is_file():
        raise SpiceError(f"deck {deck} does not exist")
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} does not exist")

    # Drop the title and the final .end, and anchor relative includes at the deck
    body = deck.read_text(errors="replace").splitlines()[1:]
    body = [absolute_includes(line, deck.parent) for line in body]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()

    mismatch = seed is not None
    conditions = parameter_lines(vdd, params)
    sample = "" if seed is None else f", sample {seed}"
    lines = [f"* {deck.name} with {netlist.name} at {process}, {vdd} V, {temp} C{sample}"]
    lines += model_header(process, mismatch=mismatch, models=models)
    lines += [f".option seed={1 if seed is None else seed}", f".temp {float(temp)}", *conditions]
    lines += [f'.include "{netlist}"', *body, *conditions, *switch_lines(mismatch), ".end"]
    return "\n".join(lines) + "\n"


def run_deck(deck, netlist, folder, process="tt", temp=27, vdd=1.8, seed=None, params=None, timeout_s=RUN_TIMEOUT_S,
             expect=None, models="transistors"):
    """Run a bench deck on a netlist in its own folder; returns the figures that it printed."""
    deck, folder = Path(deck).resolve(), Path(folder).resolve()
    if expect is None:
        expect = EXPECTED.get(deck.name, ())
    text = bench_deck(deck, netlist, process, temp, vdd, seed, params, models)
    ngspice = ngspice_program()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(BENCH_SPICEINIT)

    # Run ngspice in the folder, where it reads the .spiceinit
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            [ngspice, "-b", "run.sp"], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace", timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as error:
        log.write_text(text_of(error.stdout) + text_of(error.stderr))
        raise SpiceError(f"ngspice took longer than {timeout_s} s on {deck.name}; see {log}") from None
    log.write_text(done.stdout + done.stderr)

    # Check the log
    problems = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERRORS.search(line)]
    if problems:
        raise SpiceError(f"ngspice reported on {deck.name}: {' | '.join(problems[:3])}; see {log}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with status {done.returncode} on {deck.name}; see {log}")
    return figures(done.stdout, deck.name, log, expect)


@dataclass(frozen=True)
class BenchRun:
    """One bench run at one condition: a deck, the netlist of its cells and a run folder of its own."""
    deck: Path
    netlist: Path
    folder: Path
    condition: object  # siksize.corners.Condition
    params: tuple = ()  # further (name, value) parameters, after the condition's own
    models: str = "transistors"
    expect: tuple | None = None

    def run(self):
        condition = self.condition
        params = dict(condition.params) | dict(self.params)
        return run_deck(self.deck, self.netlist, self.folder, condition.process, condition.temp, condition.vdd,
                        condition.sample, params, expect=self.expect, models=self.models)


def execute(run):
    """Run one bench run; returns (figures, None), or (None, message) when it fails."""
    try:
        return run.run(), None
    except (SpiceError, KitError, OSError) as error:
        return None, str(error)


def pool(function, items, workers, finished):
    """Run function on every item in a process pool of workers processes.

    finished(index, result, error) is called in this process as each item ends, with the exception that the
    item raised as error, or None.
    """
    from concurrent.futures import ProcessPoolExecutor, as_completed

    with ProcessPoolExecutor(max_workers=max(1, workers)) as executor:
        futures = {executor.submit(function, item): index for index, item in enumerate(items)}
        for future in as_completed(futures):
            try:
                result, error = future.result(), None
            except Exception as caught:
                result, error = None, caught
            finished(futures[future], result, error)


def run_all(runs, workers, progress=None, label="runs"):
    """Run bench runs in a process pool; returns (figures or None, message or None) for each run, in order."""
    say = progress or (lambda line: print(line, flush=True))
    runs = list(runs)
    results = [None] * len(runs)
    if not runs:
        return results
    folders = Counter(Path(run.folder).resolve() for run in runs)
    shared = sorted(str(folder) for folder, count in folders.items() if count > 1)
    if shared:
        raise SpiceError(f"two runs share the run folder {shared[0]}")
    every = max(1, len(runs) // 20)
    counts = {"done": 0, "failed": 0}

    def finished(index, result, error):
        results[index] = result if error is None else (None, f"{one_line(error)}; run folder {runs[index].folder}")
        counts["done"] += 1
        counts["failed"] += results[index][1] is not None
        if counts["done"] % every == 0 or counts["done"] == len(runs):
            say(f"{label}: {counts['done']} of {len(runs)} done, {len(runs) - counts['done']} left, {counts['failed']} failed")

    pool(execute, runs, workers, finished)
    return results


def figures(text, name, log, expect=()):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        value = match[2]
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise SpiceError(f"{name} printed {line.strip()!r}, which is not a number; see {log}")
        found[match[1].lower()] = float(value)

    # Check that every expected figure was printed
    missing = [figure for figure in expect if figure.lower() not in found]
    if missing:
        raise SpiceError(f"{name} printed no {', '.join(missing)}; see {log}")
    if not found:
        raise SpiceError(f"{name} printed no figure; see {log}")
    return found


def text_of(output):
    if isinstance(output, bytes):
        return output.decode(errors="replace")
    return output or ""
