"""Rows, conditions and worst values"""

import csv
import math
import shutil
from pathlib import Path

import pytest

from siksize import corners
from siksize.corners import Condition, FigureError, LimitsError, read_limits, worst

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "encoder-5v.limits.toml"
CASES = ROOT / "tests" / "cases" / "limits"
SIGNOFF_VALUES = ROOT / "tests" / "fixtures" / "signoff" / "values.csv"


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in read_limits(LIMITS)}


def at(temp, value=None, sample=None):
    return Condition("tt", temp, 1.8, (), sample), value


# Expansion

def test_every_row_has_the_count_of_conditions_that_the_plan_gives(rows):
    counts = {name: len(row.conditions) for name, row in rows.items()}
    print(f"condition counts: {counts}")
    assert counts["latch_decision_8pct"] == 800
    assert counts["latch_resolve"] == 800
    assert counts["latch_decision_2pct"] == 800
    assert counts["latch_supply"] == counts["latch_hold"] == 20
    for name in ("shifter_rise", "shifter_fall", "shifter_skew", "shifter_static_low", "shifter_static_high"):
        assert counts[name] == 40
    for name in ("shifter_rise_mismatch", "shifter_fall_mismatch", "shifter_skew_mismatch"):
        assert counts[name] == 480
    assert counts["latch_area"] == 0


def test_conditions_are_those_of_signoffs_own_run(rows):
    """Each row's conditions, spelled as signoff spells them, equal those of a whole sign-off run's values.csv."""
    found = {}
    with SIGNOFF_VALUES.open() as stream:
        lines = [line for line in stream if not line.startswith("#")]
    for record in csv.DictReader(lines):
        found.setdefault(record["row"], []).append(record["where"])
    print(f"signoff's values.csv has {sum(map(len, found.values()))} values in {len(found)} rows")
    for name, row in rows.items():
        if row.bench is None:
            continue
        assert sorted(condition.where for condition in row.conditions) == sorted(found[name]), name


def test_seeds_follow_the_sample(rows):
    row = rows["shifter_fall_mismatch"]
    assert [condition.seed for condition in row.conditions[:3]] == [1, 2, 3]
    assert rows["shifter_fall"].conditions[0].seed == 1
    assert row.conditions[5].nominal == Condition(row.conditions[5].process, row.conditions[5].temp,
                                                  row.conditions[5].vdd, row.conditions[5].params)


def test_shifter_conditions_carry_vddio(rows):
    values = {condition.vddio for condition in rows["shifter_rise"].conditions}
    assert values == {4.0, 5.0}
    assert {condition.vddio for condition in rows["latch_supply"].conditions} == {None}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(LimitsError, match="does not exist"):
        read_limits(tmp_path / "none.limits.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.limits.toml", "can't be read"),
    ("no_corner.limits.toml", "no \\[\\[corner\\]\\]"),
    ("unknown_corner.limits.toml", "unknown corners"),
    ("temp_not_number.limits.toml", "must be a number"),
    ("nokit_process.limits.toml", "process 'nokit'"),
    ("no_bound.limits.toml", "neither min nor max"),
    ("repeated_row.limits.toml", "repeats the rows"),
])
def test_broken_limits_file_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(LimitsError, match=message):
        read_limits(CASES / case)


# Worst value

@pytest.mark.parametrize("order", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_of_a_maximum_is_the_largest(rows, order):
    value, where = worst(rows["shifter_fall"], [at(-40, order[0]), at(125, order[1])])
    assert value == 2.5
    assert where.temp == (125 if order[1] == 2.5 else -40)


@pytest.mark.parametrize("order", [(0.0, 1.0), (1.0, 0.0)])
def test_worst_of_a_minimum_is_the_smallest(rows, order):
    value, where = worst(rows["latch_decision_8pct"], [at(-40, order[0]), at(125, order[1])])
    assert value == 0.0
    assert where.temp == (-40 if order[0] == 0.0 else 125)


@pytest.mark.parametrize("missing", [None, "nan", math.nan, math.inf, True])
@pytest.mark.parametrize("first", [True, False])
def test_missing_or_garbled_value_fails_in_either_order(rows, missing, first):
    pairs = [at(-40, missing), at(125, 3.0)]
    if not first:
        pairs.reverse()
    for row in (rows["shifter_fall"], rows["latch_decision_8pct"]):
        with pytest.raises(FigureError, match="not a number"):
            worst(row, pairs)


def test_no_values_fail(rows):
    with pytest.raises(FigureError, match="no value"):
        worst(rows["shifter_fall"], [])


# Row check

@pytest.mark.parametrize("name, inside, outside", [
    ("shifter_fall", 15.0, 15.0001),
    ("shifter_skew", 6.0, 6.0001),
    ("latch_resolve", 50.0, 50.0001),
    ("latch_supply", 5.0, 5.0001),
    ("shifter_static_low", 1.0, 1.0001),
    ("latch_area", 150.0, 150.01),
    ("latch_decision_8pct", 1.0, 0.9999),
    ("latch_hold", 1.0, 0.0),
])
def test_row_check_just_past_each_limit(rows, name, inside, outside):
    row = rows[name]
    print(f"{name}: {inside} meets, {outside} misses")
    assert row.meets(inside)
    assert not row.meets(outside)


def test_guard_band_must_be_cleared_as_well(rows):
    row = rows["shifter_fall"]
    assert row.meets(10.0, guard=1.5)
    assert not row.meets(10.1, guard=1.5)


@pytest.mark.parametrize("value", [None, math.nan, "1"])
def test_row_check_refuses_a_missing_value(rows, value):
    assert not rows["shifter_fall"].meets(value)
    assert not rows["latch_decision_8pct"].meets(value)
