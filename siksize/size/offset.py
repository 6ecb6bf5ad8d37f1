"""Sense latch offset by bisection"""

import math
from pathlib import Path

from .. import spice

DECK = Path(__file__).resolve().parents[2] / "benches" / "sense_latch_offset.sp"
FIGURES = ("offset_pct", "bracketed", "undecided", "steps")


class OffsetError(Exception):
    pass


def folder_name(condition):
    sample = "nominal" if condition.sample is None else f"s{condition.sample}"
    return f"{condition.process}_t{float(condition.temp):g}_v{condition.vdd:g}_{sample}"


def offset_runs(netlist, conditions, folder, deck=DECK):
    """One bisection run for each condition, in a run folder of its own under folder."""
    folder = Path(folder)
    runs = []
    for condition in conditions:
        runs.append(spice.BenchRun(Path(deck), Path(netlist), folder / folder_name(condition), condition,
                                   expect=FIGURES))
    return runs


def offsets(results, conditions=None):
    """The bisected offsets in % of the branch current, refusing any run that failed or did not bracket its turn."""
    results = list(results)
    if not results:
        raise OffsetError("no offset run to read")
    values = []
    for index, result in enumerate(results):
        where = f"run {index + 1}" if conditions is None else conditions[index].where
        if result is None or len(result) != 2:
            raise OffsetError(f"{where}: no result")
        found, message = result
        if message is not None or found is None:
            raise OffsetError(f"{where}: the run failed: {message}")

        # Refuse a run without every figure, or with a turn outside the bracket or an undecided evaluation
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise OffsetError(f"{where}: the run printed no {', '.join(missing)}")
        if any(not math.isfinite(found[name]) for name in FIGURES):
            raise OffsetError(f"{where}: the run printed a figure that is not finite")
        if found["bracketed"] != 1:
            raise OffsetError(f"{where}: the decision did not turn inside the bracket "
                              f"(offset_pct = {found['offset_pct']:g} is the bracket end)")
        if found["undecided"] != 0:
            raise OffsetError(f"{where}: {found['undecided']:g} evaluations ended undecided")
        values.append(found["offset_pct"])
    return values


def spread(values):
    """The sample standard deviation of a list of offsets."""
    if len(values) < 2:
        raise OffsetError(f"the spread needs at least two offsets, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
