"""Sense latch hand equations"""

import copy
import math
from pathlib import Path

import klayout.db as db
import pytest

from siksize import lut, spice
from siksize.size import equations, offset
from siksize.corners import Condition
from siksize.draw import devices as cells

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "designs" / "encoder-5v" / "netlists" / "sense_latch.spice"
DECISION = ROOT / "benches" / "sense_latch_decision.sp"
POWER = ROOT / "benches" / "sense_latch_power.sp"
CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "equations" / "latch" / "turn_at.sp"
TYPICAL = Condition("tt", 27, 1.8)
SAMPLES = 40
WORKERS = 4


@pytest.fixture(scope="module")
def devices():
    return cells.devices("sense_latch", cells.load_sizing(ROOT / "designs" / "encoder-5v" / "hand-start.toml"))


@pytest.fixture(scope="module")
def tables():
    return lut.ensure(["nfet_01v8", "pfet_01v8"], workers=WORKERS)


@pytest.fixture(scope="module")
def typical(devices, tables):
    figures = equations.latch(devices, TYPICAL, tables)
    print("predicted at tt, 27 C, 1.8 V: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return figures


@pytest.fixture(scope="module")
def bisected(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offsets")
    conditions = [Condition("tt", 27, 1.8, (), sample) for sample in range(1, SAMPLES + 1)]
    print(f"run: {SAMPLES} offset bisections at tt, 27 C, 1.8 V on {WORKERS} workers")
    results = spice.run_all(offset.offset_runs(NETLIST, conditions, folder), WORKERS, label="offsets")
    return conditions, offset.offsets(results, conditions)


def within(predicted, simulated, tolerance):
    print(f"  predicted {predicted:.4g}, simulated {simulated:.4g}, ratio {predicted / simulated:.3f}")
    return abs(predicted / simulated - 1) <= tolerance


# Equations against simulation

def test_every_latch_condition_gives_finite_figures(devices, tables):
    conditions = [TYPICAL] + [Condition(process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs")
                              for temp in (-40, 125) for vdd in (1.62, 1.98)]
    for condition in conditions:
        figures = equations.latch(devices, condition, tables)
        print(f"{condition.where}: resolve {figures['resolve_ns']:.3g} ns, supply {figures['supply_ua']:.3g} uA, "
              f"sigma {figures['sigma_pct']:.3g} %")
        assert all(math.isfinite(value) for value in figures.values())


def test_offset_sigma_matches_the_bisected_offsets(typical, bisected):
    _, values = bisected
    print(f"bisected sigma of {len(values)} samples against the predicted offset sigma")
    assert within(typical["offset_sigma_pct"], offset.spread(values), 0.35)


def test_bisected_offset_agrees_with_the_decision_bench(bisected, tmp_path):
    conditions, values = bisected
    above = max(range(len(values)), key=lambda index: abs(values[index]))
    below = min(range(len(values)), key=lambda index: abs(values[index]))
    assert abs(values[above]) > 2.2 and abs(values[below]) < 1.8
    for index, expected in ((above, 0), (below, 1)):
        condition = conditions[index]
        print(f"run: decision bench without noise at {condition.where}, bisected offset {values[index]:.3f} %")
        found = spice.run_deck(DECISION, NETLIST, tmp_path / f"s{condition.sample}", "tt", 27, 1.8,
                               seed=condition.sample, params={"inoise_sigma": 0})
        print(f"  correct_2pct = {found['correct_2pct']:g}")
        assert found["correct_2pct"] == expected


def test_resolve_time_matches_the_decision_bench(typical, tmp_path):
    print("run: decision bench at tt, 27 C, 1.8 V without mismatch")
    found = spice.run_deck(DECISION, NETLIST, tmp_path / "decision", "tt", 27, 1.8)
    assert within(typical["resolve_ns"], found["resolve_ns"], 0.35)


def test_supply_current_matches_the_power_bench(typical, tmp_path):
    print("run: power bench at tt, 27 C, 1.8 V without mismatch")
    found = spice.run_deck(POWER, NETLIST, tmp_path / "power", "tt", 27, 1.8)
    assert within(typical["supply_ua"], found["supply_ua"], 0.40)


def test_supply_current_matches_the_power_bench_when_hot(devices, tables, tmp_path):
    condition = Condition("ff", 125, 1.98)
    figures = equations.latch(devices, condition, tables)
    print(f"predicted at {condition.where}: leakage {figures['leak_ua']:.3g} uA, crowbar {figures['crowbar_ua']:.3g} uA")
    print(f"run: power bench at {condition.where} without mismatch")
    found = spice.run_deck(POWER, NETLIST, tmp_path / "power", "ff", 125, 1.98)
    assert within(figures["supply_ua"], found["supply_ua"], 0.20)


def test_hold_current_matches_an_operating_point(devices, tables, tmp_path):
    condition = Condition("ss", -40, 1.62)
    figures = equations.latch(devices, condition, tables)
    pair = equations.group(devices, "pair_pfet")
    deck = tmp_path / "hold.sp"
    deck.write_text(
        "Pair pfet holding the losing node\n"
        "VS S 0 {vdd}\n"
        "VD D 0 {0.9*vdd}\n"
        f"XMP D 0 S S sky130_fd_pr__pfet_01v8 W={pair.w:g} L={pair.l:g} nf=1 m={pair.m}\n"
        ".control\nop\nlet hold = 1e6 * i(vd)\necho \"hold_ua = $&hold\"\n.endc\n.end\n"
    )
    print(f"run: op of one pair pfet at {condition.where}, gate at 0 V, 10 % of VDD across it")
    found = spice.run_deck(deck, NETLIST, tmp_path / "hold", "ss", -40, 1.62, expect=("hold_ua",))
    assert within(figures["hold_ua"], found["hold_ua"], 0.25)
    assert figures["held"] == 1.0


def test_off_current_matches_an_operating_point(devices, tables, tmp_path):
    # Check at ss, because the off-state shifts were taken at tt, 125 C
    condition = Condition("ss", 125, 1.98)
    pfet = equations.group(devices, "clock_pfet")
    predicted = equations.off_current(equations.table(tables, pfet.model, condition), 125.0, pfet, 1.98)
    deck = tmp_path / "off.sp"
    deck.write_text(
        "Clock pfet off with the supply across it\n"
        "VS S 0 {vdd}\n"
        f"XMP 0 S S S sky130_fd_pr__pfet_01v8 W={pfet.w:g} L={pfet.l:g} nf=1 m={pfet.m}\n"
        ".control\nop\nlet off = 1e9 * abs(i(vs))\necho \"off_na = $&off\"\n.endc\n.end\n"
    )
    print(f"run: op of one clock pfet at {condition.where}, gate on its source")
    found = spice.run_deck(deck, NETLIST, tmp_path / "off", "ss", 125, 1.98, expect=("off_na",))
    assert within(1e9 * predicted, found["off_na"], 0.30)


def test_foot_current_matches_the_hand_calculation(typical):
    print("foot current at tt, 27 C, 1.8 V against 12.8 uA from the hand calculation")
    assert within(typical["foot_ua"], 12.8, 0.25)


def test_area_matches_the_committed_layout(devices):
    gds = ROOT / "build" / "encoder-5v" / "gds" / "sense_latch.gds"
    print(f"read: bounding box of {gds.relative_to(ROOT)}")
    assert gds.is_file(), "draw the cells first with siksize draw encoder-5v"
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert within(equations.area("sense_latch", devices), box.width() * box.height(), 0.02)


def test_area_equation_predicts_another_drawn_sizing(tmp_path):
    from siksize.draw.layout import DRAWERS

    sizing = copy.deepcopy(cells.load_sizing(ROOT / "designs" / "encoder-5v" / "hand-start.toml"))
    sizing["sense_latch"]["pair_pfet"].update(w=2.0, l=1.0)
    other = cells.devices("sense_latch", sizing)
    print("drawing the sense latch with pair pfets at 2/1 um")
    width, height = DRAWERS["sense_latch"](other, tmp_path / "magic", tmp_path / "sense_latch.gds")
    assert within(equations.area("sense_latch", other), width * height, 0.20)


# Limits and refusals

def unit(model, w, l):
    return cells.Device("X", "unit", model, "D", "G", "S", "B", w, l, 1)


@pytest.mark.parametrize("w, l", [(0.419, 1.0), (1.0, 0.149), (1.0, 20.01)])
def test_threshold_shift_refuses_a_size_outside_its_runs(w, l):
    print(f"threshold shift of a pfet_01v8 at {w:g}/{l:g} um")
    with pytest.raises(equations.EquationError, match="outside the measured threshold shifts"):
        equations.threshold_shift(unit("pfet_01v8", w, l))


def test_threshold_shift_follows_its_runs():
    print("threshold shift at a measured size, at the table width and just past it")
    assert equations.threshold_shift(unit("pfet_01v8", 1.0, 1.0)) == pytest.approx(-0.0619)
    assert equations.threshold_shift(unit("nfet_01v8", 0.42, 0.15)) == pytest.approx(0.0668)
    assert equations.threshold_shift(unit("pfet_01v8", 5.0, 1.0)) == 0.0
    assert equations.threshold_shift(unit("pfet_01v8", 5.01, 1.0)) == 0.0
    between = equations.threshold_shift(unit("pfet_01v8", 0.9, 1.0))
    assert -0.0720 < between < -0.0619


def test_current_carries_a_raised_threshold_below_the_table(tables):
    lookup = tables[("nfet_01v8", "tt")]
    narrow, wide = unit("nfet_01v8", 0.42, 0.15), unit("nfet_01v8", 5.0, 0.15)
    print("off current of a 0.42/0.15 um nfet, whose threshold is 67 mV above the table's")
    per_um = [equations.current(lookup, 27.0, device, 0.0, 1.8) / equations.width_um(device) for device in (narrow, wide)]
    assert 0 < per_um[0] < per_um[1] / 4
    assert equations.current(lookup, 27.0, wide, 1.0, 0.05) == pytest.approx(
        equations.current(lookup, 27.0, wide, 1.0, 0.1) / 2)


def test_decision_turns_just_past_its_threshold():
    print(f"decision at {equations.LARGEST_ABS_OF_40} sigma, just below and just above")
    assert equations.decided(equations.LARGEST_ABS_OF_40 * 0.999) == 0.0
    assert equations.decided(equations.LARGEST_ABS_OF_40 * 1.001) == 1.0


def test_missing_table_fails(devices, tables):
    print("predict without the pfet tables")
    partial = {key: value for key, value in tables.items() if key[0] != "pfet_01v8"}
    with pytest.raises(equations.EquationError, match="no table of pfet_01v8"):
        equations.latch(devices, TYPICAL, partial)


def test_condition_outside_the_tables_fails(devices, tables):
    print("predict at 150 C, above the tables")
    with pytest.raises(lut.LutError, match="outside the table"):
        equations.latch(devices, Condition("tt", 150, 1.8), tables)


def test_unknown_cell_area_fails(devices):
    print("area of a cell without an overhead factor")
    with pytest.raises(equations.EquationError, match="no measured overhead"):
        equations.area("nocell", devices)


# Bisection bench on stand-in latches

@pytest.mark.parametrize("turn, bracketed", [(0.199, 1), (0.201, 0), (-0.199, 1), (-0.201, 0)])
def test_bisection_brackets_just_inside_its_ends(turn, bracketed, tmp_path):
    print(f"run: offset bisection on a stand-in that turns at {100 * turn:g} %")
    found = spice.run_deck(offset.DECK, STAND_IN, tmp_path, params={"turn": turn}, expect=offset.FIGURES)
    print("  " + ", ".join(f"{name} = {value:g}" for name, value in found.items()))
    assert found["bracketed"] == bracketed
    if bracketed:
        assert abs(found["offset_pct"] - 100 * turn) <= 0.05
        assert offset.offsets([(found, None)]) == [found["offset_pct"]]
    else:
        with pytest.raises(offset.OffsetError, match="did not turn inside the bracket"):
            offset.offsets([(found, None)])


@pytest.mark.parametrize("stand_in", ["wrong_way", "never"])
def test_bisection_refuses_a_latch_without_a_clean_turn(stand_in, tmp_path):
    print(f"run: offset bisection on the stand-in {stand_in}")
    found = spice.run_deck(offset.DECK, CASES / "benches" / f"{stand_in}.sp", tmp_path, expect=offset.FIGURES)
    assert found["bracketed"] == 0
    with pytest.raises(offset.OffsetError):
        offset.offsets([(found, None)])


@pytest.mark.parametrize("result, message", [
    ((None, "ngspice exited with status 1"), "the run failed"),
    (({"offset_pct": 1.0, "bracketed": 1, "steps": 12}, None), "printed no undecided"),
    (({"offset_pct": 1.0, "bracketed": 1, "undecided": 1, "steps": 12}, None), "ended undecided"),
    (({"offset_pct": math.nan, "bracketed": 1, "undecided": 0, "steps": 12}, None), "not finite"),
])
def test_offsets_refuse_a_bad_run(result, message):
    print(f"read: {result}")
    with pytest.raises(offset.OffsetError, match=message):
        offset.offsets([result])


def test_offsets_refuse_no_runs():
    print("read: no runs")
    with pytest.raises(offset.OffsetError, match="no offset run"):
        offset.offsets([])
