"""Restructured decision deck against the deck of commit 6c520c8"""

import csv
import math
import re
from pathlib import Path

import pytest
from scripts import load_script

from siksize import spice
from siksize.corners import Condition

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECISION = ROOT / "benches" / "sense_latch_decision.sp"
STAGE_A = CASES / "sense_latch_decision_stage_a.sp"
OLD_FIGURES = CASES / "decision_6c520c8_figures.csv"
SCHEMATIC = ROOT / "designs" / "encoder-5v" / "netlists" / "sense_latch.spice"

# Lines that carry the noise or the steering, which the stage A deck keeps as the old deck had them
NOISE_OR_STEERING = re.compile(
    r"^(I(NL|NR|FL|FR)\s|VMARK\s|ISTEER\s|\.include \S*noise\.sp|\.param (inoise_sigma|dfrac)=|"
    r"let unit = |let steer = |alter isteer |alterparam |reset$)", re.IGNORECASE)


compare_module = load_script("decision_deck_compare")


def figures(**values):
    return {"correct_8pct": 1.0, "resolve_ns": 10.0, "correct_2pct": 1.0, "resolve_2pct_ns": 12.0} | values


def pair(reference, candidate, where="tt temp=27 vdd=1.8"):
    return {(where, 1): reference}, {(where, 1): candidate}


# Acceptance rule

@pytest.mark.parametrize("resolve, passes", [(10.199, True), (10.201, False), (9.801, True), (9.799, False)])
def test_resolve_move_just_inside_and_just_past_two_percent(resolve, passes):
    print(f"resolve 10 ns against {resolve} ns")
    verdict = compare_module.compare(*pair(figures(), figures(resolve_ns=resolve)))
    assert verdict["tt temp=27 vdd=1.8"]["passes"] is passes


def test_changed_decision_fails():
    verdict = compare_module.compare(*pair(figures(), figures(correct_8pct=0.0)))
    assert not verdict["tt temp=27 vdd=1.8"]["passes"]


@pytest.mark.parametrize("reference_misses, candidate_misses, passes", [(0, 1, True), (1, 0, True), (0, 2, False),
                                                                        (2, 0, False)])
def test_two_percent_misses_may_differ_by_one(reference_misses, candidate_misses, passes):
    where = "tt temp=27 vdd=1.8"
    reference = {(where, sample): figures(correct_2pct=0.0 if sample <= reference_misses else 1.0)
                 for sample in range(1, 4)}
    candidate = {(where, sample): figures(correct_2pct=0.0 if sample <= candidate_misses else 1.0)
                 for sample in range(1, 4)}
    print(f"{reference_misses} misses against {candidate_misses}")
    assert compare_module.compare(reference, candidate)[where]["passes"] is passes


def test_largest_move_is_found_in_either_direction():
    where = "tt temp=27 vdd=1.8"
    reference = {(where, 1): figures(), (where, 2): figures()}
    for first, second, largest in ((10.1, 9.7, -3.0), (9.7, 10.1, -3.0), (10.4, 9.9, 4.0)):
        candidate = {(where, 1): figures(resolve_ns=first), (where, 2): figures(resolve_ns=second)}
        verdict = compare_module.compare(reference, candidate)[where]
        assert verdict["largest_resolve_move_pct"] == pytest.approx(largest)


def test_garbled_figure_fails():
    with pytest.raises(compare_module.CompareError):
        compare_module.compare(*pair(figures(), figures(resolve_ns=math.nan)))


def test_different_samples_fail():
    reference = {("tt temp=27 vdd=1.8", 1): figures()}
    candidate = {("tt temp=27 vdd=1.8", 2): figures()}
    with pytest.raises(compare_module.CompareError):
        compare_module.compare(reference, candidate)


def test_empty_comparison_fails():
    with pytest.raises(compare_module.CompareError):
        compare_module.compare({}, {})


