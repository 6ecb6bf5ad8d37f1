"""Bench run cost against signoff"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist, spice
from ..corners import Condition, read_limits
from ..draw.devices import load_sizing

ROOT = Path(__file__).resolve().parents[2]
# The variant whose cells are run unless --variant names another; it must draw both cells itself
DEFAULT_VARIANT = "encoder-5v"


def config_of(variant):
    return f"signoff/{variant}.toml"


def limits_of(variant):
    return f"signoff/{variant}.limits.toml"


def sizing_of(variant):
    return f"designs/{variant}/sizing.toml"


def committed_of(variant, cell):
    return f"designs/{variant}/netlists/{cell}.spice"


def copied_of(variant):
    return ("signoff", "benches", "cfg", f"designs/{variant}")


MODEL_SETS = ("transistors", "signoff")

# Benches by their name in signoff's configuration
BENCHES = {
    "decision": ("sense_latch_decision.sp", "sense_latch"),
    "power": ("sense_latch_power.sp", "sense_latch"),
    "delay": ("level_shifter_delay.sp", "level_shifter"),
    "static": ("level_shifter_static.sp", "level_shifter"),
}

# signoff's own limit on simulations at once; the machine is shared, so it is kept at 4
SIGNOFF_CORES = 4
SIGNOFF_TIMEOUT_S = 1800

# signoff sim exits 1 when a row misses or is not measured, which says nothing about the runs themselves
SIGNOFF_DONE = (0, 1)

PARAMETERS = ("l", "w", "nf", "m")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)


class BenchmarkError(Exception):
    pass


@dataclass
class Device:
    name: str
    pins: tuple
    model: str
    parameters: dict


@dataclass
class SignoffRun:
    figures: dict  # sample: {figure: value}
    runs: int
    cpu_s: float
    status: int
    most_at_once: int
    out: Path
    output: str = field(repr=False, default="")


def say(line):
    print(line, flush=True)


def scratch_project(root, variant=DEFAULT_VARIANT):
    """A copy of the parts of the project that signoff sim reads, so that its runs write nothing here."""
    root = Path(root)
    for name in copied_of(variant):
        source = ROOT / name
        if not source.is_dir():
            raise BenchmarkError(f"{source} does not exist")
        shutil.copytree(source, root / name, dirs_exist_ok=False)
    return root


# Netlist comparison

def subcircuit(text, where):
    """The .subckt line and the devices of a netlist in xschem's form, in netlist order."""
    header = None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if header is not None:
                raise BenchmarkError(f"{where}:{number} holds a second .subckt")
            header = tuple(words[1:])
            continue
        if first in (".ends", ".end"):
            continue
        if not first.startswith("x"):
            raise BenchmarkError(f"{where}:{number} is not a device line: {line.strip()!r}")
        found.append(device(words, f"{where}:{number}"))

    # Check the whole
    if header is None:
        raise BenchmarkError(f"{where} has no .subckt")
    names = [item.name for item in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchmarkError(f"{where} repeats the devices {', '.join(repeated)}")
    if not found:
        raise BenchmarkError(f"{where} has no device")
    return header, found


def device(words, where):
    positional = [word for word in words if "=" not in word]
    assigned = [word for word in words if "=" in word]
    if len(positional) != 6:
        raise BenchmarkError(f"{where}: a device needs a name, four pins and a model, not {' '.join(positional)!r}")
    parameters = {}
    for word in assigned:
        name, _, value = word.partition("=")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise BenchmarkError(f"{where}: {word!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchmarkError(f"{where}: {positional[0]} has no {', '.join(missing)}")
    return Device(positional[0], tuple(positional[1:5]), positional[5], parameters)


def netlist_differences(candidate, committed):
    """What differs between two netlists device by device, as lines naming each device; empty if they agree.

    The order counts as well, because the kit draws mismatch per instance in netlist order.
    """
    candidate, committed = Path(candidate), Path(committed)
    header, ours = subcircuit(candidate.read_text(errors="replace"), candidate.name)
    other_header, theirs = subcircuit(committed.read_text(errors="replace"), committed.name)
    differences = []
    if header != other_header:
        differences.append(f".subckt {' '.join(header)} against .subckt {' '.join(other_header)}")

    # Compare devices of the same name
    by_name = {item.name: item for item in theirs}
    for item in ours:
        other = by_name.get(item.name)
        if other is None:
            differences.append(f"{item.name} is only in {candidate.name}")
            continue
        if item.pins != other.pins:
            differences.append(f"{item.name} connects {' '.join(item.pins)} against {' '.join(other.pins)}")
        if item.model != other.model:
            differences.append(f"{item.name} is a {item.model} against a {other.model}")
        for name in sorted(set(item.parameters) | set(other.parameters)):
            value, other_value = item.parameters.get(name), other.parameters.get(name)
            if value != other_value:
                differences.append(f"{item.name} has {name}={value} against {name}={other_value}")
    ours_names = {item.name for item in ours}
    differences += [f"{item.name} is only in {committed.name}" for item in theirs if item.name not in ours_names]

    # Compare the order of the shared devices
    shared = [item.name for item in ours if item.name in by_name]
    if shared != [item.name for item in theirs if item.name in ours_names]:
        differences.append("the devices are in another order")
    return differences


# Figures

def figure_differences(ours, theirs):
    """Figures that one run printed and the other did not, or printed with another value."""
    differences = [f"{name} only in siksize's run" for name in sorted(set(ours) - set(theirs))]
    differences += [f"{name} only in signoff's run" for name in sorted(set(theirs) - set(ours))]
    differences += [f"{name} = {ours[name]!r} against {theirs[name]!r}" for name in sorted(set(ours) & set(theirs))
                    if ours[name] != theirs[name]]
    return differences


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_condition(rows, bench):
    """The first condition of the bench's first row with samples, or of its first row; without a sample."""
    mine = [row for row in rows if row.bench == bench and row.conditions]
    if not mine:
        raise BenchmarkError(f"no row of the limits uses the bench {bench}")
    sampled = [row for row in mine if row.samples]
    return (sampled or mine)[0].conditions[0].nominal


def at_sample(condition, sample):
    return Condition(condition.process, condition.temp, condition.vdd, condition.params, sample)


# signoff's runs

def folder_name(condition):
    """signoff sim's run folder, which spells every --at value as a float."""
    words = [condition.process, f"temp_{float(condition.temp)!r}", f"vdd_{float(condition.vdd)!r}"]
    words += [f"{name}_{float(value)!r}" for name, value in condition.params]
    if condition.sample is not None:
        words += ["sample", str(condition.sample)]
    return "_".join(words)


def signoff_arguments(bench, condition, samples, cores, out, variant=DEFAULT_VARIANT):
    argv = ["signoff", "sim", config_of(variant), bench, "--schematic", "--corner", condition.process, "--samples", str(samples),
            "--at", f"temp={condition.temp}", "--at", f"vdd={condition.vdd}"]
    argv += [part for name, value in condition.params for part in ("--at", f"{name}={value}")]
    return argv + ["-j", str(cores), "--out", str(out)]


def descendants(pid):
    """Process ids below pid, read from /proc."""
    parents = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as stream:
                text = stream.read()
        except OSError:
            continue
        parents[int(entry)] = (int(text.rsplit(")", 1)[1].split()[1]), text[text.index("(") + 1:text.rindex(")")])
    found, frontier = [], [pid]
    while frontier:
        parent = frontier.pop()
        children = [child for child, (ppid, _) in parents.items() if ppid == parent]
        found += [(child, parents[child][1]) for child in children]
        frontier += children
    return found


def watch_ngspice(process, most, stop):
    while not stop.is_set():
        count = sum(name == "ngspice" for _, name in descendants(process.pid))
        most[0] = max(most[0], count)
        stop.wait(0.05)


def signoff_sim(project, bench, condition, samples, cores=SIGNOFF_CORES, timeout_s=SIGNOFF_TIMEOUT_S,
                variant=DEFAULT_VARIANT):
    """One signoff sim of a bench on the schematic at one condition with samples 1 to samples.

    Returns the figures that each sample's run printed in its run.log, read with siksize's own parser, and the
    CPU of signoff and every process that it started.
    """
    if shutil.which("signoff") is None:
        raise BenchmarkError("signoff is not on PATH")
    if samples < 2:
        raise BenchmarkError(f"signoff sim needs at least 2 samples, not {samples}")
    project = Path(project).resolve()
    deck, _ = BENCHES[bench]
    out = project / "build" / "signoff" / f"sim.{bench}"
    argv = signoff_arguments(bench, condition, samples, cores, out, variant)

    # Run signoff and count its simulations at once
    before = children_cpu_s()
    process = subprocess.Popen(argv, cwd=project, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, text=True, errors="replace", start_new_session=True)
    most, stop = [0], threading.Event()
    watcher = threading.Thread(target=watch_ngspice, args=(process, most, stop), daemon=True)
    watcher.start()
    try:
        output, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, 15)
        process.communicate()
        raise BenchmarkError(f"signoff sim of {bench} took longer than {timeout_s} s") from None
    finally:
        stop.set()
        watcher.join()
    cpu_s = children_cpu_s() - before
    last = output.strip().splitlines()[-1] if output.strip() else "no output"
    if process.returncode not in SIGNOFF_DONE:
        raise BenchmarkError(f"signoff sim of {bench} exited with status {process.returncode}: {last}")

    # Read each sample's run
    runs_folder = out / "spec" / bench
    runs = [folder for folder in runs_folder.glob("*") if (folder / "run.sp").is_file()] if runs_folder.is_dir() else []
    figures = {}
    for sample in range(1, samples + 1):
        folder = runs_folder / folder_name(at_sample(condition, sample))
        log = folder / "run.log"
        if not log.is_file():
            raise BenchmarkError(f"signoff sim of {bench} left no {log} ({last})")
        seeds = SEED.findall((folder / "run.sp").read_text(errors="replace"))
        if seeds != [str(sample)]:
            raise BenchmarkError(f"{folder / 'run.sp'} sets the seeds {seeds}, not {sample}")
        text = log.read_text(errors="replace")
        problems = [line.strip() for line in text.splitlines() if spice.ERRORS.search(line)]
        if problems:
            raise BenchmarkError(f"signoff's run reported: {' | '.join(problems[:3])}; see {log}")
        try:
            figures[sample] = spice.figures(text, deck, log, spice.EXPECTED[deck])
        except spice.SpiceError as error:
            raise BenchmarkError(str(error)) from None
    return SignoffRun(figures, len(runs), cpu_s, process.returncode, most[0], out, output)


def rerun_signoff_decks(run, bench, condition, samples, timeout_s=spice.RUN_TIMEOUT_S):
    """signoff's own run decks of samples 1 to samples run again with ngspice alone, one at a time.

    This separates the cost of the simulations from signoff's own work. Returns ({sample: figures}, CPU s).
    """
    deck, _ = BENCHES[bench]
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(run.out / "spice"), PDK="sky130A")
    program = spice.ngspice_program()
    figures = {}
    before = children_cpu_s()
    for sample in range(1, samples + 1):
        folder = run.out / "spec" / bench / folder_name(at_sample(condition, sample))
        try:
            done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, errors="replace", timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchmarkError(f"ngspice took longer than {timeout_s} s on {folder / 'run.sp'}") from None
        text = done.stdout + done.stderr
        problems = [line.strip() for line in text.splitlines() if spice.ERRORS.search(line)]
        if problems or done.returncode != 0:
            raise BenchmarkError(f"signoff's deck {folder / 'run.sp'} failed when run again: "
                                 f"{' | '.join(problems[:3]) or f'status {done.returncode}'}")
        try:
            figures[sample] = spice.figures(done.stdout, deck, folder / "run.sp", spice.EXPECTED[deck])
        except spice.SpiceError as error:
            raise BenchmarkError(str(error)) from None
    return figures, children_cpu_s() - before


