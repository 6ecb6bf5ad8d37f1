"""Decision deck with trnoise branch noise"""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import spice  # noqa: E402
from siksize.corners import Condition  # noqa: E402

DECK = ROOT / "benches" / "sense_latch_decision.sp"
FIGURES = ("correct_8pct", "resolve_ns", "correct_2pct", "resolve_2pct_ns")
DECKS = ("trrandom", "trnoise")
REPEATS = 2
MOST_WORKERS = 3
WHITE = re.compile(r"^(IN[LR]\s.*?)trrandom\(\s*2\s+\{noise_step\}\s+0\s+\{inoise_sigma\}\s+0\s*\)(.*)$",
                   re.IGNORECASE)


class StudyError(Exception):
    pass


def trnoise_deck(folder):
    """Write the decision deck with trnoise on INL and INR into folder; returns its path.

    trnoise draws a point of rms NA every NT and interpolates linearly between points, where trrandom holds
    its draw for the step (checked with a 1 ohm load in ngspice 45, where the midpoints had rms NA/sqrt(2)).
    Both sequences are white, so the held source has the one-sided density 2*sigma^2*step*sinc^2(f*step) and
    the interpolated one 2*NA^2*NT*sinc^4(f*NT). With NA = inoise_sigma and NT = noise_step the two agree at
    low frequency (2*sigma^2*step = inoise_density) and differ by under 0.2 % at 1/(2T) for T = 25 ns. The
    interpolated source has only 2/3 of the variance of the held one, but its charge over N steps has a
    variance lower by only 1/(2N), 2 % at 25 steps.
    """
    lines = DECK.read_text().splitlines()
    lines[0] = "Sense latch decision testbench with trnoise branch noise"
    changed = 0
    for index, line in enumerate(lines):
        lines[index] = spice.absolute_includes(line, DECK.parent)
        match = WHITE.match(line)
        if match:
            lines[index] = f"{match[1]}trnoise({{inoise_sigma}} {{noise_step}} 0 0){match[2]}"
            changed += 1
    if changed != 2:
        raise StudyError(f"{DECK} has {changed} white trrandom sources on INL and INR, not 2")
    first = next(index for index, line in enumerate(lines) if line.upper().startswith("INL "))
    lines.insert(first, "* INL and INR use trnoise at the same low-frequency density (NA = inoise_sigma, NT = noise_step)")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sense_latch_decision_trnoise.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def condition_of(text):
    process, temp, vdd = text.split(",")
    return Condition(process.strip(), float(temp), float(vdd))


def runs_of(decks, netlist, condition, samples, folder):
    """One bench run for each deck, repeat and sample, each in its own folder."""
    runs, keys = [], []
    for name, deck in decks.items():
        for repeat in range(1, REPEATS + 1):
            for sample in samples:
                at = Condition(condition.process, condition.temp, condition.vdd, sample=sample)
                slug = f"{name}/repeat_{repeat}/sample_{sample}"
                runs.append(spice.BenchRun(Path(deck), Path(netlist), Path(folder) / slug, at, models="signoff",
                                           expect=FIGURES))
                keys.append((name, repeat, sample))
    return runs, keys


def table(keys, results):
    found = {}
    for key, (figures, message) in zip(keys, results):
        if message:
            raise StudyError(f"the {key[0]} run, repeat {key[1]}, sample {key[2]} failed: {message}")
        found[key] = {name: figures[name] for name in FIGURES}
    return found


def moves(reference, candidate, figure):
    """Relative move in % of one figure, by sample."""
    return {sample: 100 * (candidate[sample][figure] / reference[sample][figure] - 1) for sample in reference}


def differing(reference, candidate, figure):
    return [sample for sample in sorted(reference) if reference[sample][figure] != candidate[sample][figure]]


def of(found, deck, repeat):
    return {sample: figures for (name, turn, sample), figures in found.items() if name == deck and turn == repeat}


def write_csv(path, found, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["deck", "repeat", "sample", *FIGURES])
        for (deck, repeat, sample), figures in sorted(found.items()):
            writer.writerow([deck, repeat, sample, *(f"{figures[name]:.10g}" for name in FIGURES)])


