"""Grid coverage"""

import copy
import tomllib
from pathlib import Path

import pytest

from siksize import kit, lut
from siksize.corners import Condition, LimitsError, Row, read_limits
from siksize.draw.devices import load_sizing
from siksize.lut import Grid, LutError, steps
from siksize.size.flow import lengths_to_cover

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lut"
LIMITS = ROOT / "signoff" / "encoder-5v.limits.toml"
SIZING = ROOT / "designs" / "encoder-5v" / "sizing.toml"
CONFIG = ROOT / "cfg" / "encoder-5v.toml"
THIN = ("nfet_01v8", "pfet_01v8")
THICK = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


def row(name, *conditions):
    return Row(name, "sense_latch", "decision.resolve_ns", "ns", None, 50, False, 0, tuple(conditions))


def described(found):
    return sorted(str(outside) for outside in found)


# Supplies and temperatures

def test_every_condition_of_the_limits_lies_inside_the_grids():
    rows = read_limits(LIMITS)
    conditions = {condition.nominal for item in rows for condition in item.conditions}
    highest_vdd = max(condition.vdd for condition in conditions)
    highest_vddio = max(condition.vddio for condition in conditions if condition.vddio is not None)
    temps = sorted({condition.temp for condition in conditions})
    print(f"{len(rows)} rows, {len(conditions)} conditions: vdd up to {highest_vdd:g} V, "
          f"vddio up to {highest_vddio:g} V, temperatures {temps}")
    for device, grid in lut.GRIDS.items():
        print(f"  {device}: VGS to {grid.vgs[-1]:g} V, VDS to {grid.vds[-1]:g} V")
    assert highest_vdd > 1.8 and highest_vddio >= 5.0

    found = lut.uncovered(rows)
    for outside in found:
        print(f"  outside: {outside}")
    assert found == []


def place(rows, name, temp=27, vdd=1.8, vddio=5.0):
    """Where a row's condition is reported, written as the corners module writes it."""
    found = next(item for item in rows if item.name == name)
    condition = next(condition for condition in found.conditions
                     if (condition.temp, condition.vdd, condition.vddio) == (temp, vdd, vddio))
    return f"{name} at {condition.nominal.where}"


def test_conditions_past_the_grid_edges_are_reported():
    rows = read_limits(CASES / "grid_edges.limits.toml")
    found = lut.uncovered(rows)
    for outside in found:
        print(f"outside: {outside}")

    # Expect only the values past each edge, and the sampled row once
    expected = []
    for name in ("thin_edge", "thin_edge_reversed", "thin_edge_sampled"):
        for device in THIN:
            grid = lut.GRIDS[device]
            expected.append(f"{place(rows, name, vdd=2.05)}: {device} VGS axis ends at {grid.vgs[-1]:g} V, below vdd = 2.05 V")
            expected.append(f"{place(rows, name, vdd=2.05)}: {device} VDS axis ends at {grid.vds[-1]:g} V, below vdd = 2.05 V")
    for device in THICK:
        for name, vddio in (("thick_vgs_edge", 5.25), ("thick_vds_edge", 5.25), ("thick_vds_edge", 5.3)):
            expected.append(f"{place(rows, name, vddio=vddio)}: {device} VGS axis ends at 5.2 V, below vddio = {vddio:g} V")
        expected.append(f"{place(rows, 'thick_vds_edge', vddio=5.3)}: {device} VDS axis ends at 5.25 V, below vddio = 5.3 V")
    expected.append(f"{place(rows, 'hot', temp=126)}: every table temp = 126 C lies outside -40 to 125 C")
    expected.append(f"{place(rows, 'cold', temp=-41)}: every table temp = -41 C lies outside -40 to 125 C")
    assert described(found) == sorted(expected)


def test_vdd_past_the_thin_grid_is_reported_in_either_order():
    inside = Condition("tt", 27, 2.0)
    outside = Condition("ss", 27, 2.05)
    for order in ((inside, outside), (outside, inside)):
        found = lut.uncovered([row("latch", *order)])
        print(f"vdd {[condition.vdd for condition in order]}: {described(found)}")
        assert {item.device for item in found} == set(THIN)
        assert {item.where for item in found} == {f"latch at {outside.where}"}


def test_narrower_grid_reports_the_supply_it_misses():
    # Hold the 1.98 V conditions against the 1.8 V grid that the tables first had
    old = Grid(lut.THIN_GRID.lengths, steps(0, 1.8, 0.05), steps(0.1, 1.8, 0.1))
    grids = lut.GRIDS | {device: old for device in THIN}
    found = lut.uncovered(read_limits(LIMITS), grids)
    vdds = {outside.where.split(" vdd=")[1].split()[0] for outside in found}
    print(f"{len(found)} conditions and devices outside the 1.8 V grid, at vdd {sorted(vdds)}")
    assert found and vdds == {"1.98"}
    assert {outside.device for outside in found} == set(THIN)


