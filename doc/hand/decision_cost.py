"""CPU time of one decision run"""

import argparse
import resource
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import spice  # noqa: E402

FIGURES = ("correct_8pct", "resolve_ns", "correct_2pct", "resolve_2pct_ns")


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(deck, netlist, folder, process, temp, vdd, sample):
    """One run of the deck, one ngspice at a time; returns its figures and its CPU time."""
    before = children_cpu_s()
    found = spice.run_deck(deck, netlist, folder, process, temp, vdd, sample, models="signoff", expect=FIGURES)
    return found, children_cpu_s() - before


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time decision runs of several decks, one run after another")
    parser.add_argument("netlist")
    parser.add_argument("--deck", action="append", required=True, help="NAME=DECK")
    parser.add_argument("--at", action="append", required=True, help="process,temp,vdd")
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "decision_cost"))
    arguments = parser.parse_args(argv)
    decks = dict(text.partition("=")[::2] for text in arguments.deck)

    # Take the decks in turn on each sample, so that a change in the machine's speed reaches all of them alike
    times = {name: [] for name in decks}
    for sample in range(1, arguments.samples + 1):
        for at in arguments.at:
            process, temp, vdd = at.split(",")
            for name, deck in decks.items():
                folder = Path(arguments.folder) / name / f"{process}_{temp}_{vdd}_sample_{sample}"
                try:
                    _, cpu = timed_run(Path(deck), Path(arguments.netlist), folder, process, float(temp),
                                       float(vdd), sample)
                except spice.SpiceError as error:
                    sys.exit(f"decision_cost: {error}")
                times[name].append(cpu)
        print(f"sample {sample} of {arguments.samples} done", flush=True)

    print("| Deck | Runs | Median CPU (s) | Fastest (s) | Slowest (s) | Median against the first deck |")
    print("|---|---|---|---|---|---|")
    first = next(iter(decks))
    for name, found in times.items():
        ratio = statistics.median(a / b for a, b in zip(found, times[first]))
        print(f"| {name} | {len(found)} | {statistics.median(found):.2f} | {min(found):.2f} | {max(found):.2f} | "
              f"{ratio:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