# siksize's runs

def siksize_runs(bench, condition, samples, models, cell_netlist, folder):
    """The samples run one at a time; returns ({sample: figures}, {sample: message}, CPU s)."""
    deck, _ = BENCHES[bench]
    figures, failures = {}, {}
    before = children_cpu_s()
    for sample in range(1, samples + 1):
        run = spice.BenchRun(ROOT / "benches" / deck, cell_netlist, Path(folder) / f"sample_{sample}",
                             at_sample(condition, sample), models=models)
        found, message = spice.execute(run)
        if message is None:
            figures[sample] = found
        else:
            failures[sample] = message
    return figures, failures, children_cpu_s() - before


def candidate_netlists(folder, variant=DEFAULT_VARIANT, benches=tuple(BENCHES)):
    """The netlists of the benches' cells written from the committed sizing, each checked against xschem's."""
    sizing = load_sizing(ROOT / sizing_of(variant))
    written, differences = {}, []
    for cell in sorted({BENCHES[bench][1] for bench in benches}):
        path = netlist.write(cell, sizing, Path(folder) / f"{cell}.spice")
        found = netlist_differences(path, ROOT / committed_of(variant, cell))
        say(f"candidate {cell}: {'same devices as xschem' if not found else '; '.join(found)}")
        differences += [f"{cell}: {line}" for line in found]
        written[cell] = path
    return written, differences