@pytest.mark.parametrize("rows, message", [
    ([], "no rows"),
    ([row("latch", Condition("tt", 27, None))], "vdd is None, not a number"),
    ([row("latch", Condition("tt", float("nan"), 1.8))], "temp is nan, not a number"),
    ([row("shifter", Condition("tt", 27, 1.8, (("vddio", "5"),)))], "vddio is '5', not a number"),
])
def test_garbled_conditions_fail(rows, message):
    with pytest.raises(LutError, match=message) as refusal:
        lut.uncovered(rows)
    print(f"refused: {refusal.value}")


def test_grid_that_does_not_rise_fails():
    grids = lut.GRIDS | {"nfet_01v8": Grid((0.15, 1.0), (0.0, 1.0, 0.5), (0.1, 2.0))}
    with pytest.raises(LutError, match="must rise"):
        lut.uncovered([row("latch", Condition("tt", 27, 1.8))], grids)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(LimitsError, match="does not exist"):
        lut.uncovered(read_limits(tmp_path / "none.limits.toml"))


# Lengths

def test_every_length_of_the_sizing_and_the_kit_lies_inside_the_grids():
    """The committed sizing, the kit's minimum lengths and the length bounds of the configuration.

    The configuration has no [bounds] table yet. Once it holds [bounds.CELL.GROUP] l = [low, high], both ends
    are checked here as well.
    """
    config = tomllib.loads(CONFIG.read_text())
    lengths = lengths_to_cover(load_sizing(SIZING), config)
    bounds = [item for item in lengths if item[0].startswith("bounds.")]
    print(f"{len(lengths)} lengths, {len(bounds)} of them from bounds in {CONFIG.name}")
    for where, device, length in lengths:
        print(f"  {where}: {device} L = {length:g} um")
    assert {device for where, device, _ in lengths if where.startswith("kit minimum")} == set(kit.DEVICES)
    assert len([item for item in lengths if item[0].startswith("sizing ")]) == 16
    assert lut.uncovered_lengths(lengths) == []


def test_bounds_past_the_length_axes_are_reported():
    config = tomllib.loads((CASES / "bounds.toml").read_text())
    lengths = lengths_to_cover(load_sizing(SIZING), config)
    found = lut.uncovered_lengths(lengths)
    for outside in found:
        print(f"outside: {outside}")
    assert described(found) == [
        "bounds.level_shifter.pulldown.l low: nfet_g5v0d10v5 L = 0.49 um lies outside the length axis, 0.5 to 20 um",
        "bounds.sense_latch.pair_nfet.l high: nfet_01v8 L = 20.5 um lies outside the length axis, 0.15 to 20 um",
    ]


def test_sized_length_past_the_axis_is_reported():
    sizing = copy.deepcopy(load_sizing(SIZING))
    sizing["sense_latch"]["foot"]["l"] = 20.5
    found = lut.uncovered_lengths(lengths_to_cover(sizing))
    print(f"outside: {described(found)}")
    assert described(found) == ["sizing sense_latch.foot: nfet_01v8 L = 20.5 um lies outside the length axis, 0.15 to 20 um"]


def test_kit_minimum_below_the_axis_is_reported():
    grids = lut.GRIDS | {"pfet_g5v0d10v5": Grid((0.8, 1.0, 2.0), lut.THICK_GRID.vgs, lut.THICK_GRID.vds)}
    found = lut.uncovered_lengths(lengths_to_cover(load_sizing(SIZING)), grids)
    print(f"outside: {described(found)}")
    assert {outside.where for outside in found} >= {"kit minimum of pfet_g5v0d10v5"}
    assert {outside.device for outside in found} == {"pfet_g5v0d10v5"}


@pytest.mark.parametrize("bounds, message", [
    ({"sense_latch": {"foot": {"l": [1.0]}}}, r"bounds.sense_latch.foot.l must be \[low, high\]"),
    ({"sense_latch": {"foot": {"l": [2.0, 1.0]}}}, "0 < low <= high"),
    ({"sense_latch": {"foot": {"l": ["short", 1.0]}}}, "is 'short', not a number"),
    ({"sense_latch": {"tail": {"l": [1.0, 2.0]}}}, "bounds.sense_latch.tail names no group"),
    ({"comparator": {"foot": {"l": [1.0, 2.0]}}}, "bounds.comparator names no cell"),
    ([1.0, 2.0], "bounds are not a table"),
])
def test_garbled_bounds_fail(bounds, message):
    with pytest.raises(LutError, match=message) as refusal:
        lengths_to_cover(load_sizing(SIZING), {"bounds": bounds})
    print(f"refused: {refusal.value}")


@pytest.mark.parametrize("lengths, message", [
    ([], "no lengths"),
    ([("foot", "nfet_01v8", float("nan"))], "foot: length is nan, not a number"),
    ([("foot", "nfet_01v8", None)], "foot: length is None, not a number"),
])
def test_garbled_lengths_fail(lengths, message):
    with pytest.raises(LutError, match=message):
        lut.uncovered_lengths(lengths)


def test_sizing_without_a_cell_fails():
    with pytest.raises(LutError, match="holds none of the cells"):
        lengths_to_cover({})
    sizing = copy.deepcopy(load_sizing(SIZING))
    del sizing["level_shifter"]["load"]
    with pytest.raises(LutError, match=r"no \[level_shifter.load\] table"):
        lengths_to_cover(sizing)