def test_failed_run_stops_the_comparison():
    keys = [("stage_a", "tt temp=27 vdd=1.8", 1)]
    with pytest.raises(compare_module.CompareError):
        compare_module.table(keys, [(None, "ngspice exited with status 1")])


# Structure

def structure(path):
    """The deck's lines without comments, blank lines and the lines that carry noise or steering."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or NOISE_OR_STEERING.match(stripped):
            continue
        if stripped.lower().startswith(".include "):
            stripped = f".include {Path(stripped.split()[1]).name}"
        lines.append(stripped)
    return lines


def test_committed_deck_has_the_structure_of_stage_a():
    print(f"comparing {DECISION.name} with {STAGE_A.name} outside the noise and steering lines")
    assert structure(DECISION) == structure(STAGE_A)


# Old deck's figures on committed samples

def old_figures():
    with OLD_FIGURES.open() as handle:
        first = handle.readline()
        assert first.startswith("# Written by python doc/hand/decision_deck_compare.py")
        rows = list(csv.DictReader(handle))
    found = {}
    for row in rows:
        if row["deck"] == "old":
            found[(row["condition"], int(row["sample"]))] = {name: float(row[name]) for name in compare_module.FIGURES}
    assert found, f"{OLD_FIGURES} holds no figures of the old deck"
    return found


def test_stage_a_gives_the_old_decks_figures(tmp_path):
    reference = old_figures()
    conditions = {condition.where: condition for condition in compare_module.CONDITIONS}
    candidate = {}
    for where, sample in sorted(reference):
        nominal = conditions[where]
        condition = Condition(nominal.process, nominal.temp, nominal.vdd, sample=sample)
        found = spice.run_deck(STAGE_A, SCHEMATIC, tmp_path / f"{where.replace(' ', '_')}_{sample}", condition.process,
                               condition.temp, condition.vdd, sample, models="signoff")
        print(f"{where} sample {sample}: {found}")
        candidate[(where, sample)] = found
    for where, verdict in compare_module.compare(reference, candidate).items():
        print(f"{where}: {verdict}")
        assert verdict["passes"]


# Phase profile of a deck

profile_module = load_script("decision_profile")


def usage(points, rejected=0, iterations=None, cpu=0.1):
    iterations = 2 * points if iterations is None else iterations
    return (f"Transient timepoints = {points}\nRejected timepoints = {rejected}\n"
            f"Transient iterations = {iterations}\nTransient analysis time = {cpu}\n")


def test_statistics_are_read_for_every_transient():
    found = profile_module.statistics(usage(100) + usage(250, rejected=3))
    assert [item["points"] for item in found] == [100, 250]
    assert found[1]["rejected"] == 3


@pytest.mark.parametrize("log", ["", usage(100).replace("Rejected timepoints = 0\n", ""), "no statistics here\n"])
def test_missing_or_partial_statistics_fail(log):
    with pytest.raises(profile_module.ProfileError):
        profile_module.statistics(log)


@pytest.mark.parametrize("counts, total", [((100, 250), 250), ((250, 100), 100)])
def test_deck_without_reset_counts_on(counts, total):
    found = [{"points": count, "rejected": 0, "iterations": 0, "cpu_s": 0} for count in counts]
    assert profile_module.per_deck(found, "tran 0.1n 63.1n 0 0.3n\n")["points"] == total


@pytest.mark.parametrize("counts", [(100, 250), (250, 100)])
def test_deck_with_reset_is_summed(counts):
    found = [{"points": count, "rejected": 0, "iterations": 0, "cpu_s": 0} for count in counts]
    assert profile_module.per_deck(found, "  reset\n  tran 0.1n 100n 0 0.3n\n")["points"] == 350


def test_stopped_deck_needs_one_tran_line():
    text = DECISION.read_text()
    stopped = profile_module.stopped_deck(text, 28.1e-9)
    assert "tran 0.1n 2.81e-08 0 0.3n\n  rusage all" in stopped
    with pytest.raises(profile_module.ProfileError):
        profile_module.stopped_deck(text + "\ntran 0.1n 10n\n", 28.1e-9)
