"""Decision deck against a reference deck on fixed samples"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import spice  # noqa: E402
from siksize.corners import Condition  # noqa: E402

FIGURES = ("correct_8pct", "resolve_ns", "correct_2pct", "resolve_2pct_ns")
CONDITIONS = [
    Condition("ss", -40, 1.62),
    Condition("ff", -40, 1.98),
    Condition("sf", -40, 1.98),
    Condition("fs", 125, 1.62),
]
RESOLVE_PCT = 2.0
MISSES_APART = 1


class CompareError(Exception):
    pass


def runs_of(decks, netlist, samples, folder):
    """One bench run for each deck, condition and sample, each in its own folder."""
    runs, keys = [], []
    for name, deck in decks.items():
        for condition in CONDITIONS:
            for sample in samples:
                at = Condition(condition.process, condition.temp, condition.vdd, sample=sample)
                slug = f"{name}/{condition.process}_{condition.temp}_{condition.vdd}_sample_{sample}"
                runs.append(spice.BenchRun(Path(deck), Path(netlist), Path(folder) / slug, at, models="signoff",
                                           expect=FIGURES))
                keys.append((name, condition.where, sample))
    return runs, keys


def table(keys, results):
    """Figures by (deck, condition, sample); a failed run stops the comparison."""
    found = {}
    for key, (figures, message) in zip(keys, results):
        if message:
            raise CompareError(f"the run of {key[0]} at {key[1]} sample {key[2]} failed: {message}")
        found[key] = {name: figures[name] for name in FIGURES}
    return found


def compare(reference, candidate):
    """Each condition's verdict of candidate against reference, which hold the same (condition, sample) keys.

    A condition passes when every 8 % decision is the same, every resolve_ns is within 2 % of the reference's,
    and the counts of 2 % misses differ by at most one.
    """
    if set(reference) != set(candidate) or not reference:
        raise CompareError("the two decks were not run on the same samples")
    verdicts = {}
    for where in sorted({key[0] for key in reference}):
        keys = sorted(key for key in reference if key[0] == where)
        for key in keys:
            for figures in (reference[key], candidate[key]):
                if not all(math.isfinite(figures[name]) for name in FIGURES):
                    raise CompareError(f"a figure at {where} sample {key[1]} is not a number")
        changed = [key[1] for key in keys if reference[key]["correct_8pct"] != candidate[key]["correct_8pct"]]
        moved = {key[1]: 100 * (candidate[key]["resolve_ns"] / reference[key]["resolve_ns"] - 1) for key in keys}
        moved_2pct = {key[1]: 100 * (candidate[key]["resolve_2pct_ns"] / reference[key]["resolve_2pct_ns"] - 1)
                      for key in keys}
        outside = [sample for sample, pct in moved.items() if abs(pct) > RESOLVE_PCT]
        misses = [sum(1 for key in keys if figures[key]["correct_2pct"] < 1) for figures in (reference, candidate)]
        verdicts[where] = {
            "samples": len(keys),
            "decisions_changed": changed,
            "largest_resolve_move_pct": max(moved.values(), key=abs),
            "resolve_outside": outside,
            "largest_resolve_2pct_move_pct": max(moved_2pct.values(), key=abs),
            "misses_2pct": misses,
            "passes": not changed and not outside and abs(misses[0] - misses[1]) <= MISSES_APART,
        }
    return verdicts


def by_deck(found, name):
    return {(where, sample): figures for (deck, where, sample), figures in found.items() if deck == name}


def write_csv(path, found, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["deck", "condition", "sample", *FIGURES])
        for (deck, where, sample), figures in sorted(found.items()):
            writer.writerow([deck, where, sample, *(f"{figures[name]:.6g}" for name in FIGURES)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run decision decks on the same samples and compare them")
    parser.add_argument("--netlist", required=True, help="the sense latch netlist")
    parser.add_argument("--reference", required=True, help="NAME=DECK, the deck to compare with")
    parser.add_argument("--deck", action="append", required=True, help="NAME=DECK, a deck to compare")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "deck_compare"))
    parser.add_argument("--csv", help="write every figure here")
    arguments = parser.parse_args(argv)

    # Read the decks
    decks = {}
    for text in [arguments.reference, *arguments.deck]:
        name, _, path = text.partition("=")
        if not name or not path or not Path(path).is_file():
            parser.error(f"{text!r} is not NAME=DECK with a deck that exists")
        decks[name] = path
    reference = arguments.reference.partition("=")[0]

    # Run every deck on the same samples
    runs, keys = runs_of(decks, arguments.netlist, range(1, arguments.samples + 1), arguments.folder)
    print(f"{len(runs)} decision runs on {arguments.workers} workers", flush=True)
    try:
        found = table(keys, spice.run_all(runs, arguments.workers, label="decision runs"))
    except CompareError as error:
        sys.exit(f"decision_deck_compare: {error}")
    if arguments.csv:
        write_csv(arguments.csv, found, "python doc/hand/decision_deck_compare.py " + " ".join(argv or sys.argv[1:]))

    # Compare each deck with the reference
    failed = False
    for name in decks:
        if name == reference:
            continue
        print(f"{name} against {reference}:")
        for where, verdict in compare(by_deck(found, reference), by_deck(found, name)).items():
            failed |= not verdict["passes"]
            print(f"  {where}: 8 % decisions changed {len(verdict['decisions_changed'])}, "
                  f"largest resolve move {verdict['largest_resolve_move_pct']:+.2f} %, "
                  f"outside {RESOLVE_PCT:g} %: {len(verdict['resolve_outside'])} {verdict['resolve_outside']}, "
                  f"largest 2 % resolve move {verdict['largest_resolve_2pct_move_pct']:+.2f} %, "
                  f"2 % misses {verdict['misses_2pct'][0]} and {verdict['misses_2pct'][1]}: "
                  f"{'pass' if verdict['passes'] else 'FAIL'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
