"""Bench decks with KLU against the decks that signoff ran

Usage: .venv/bin/python doc/hand/klu_deck_compare.py SPEC_FOLDER BENCH [--workers N]

SPEC_FOLDER is the spec folder of a sign-off run (build/signoff/VARIANT/spec), and BENCH is delay or power. Each
run folder under SPEC_FOLDER/BENCH holds the deck that signoff wrote (run.sp). The script runs each deck twice,
one thread each with signoff's start-up options: once without the lines that the bench now adds (.option klu,
and for the delay bench a save of the four nodes that its figures read) and once with them. It prints the
largest change of each figure between the two and the CPU time of both, and exits 1 when a figure changes by
more than its tolerance or a run fails.
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.spice import BENCH_SPICEINIT  # noqa: E402


# Each bench's figures with their tolerances, and the added lines with the line that each goes before
BENCHES = {
    "delay": {"figures": {"rise_ns": 1e-3, "fall_ns": 1e-3, "skew_ns": 1e-3},
              "added": ((".option klu", ".control"), ("save a y vdd vddio", "tran "))},
    "power": {"figures": {"supply_ua": 1e-6, "held": 0.0},
              "added": ((".option klu", ".control"),)},
}


def figures(text, names, where):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{where}: no {name}")
        found[name] = float(match.group(1))
    return found


def without_added(text, added):
    """The deck without the added lines, as signoff wrote it from the bench before they were added."""
    lines = [line for line in text.splitlines() if line.strip() not in {line for line, _ in added}]
    return "\n".join(lines) + "\n"


def with_added(text, added):
    """The deck with each added line before the first line that starts as its anchor."""
    lines = without_added(text, added).splitlines()
    for line, anchor in added:
        index = next(index for index, found in enumerate(lines) if found.strip().lower().startswith(anchor))
        lines.insert(index, line)
    return "\n".join(lines) + "\n"


def run(folder, deck_text, scratch, names):
    """Run one deck in a scratch copy of its folder; returns (figures, CPU seconds)."""
    shutil.copytree(folder, scratch)
    (scratch / "run.sp").write_text(deck_text)
    (scratch / ".spiceinit").write_text(BENCH_SPICEINIT)
    done = subprocess.run(["/usr/bin/time", "-f", "cpu %U %S", "ngspice", "-b", "run.sp"], cwd=scratch,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                               "OMP_NUM_THREADS": "1"})
    cpu = re.search(r"^cpu (\S+) (\S+)$", done.stderr, re.MULTILINE)
    if done.returncode != 0 or not cpu:
        raise RuntimeError(f"{scratch}: ngspice exited {done.returncode}")
    return figures(done.stdout, names, scratch), float(cpu.group(1)) + float(cpu.group(2))


def compare(folder, scratch, bench):
    text = (folder / "run.sp").read_text()
    names, added = BENCHES[bench]["figures"], BENCHES[bench]["added"]
    old, old_cpu = run(folder, without_added(text, added), scratch / "old", names)
    new, new_cpu = run(folder, with_added(text, added), scratch / "new", names)
    return folder.name, old, new, old_cpu, new_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    folders = sorted(path for path in (args.spec / args.bench).iterdir() if (path / "run.sp").is_file())
    if not folders:
        print(f"no {args.bench} runs under {args.spec}")
        return 1
    print(f"{len(folders)} {args.bench} runs under {args.spec}, on {args.workers} workers")

    # Run both decks of every folder
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.workers) as pool:
        jobs = [pool.submit(compare, folder, Path(scratch) / folder.name, args.bench) for folder in folders]
        results = [job.result() for job in jobs]

    # Report the largest change and the cost
    tolerances = BENCHES[args.bench]["figures"]
    worst = {name: (0.0, "") for name in tolerances}
    for where, old, new, _, _ in results:
        for name in tolerances:
            change = abs(new[name] - old[name])
            if change > worst[name][0]:
                worst[name] = (change, where)
    old_cpu = sum(result[3] for result in results)
    new_cpu = sum(result[4] for result in results)
    for name, (change, where) in worst.items():
        print(f"{name}: largest change {change:.6g}{' at ' + where if where else ''}")
    print(f"CPU: {old_cpu:.1f} s without the added lines, {new_cpu:.1f} s with them "
          f"({old_cpu / len(results):.3f} and {new_cpu / len(results):.3f} s a run)")
    failed = [name for name, (change, _) in worst.items() if change > tolerances[name]]
    if failed:
        print(f"FAIL: {', '.join(failed)} changed by more than the tolerance")
        return 1
    print("PASS: no figure changed by more than its tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