def report(found, samples):
    # Count correct decisions
    print("\nCorrect decisions")
    print(f"{'deck':10} {'repeat':>6} {'8 %':>8} {'2 %':>8} {'median resolve_ns':>18} {'median resolve_2pct_ns':>23}")
    for deck in DECKS:
        for repeat in range(1, REPEATS + 1):
            figures = of(found, deck, repeat)
            eight = sum(figures[sample]["correct_8pct"] >= 1 for sample in figures)
            two = sum(figures[sample]["correct_2pct"] >= 1 for sample in figures)
            resolve = statistics.median(figures[sample]["resolve_ns"] for sample in figures)
            resolve_2pct = statistics.median(figures[sample]["resolve_2pct_ns"] for sample in figures)
            print(f"{deck:10} {repeat:>6} {eight:>5}/{samples:<2} {two:>5}/{samples:<2} {resolve:>18.4f} "
                  f"{resolve_2pct:>23.4f}")

    # Compare trnoise with trrandom, repeat by repeat
    print("\ntrnoise against trrandom")
    reference = of(found, "trrandom", 1)
    for repeat in range(1, REPEATS + 1):
        candidate = of(found, "trnoise", repeat)
        print(f"  trrandom repeat 1 and trnoise repeat {repeat}:")
        for figure in ("correct_8pct", "correct_2pct"):
            changed = differing(reference, candidate, figure)
            print(f"    {figure} differs in {len(changed)} samples {changed}")
        for figure in ("resolve_ns", "resolve_2pct_ns"):
            moved = moves(reference, candidate, figure)
            largest = max(moved.items(), key=lambda item: abs(item[1]))
            print(f"    {figure}: largest move {largest[1]:+.3f} % (sample {largest[0]}), "
                  f"median |move| {statistics.median(abs(value) for value in moved.values()):.3f} %, "
                  f"median move {statistics.median(moved.values()):+.3f} %")

    # Check whether each deck repeats
    print("\nRepeats")
    for deck in DECKS:
        first, second = of(found, deck, 1), of(found, deck, 2)
        apart = [sample for sample in sorted(first) if first[sample] != second[sample]]
        moved = [abs(value) for figure in ("resolve_ns", "resolve_2pct_ns")
                 for value in moves(first, second, figure).values()]
        verdict = "identical" if not apart else f"differ in {len(apart)} samples {apart}"
        print(f"  {deck}: repeats {verdict}, largest resolve move {max(moved):.3f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decision deck with trrandom and with trnoise branch "
                                                 "noise, twice each, on the same samples")
    parser.add_argument("--netlist", required=True, help="the sense latch netlist")
    parser.add_argument("--condition", default="sf,-40,1.98", help="PROCESS,TEMP,VDD")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--workers", type=int, default=MOST_WORKERS)
    parser.add_argument("--folder", default=str(ROOT / "build" / "trnoise_repeat"))
    parser.add_argument("--csv", help="write every figure here")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= MOST_WORKERS:
        parser.error(f"--workers must be 1 to {MOST_WORKERS}")
    if not Path(arguments.netlist).is_file():
        parser.error(f"{arguments.netlist} does not exist")
    condition = condition_of(arguments.condition)
    folder = Path(arguments.folder)

    # Write the trnoise deck
    try:
        decks = {"trrandom": DECK, "trnoise": trnoise_deck(folder)}
    except StudyError as error:
        sys.exit(f"trnoise_repeat: {error}")
    print(f"trnoise deck written to {decks['trnoise']}", flush=True)

    # Run both decks twice on the same samples
    samples = range(1, arguments.samples + 1)
    runs, keys = runs_of(decks, arguments.netlist, condition, samples, folder)
    print(f"{len(runs)} decision runs at {condition.where} on {arguments.workers} workers", flush=True)
    try:
        found = table(keys, spice.run_all(runs, arguments.workers, label="decision runs"))
    except StudyError as error:
        sys.exit(f"trnoise_repeat: {error}")
    if arguments.csv:
        write_csv(arguments.csv, found, "python doc/hand/trnoise_repeat.py " + " ".join(argv or sys.argv[1:]))

    report(found, arguments.samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
