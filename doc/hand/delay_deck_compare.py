"""Delay deck with KLU and saved nodes against the deck that signoff ran

Usage: .venv/bin/python doc/hand/delay_deck_compare.py SPEC_FOLDER [--workers N]

SPEC_FOLDER is the spec folder of a sign-off run (build/signoff/VARIANT/spec). Each run folder under its delay/
holds the deck that signoff wrote (run.sp) and the figures that ngspice printed (run.log). The script runs each
deck twice more, one thread each with signoff's start-up options: once as signoff wrote it and once with the
lines that benches/level_shifter_delay.sp now adds (.option klu, and a save of the four nodes that the figures
read). It prints the largest change of each figure between the two, and the CPU time of both, and exits 1 when a
figure changes by more than 1 ps or a run fails.
"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURES = ("rise_ns", "fall_ns", "skew_ns")
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ADDED = (".option klu", "save a y vdd vddio")
TOLERANCE_NS = 1e-3


def figures(text, where):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{where}: no {name}")
        found[name] = float(match.group(1))
    return found


def without_added(text):
    """The deck as signoff wrote it from the bench, with the added lines taken out where the bench has them."""
    lines = [line for line in text.splitlines() if line.strip() not in ADDED]
    return "\n".join(lines) + "\n"


def with_added(text):
    """The deck with the option before .control and the save before tran."""
    lines = without_added(text).splitlines()
    control = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    lines.insert(control, ADDED[0])
    tran = next(index for index, line in enumerate(lines) if line.strip().lower().startswith("tran "))
    lines.insert(tran, ADDED[1])
    return "\n".join(lines) + "\n"


def run(folder, deck_text, scratch):
    """Run one deck in a scratch copy of its folder; returns (figures, CPU seconds)."""
    shutil.copytree(folder, scratch)
    (scratch / "run.sp").write_text(deck_text)
    (scratch / ".spiceinit").write_text(INIT)
    done = subprocess.run(["/usr/bin/time", "-f", "cpu %U %S", "ngspice", "-b", "run.sp"], cwd=scratch,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                               "OMP_NUM_THREADS": "1"})
    cpu = re.search(r"^cpu (\S+) (\S+)$", done.stderr, re.MULTILINE)
    if done.returncode != 0 or not cpu:
        raise RuntimeError(f"{scratch}: ngspice exited {done.returncode}")
    return figures(done.stdout, scratch), float(cpu.group(1)) + float(cpu.group(2))


def compare(folder, scratch):
    text = (folder / "run.sp").read_text()
    old, old_cpu = run(folder, without_added(text), scratch / "old")
    new, new_cpu = run(folder, with_added(text), scratch / "new")
    return folder.name, old, new, old_cpu, new_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    folders = sorted(path for path in (args.spec / "delay").iterdir() if (path / "run.sp").is_file())
    if not folders:
        print(f"no delay runs under {args.spec}")
        return 1
    print(f"{len(folders)} delay runs under {args.spec}, on {args.workers} workers")

    # Run both decks of every folder
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.workers) as pool:
        jobs = [pool.submit(compare, folder, Path(scratch) / folder.name) for folder in folders]
        results = [job.result() for job in jobs]

    # Report the largest change and the cost
    worst = {name: (0.0, "") for name in FIGURES}
    for where, old, new, _, _ in results:
        for name in FIGURES:
            change = abs(new[name] - old[name])
            if change > worst[name][0]:
                worst[name] = (change, where)
    old_cpu = sum(result[3] for result in results)
    new_cpu = sum(result[4] for result in results)
    for name, (change, where) in worst.items():
        print(f"{name}: largest change {change * 1e3:.4f} ps{' at ' + where if where else ''}")
    print(f"CPU: {old_cpu:.1f} s as signoff wrote the decks, {new_cpu:.1f} s with KLU and the saved nodes "
          f"({old_cpu / len(results):.3f} and {new_cpu / len(results):.3f} s a run)")
    print(f"children's CPU in all: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s")
    failed = [name for name, (change, _) in worst.items() if change > TOLERANCE_NS]
    if failed:
        print(f"FAIL: {', '.join(failed)} changed by more than {TOLERANCE_NS * 1e3:g} ps")
        return 1
    print(f"PASS: no figure changed by more than {TOLERANCE_NS * 1e3:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
