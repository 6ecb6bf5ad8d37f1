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
    parser = argparse.ArgumentParser(description="Time decision runs one after another")
    parser.add_argument("netlist")
    parser.add_argument("--deck", action="append", required=True, help="NAME=DECK")
    parser.add_argument("--at", action="append", required=True, help="process,temp,vdd")
    parser.add_argument("--samples", type=int, default=5)
    parser.add_argument("--folder", default=str(ROOT / "build" / "decision_cost"))
    arguments = parser.parse_args(argv)

    print("| Deck | Condition | Runs | Median CPU (s) | Largest CPU (s) |")
    print("|---|---|---|---|---|")
    for text in arguments.deck:
        name, _, deck = text.partition("=")
        for at in arguments.at:
            process, temp, vdd = at.split(",")
            times = []
            for sample in range(1, arguments.samples + 1):
                folder = Path(arguments.folder) / name / f"{process}_{temp}_{vdd}_sample_{sample}"
                try:
                    _, cpu = timed_run(Path(deck), Path(arguments.netlist), folder, process, float(temp),
                                       float(vdd), sample)
                except spice.SpiceError as error:
                    sys.exit(f"decision_cost: {error}")
                times.append(cpu)
            print(f"| {name} | {process}, {temp} C, {vdd} V | {len(times)} | {statistics.median(times):.2f} | "
                  f"{max(times):.2f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