def table(results, samples):
    lines = [
        "| Bench | Condition | siksize, transistor files (CPU s per run) | siksize, signoff's files (CPU s per run) "
        "| signoff sim (CPU s per run) | signoff's decks alone (CPU s per run) | signoff runs | Most ngspice at once | Same figures, transistor files "
        "| Same figures, signoff's files |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        ours = [f"{result['cpu'][models] / samples:.2f}" for models in MODEL_SETS]
        same = ["yes" if not result["differences"][models] else "no" for models in MODEL_SETS]
        lines.append(f"| {result['bench']} | {result['condition'].where} | {ours[0]} | {ours[1]} "
                     f"| {result['signoff'].cpu_s / result['signoff'].runs:.2f} | {result['deck_cpu'] / samples:.2f} "
                     f"| {result['signoff'].runs} "
                     f"| {result['signoff'].most_at_once} | {same[0]} | {same[1]} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m siksize.size.benchmark",
                                     description="CPU per bench run of siksize and of signoff sim, and their figures")
    parser.add_argument("--samples", type=int, default=8, help="mismatch samples per bench (at least 2)")
    parser.add_argument("--cores", type=int, default=SIGNOFF_CORES, help="signoff's -j")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--folder", help="an empty folder for the runs (default a new one under build/benchmark)")
    parser.add_argument("--variant", default=DEFAULT_VARIANT,
                        help=f"the variant whose drawn cells are run (default {DEFAULT_VARIANT})")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2, because signoff sim refuses 1")
    benches = args.benches.split(",")
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        parser.error(f"unknown benches {', '.join(unknown)}; the benches are {', '.join(BENCHES)}")

    # Prepare the run folder
    if args.folder:
        folder = Path(args.folder).resolve()
        if folder.exists() and any(folder.iterdir()):
            parser.error(f"{folder} is not empty")
        folder.mkdir(parents=True, exist_ok=True)
    else:
        (ROOT / "build" / "benchmark").mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="run-", dir=ROOT / "build" / "benchmark"))
    say(f"benchmark in {folder}, {args.samples} samples per bench")

    try:
        rows = read_limits(ROOT / limits_of(args.variant))
        netlists, failures = candidate_netlists(folder / "netlists", args.variant, benches)
        project = scratch_project(folder / "project", args.variant)
        results = []
        for bench in benches:
            deck, cell = BENCHES[bench]
            condition = bench_condition(rows, bench)
            result = {"bench": bench, "condition": condition, "cpu": {}, "figures": {}, "differences": {}}
            say(f"{bench}: {deck} at {condition.where}, samples 1 to {args.samples}")

            # Run siksize with each model set, one run at a time
            for models in MODEL_SETS:
                started = time.monotonic()
                figures, failed, cpu_s = siksize_runs(bench, condition, args.samples, models, netlists[cell],
                                                      folder / "siksize" / models / bench)
                result["cpu"][models] = cpu_s
                result["figures"][models] = figures
                failures += [f"{bench}, {models}, sample {sample}: {message}" for sample, message in failed.items()]
                say(f"  siksize, {models} files: {cpu_s:.1f} s of CPU in {time.monotonic() - started:.1f} s, "
                    f"{len(failed)} failed")

            # Run signoff
            started = time.monotonic()
            run = signoff_sim(project, bench, condition, args.samples, args.cores, variant=args.variant)
            result["signoff"] = run
            say(f"  signoff sim: {run.runs} runs, {run.cpu_s:.1f} s of CPU in {time.monotonic() - started:.1f} s, "
                f"at most {run.most_at_once} ngspice at once, exit status {run.status}")

            # Run signoff's decks again without signoff
            rerun, deck_cpu_s = rerun_signoff_decks(run, bench, condition, args.samples)
            result["deck_cpu"] = deck_cpu_s
            repeated = [f"sample {sample}: {line}" for sample in rerun
                        for line in figure_differences(rerun[sample], run.figures[sample])]
            failures += [f"{bench}, signoff's decks run again: {line}" for line in repeated]
            say(f"  signoff's decks alone: {deck_cpu_s:.1f} s of CPU, "
                f"{'the same figures' if not repeated else repeated[0]}")

            # Compare the figures sample by sample
            for models in MODEL_SETS:
                differences = []
                for sample in range(1, args.samples + 1):
                    if sample not in result["figures"][models]:
                        differences.append(f"sample {sample} failed")
                        continue
                    differences += [f"sample {sample}: {line}"
                                    for line in figure_differences(result["figures"][models][sample], run.figures[sample])]
                result["differences"][models] = differences
                failures += [f"{bench}, {models}: {line}" for line in differences]
                say(f"  {models} files: {'same figures as signoff' if not differences else differences[0]}")
            results.append(result)
    except (BenchmarkError, spice.SpiceError, OSError) as error:
        say(f"benchmark failed: {error}")
        return 2

    # Report
    say("")
    say(table(results, args.samples))
    say("")
    say("siksize's CPU is that of its ngspice runs alone. signoff's is that of the signoff process and every "
        "process it started, which includes its netlisting and judging and the run without mismatch that it adds "
        "for a bench with nominal rows, divided by the number of runs that it made. "
        "signoff's decks alone are its sample decks run again with ngspice and its start-up file, one at a time.")
    if failures:
        say(f"FAIL: {len(failures)} problems")
        for line in failures:
            say(f"  {line}")
        return 1
    say("PASS: every run gave figures, and both model sets printed the same figures as signoff")
    return 0


if __name__ == "__main__":
    sys.exit(main())
