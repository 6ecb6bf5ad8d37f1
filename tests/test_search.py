"""Search settings, trials and rounds of siksize size on stand-in evaluators"""

import copy
import json
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from siksize import corners, lut
from siksize.size import flow, search, verify
from siksize.size.candidate import CandidateError, screen_deck, wire_capacitance
from siksize.size.flow import SizeError
from siksize.size.search import Candidate, SearchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "search"
VARIANT = "encoder-5v"
CONFIG = tomllib.loads((ROOT / "cfg" / f"{VARIANT}.toml").read_text())
ROWS = corners.read_limits(ROOT / CONFIG["limits"])


def settings():
    return search.read_settings(copy.deepcopy(CONFIG))


def start(cell):
    return search.load_start(ROOT / CONFIG["search"]["start"], cell)


def with_bound(cell, group, **changes):
    config = copy.deepcopy(CONFIG)
    config["bounds"][cell][group].update(changes)
    return config


# A stand-in shifter whose delays fall as its pull-downs widen, with a made-up failing region

def stand_in(crash=(), refuse=()):
    def evaluate(cell, number, params, sizing):
        candidate = Candidate(cell, number, params, sizing)
        if number in refuse:
            candidate.refused = "the layout writer refused it: stand-in"
            return candidate
        if number in crash:
            candidate.crashed = "stand-in run crashed"
            return candidate
        pulldown, load = sizing["pulldown"], sizing["load"]
        candidate.area = 40 + 10 * pulldown["w"] * pulldown["l"] + 10 * load["w"] * load["l"]
        candidate.screen = {"trip_ratio": 4 * pulldown["w"] / pulldown["l"] / (load["w"] / load["l"])}
        fall = 4.0 / pulldown["w"] + 3 * load["w"]
        results = {"delay": {}, "static": {}}
        for row in search.binding_rows(ROWS, cell):
            for condition in row.conditions:
                results["delay"][condition.nominal] = {"rise_ns": 1.0, "fall_ns": fall, "skew_ns": abs(fall - 1.0) / 2}
                results["static"][condition.nominal] = {"low_ua": 0.1, "high_ua": 0.1}
        candidate.results = results
        return candidate

    return evaluate


def quiet(line):
    print(line)


# Settings

def test_configured_bounds_hold_the_hand_start():
    found = settings()
    for cell in CONFIG["cells"]:
        params = search.params_of(found.bounds[cell], start(cell))
        assert search.sizing_of(found.bounds[cell], params) == start(cell)


@pytest.mark.parametrize("changes, message", [
    ({"w": [0.83, 2.0]}, "leaves 0.84 to 100 um"),
    ({"w": [0.84, 100.01]}, "leaves 0.84 to 100 um"),
    ({"l": [0.14, 2.0]}, "leaves 0.15 to 100 um"),
    ({"l": [0.5, 20.01]}, "leaves the tables' lengths"),
    ({"w": [2.0, 1.0]}, "low end above its high end"),
    ({"k": [0, 2]}, "whole numbers of at least 1"),
    ({"k": [1.5, 2]}, "whole numbers of at least 1"),
    ({"m": 2}, "takes k"),
])
def test_bounds_refuse_what_the_kit_or_tables_do_not_cover(changes, message):
    with pytest.raises(SearchError, match=message):
        search.read_settings(with_bound("sense_latch", "pair_nfet", **changes))


def test_pair_nfet_bound_at_its_floor_is_taken():
    found = search.read_settings(with_bound("sense_latch", "pair_nfet", w=[0.84, 0.84]))
    bound = next(bound for bound in found.bounds["sense_latch"] if bound.group == "pair_nfet")
    assert bound.w == (0.84, 0.84)


def test_thick_device_length_under_its_minimum_is_refused():
    with pytest.raises(SearchError, match="leaves 0.5 to 100 um"):
        search.read_settings(with_bound("level_shifter", "pulldown", l=[0.49, 1.0]))


@pytest.mark.parametrize("section, key", [
    ("search", "seed"), ("search", "trials"), ("search", "rounds"), ("search", "margin_factor"),
    ("search", "contention_floor"), ("search", "start"), ("guard", "fall"), ("bounds", "sense_latch"),
])
def test_missing_key_is_refused(section, key):
    config = copy.deepcopy(CONFIG)
    del config[section][key]
    with pytest.raises(SearchError):
        search.read_settings(config)


def test_missing_group_and_unknown_key_are_refused():
    config = copy.deepcopy(CONFIG)
    del config["bounds"]["level_shifter"]["load"]
    with pytest.raises(SearchError, match="lacks the groups load"):
        search.read_settings(config)
    with pytest.raises(SearchError, match="unknown keys: x"):
        search.read_settings(with_bound("sense_latch", "foot", x=1))


@pytest.mark.parametrize("value", ["1.2", True, math.nan, 0.99])
def test_garbled_guard_is_refused(value):
    config = copy.deepcopy(CONFIG)
    config["guard"]["rise"]["ratio"] = value
    with pytest.raises(SearchError):
        search.read_settings(config)


def test_bounds_lie_inside_the_tables_grids():
    found = settings()
    for cell, bounds in found.bounds.items():
        for bound in bounds:
            grid = lut.grid_of(bound.model)
            assert grid.lengths[0] <= bound.l[0] <= bound.l[1] <= grid.lengths[-1], bound.name


def test_sizing_off_its_bound_is_refused():
    found = settings()
    sizing = copy.deepcopy(start("sense_latch"))
    sizing["pair_nfet"]["m"] = 3
    with pytest.raises(SearchError, match="is not 2k"):
        search.params_of(found.bounds["sense_latch"], sizing)
    sizing = copy.deepcopy(start("sense_latch"))
    sizing["foot"]["w"] = 0.425
    with pytest.raises(SearchError, match="0.01 um steps"):
        search.params_of(found.bounds["sense_latch"], sizing)


# Constraints and the best candidate

def shifter_candidate(number, fall, area=60.0, trip=3.0):
    candidate = stand_in()("level_shifter", number, {}, start("level_shifter"))
    candidate.area = area
    candidate.screen["trip_ratio"] = trip
    for figures in candidate.results["delay"].values():
        figures["fall_ns"] = fall
    return candidate


def test_row_is_met_only_inside_its_guard_band():
    found = settings()
    guard = found.guards["fall"]
    edge = 15.0 / guard
    inside = search.judge(shifter_candidate(0, edge * 0.999), ROWS, found)[1]
    outside = search.judge(shifter_candidate(0, edge * 1.001), ROWS, found)[1]
    assert inside["shifter_fall"] <= 0 < outside["shifter_fall"]


def test_contention_floor_is_a_constraint():
    found = settings()
    floor = found.contention_floor
    assert search.judge(shifter_candidate(0, 2.0, trip=floor * 1.001), ROWS, found)[1]["contention"] <= 0
    assert search.judge(shifter_candidate(0, 2.0, trip=floor * 0.999), ROWS, found)[1]["contention"] > 0


def test_worst_condition_sets_the_constraint_in_either_order():
    found = settings()
    for order in (1, -1):
        candidate = shifter_candidate(0, 2.0)
        conditions = list(candidate.results["delay"])[::order]
        candidate.results["delay"][conditions[0]]["fall_ns"] = 14.0
        amount = search.judge(candidate, ROWS, found)[1]["shifter_fall"]
        assert amount == pytest.approx(14.0 * found.guards["fall"] / 15.0 - 1)


def test_missing_figure_fails_before_a_worst_is_taken():
    candidate = shifter_candidate(0, 2.0)
    del next(iter(candidate.results["delay"].values()))["fall_ns"]
    with pytest.raises(corners.FigureError):
        search.judge(candidate, ROWS, settings())


@pytest.mark.parametrize("first, second", [(60.0, 61.0), (61.0, 60.0)])
def test_best_takes_the_least_area_in_either_order(first, second):
    found = settings()
    candidates = [shifter_candidate(0, 2.0, area=first), shifter_candidate(1, 2.0, area=second)]
    assert search.best(candidates, ROWS, found).area == 60.0


def test_best_skips_an_infeasible_smaller_candidate():
    found = settings()
    candidates = [shifter_candidate(0, 2.0, area=70.0), shifter_candidate(1, 40.0, area=50.0)]
    assert search.best(candidates, ROWS, found).number == 0
    assert search.best(candidates[1:], ROWS, found) is None


def test_latch_offset_must_fit_the_input_with_the_factor():
    found = settings()
    candidate = Candidate("sense_latch", 0, {}, start("sense_latch"), area=200.0)
    candidate.screen = {"total_pct": 8.0 / found.margin_factor * 0.999, "margin_2pct_sigma": 1.0}
    assert search.judge(candidate, ROWS, found)[1]["offset"] <= 0
    candidate.screen["total_pct"] = 8.0 / found.margin_factor * 1.001
    assert search.judge(candidate, ROWS, found)[1]["offset"] > 0


# Trials

def test_same_seed_and_trial_count_give_the_same_sizing():
    found = settings()
    runs = []
    for _ in range(2):
        candidates = search.search_cell("level_shifter", ROWS, found, stand_in(), start("level_shifter"), 14,
                                        progress=quiet)
        runs.append(search.best(candidates, ROWS, found).sizing)
    assert runs[0] == runs[1]
    assert runs[0] != start("level_shifter")


def test_first_trial_is_the_hand_start():
    candidates = search.search_cell("level_shifter", ROWS, settings(), stand_in(), start("level_shifter"), 2,
                                    progress=quiet)
    assert candidates[0].sizing == start("level_shifter")


def test_crashed_and_refused_trials_fail_alone_and_are_reported():
    lines = []
    candidates = search.search_cell("level_shifter", ROWS, settings(), stand_in(crash=(2,), refuse=(3,)),
                                    start("level_shifter"), 6, progress=lines.append)
    assert len(candidates) == 6
    assert any("trial 2 failed: stand-in run crashed" in line for line in lines)
    assert any("trial 3 refused" in line for line in lines)
    assert search.best(candidates, ROWS, settings()) is not None


def test_refused_trial_counts_as_violating_every_constraint():
    found = settings()
    candidate = stand_in(refuse=(0,))("level_shifter", 0, {}, start("level_shifter"))
    value, constraints = search.judge(candidate, ROWS, found)
    assert value == search.REFUSED_AREA
    assert min(constraints.values()) > 0


def scratch_project(tmp_path):
    for name in (f"cfg/{VARIANT}.toml", CONFIG["limits"], CONFIG["sizing"], CONFIG["search"]["start"]):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def test_search_that_runs_out_of_rounds_fails(monkeypatch, tmp_path):
    def never_passes(root, variant, config, rows, sizings, header, folder, workers, tables, progress=print):
        return verify.Verdict(Path(folder), {}, {"shifter_fall": 20.0}, {"shifter_fall": "20 ns"},
                              missed=["shifter_fall"])

    monkeypatch.setattr(verify, "verify", never_passes)
    lines = []
    with pytest.raises(SizeError, match="ran out of its 3 rounds"):
        flow.run_search(VARIANT, scratch_project(tmp_path), workers=1, progress=lines.append, cells=["level_shifter"], trials=3,
                        evaluate=stand_in())
    assert any("fall guard band rises" in line for line in lines)
    assert any(line.startswith("siksize size: best of level_shifter") for line in lines)


def test_search_without_verify_writes_the_sizing_and_keeps_the_other_cell(tmp_path):
    root = scratch_project(tmp_path)
    status = flow.run_search(VARIANT, root, workers=1, progress=quiet, cells=["level_shifter"], trials=3,
                             verify_rounds=False, evaluate=stand_in(), command_line="siksize size encoder-5v --trials 3")
    assert status == 0
    text = (root / CONFIG["sizing"]).read_text()
    first = text.splitlines()[0]
    assert first.startswith("# Written by siksize size encoder-5v --trials 3 with seed 15 and 3 trials")
    written = tomllib.loads(text)
    committed = tomllib.loads((ROOT / CONFIG["sizing"]).read_text())
    assert written["sense_latch"] == committed["sense_latch"]
    assert set(written["level_shifter"]) == set(committed["level_shifter"])


def test_search_that_passes_verify_writes_the_sizing(monkeypatch, tmp_path):
    def passes(root, variant, config, rows, sizings, header, folder, workers, tables, progress=print):
        return verify.Verdict(Path(folder), {}, {}, {})

    monkeypatch.setattr(verify, "verify", passes)
    root = scratch_project(tmp_path)
    assert flow.run_search(VARIANT, root, workers=1, progress=quiet, cells=["level_shifter"], trials=3,
                           evaluate=stand_in()) == 0
    assert "round 1" in (root / CONFIG["sizing"]).read_text().splitlines()[0]


# Measurements of the trials

def test_screen_deck_reduces_only_the_8pct_evaluations(tmp_path):
    path = screen_deck(ROOT / "benches" / "sense_latch_decision.sp", 0.05, tmp_path / "screen.sp")
    text = path.read_text()
    assert "foreach fraction 0.050000 -0.050000\n" in text
    assert "0.02" not in text.split("foreach fraction")[1].splitlines()[0]


def test_screen_deck_without_its_fraction_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.control\nforeach x 1 2\nend\n.endc\n.end\n")
    with pytest.raises(CandidateError, match="no single 'foreach fraction'"):
        screen_deck(deck, 0.05, tmp_path / "screen.sp")


def test_wire_capacitance_sums_every_piece_on_the_net():
    text = (CASES / "x_wiring.spice").read_text()
    # Three Cw lines touch x, one of them spelt X; those on xb alone and the device line do not count
    assert wire_capacitance(text, "x") == pytest.approx(5.6e-18 + 8.6489e-16 + 1.24888e-15, rel=1e-12)


def test_wire_capacitance_of_a_net_without_wiring_fails():
    with pytest.raises(CandidateError, match="no wiring capacitance on x"):
        wire_capacitance("Cw0 A VDD 1e-16\n", "x")


# Reading a Verify run

# report.json of signoff run --only drc,lvs,pex,spec on commit 668ac7f, cut to the four checks
REPORT = json.loads((ROOT / "tests" / "fixtures" / "signoff" / "report.json").read_text())


def write_report(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_report_gives_each_rows_worst_figure(tmp_path):
    status, figures, texts, missed, failed = verify.read_report(write_report(tmp_path, REPORT), ROWS)
    assert (missed, failed) == ([], [])
    assert figures["shifter_fall"] == pytest.approx(2.40319)
    assert "ss temp=125" in texts["shifter_fall"]


def test_report_with_a_row_past_its_limit_misses_it(tmp_path):
    report = copy.deepcopy(REPORT)
    report["figures"]["spec.shifter_fall"] = 15.01
    report["checks"]["spec"]["status"] = "fail"
    status, figures, texts, missed, failed = verify.read_report(write_report(tmp_path, report), ROWS)
    assert missed == ["shifter_fall"]
    assert failed == ["spec"]


def test_report_with_a_stretch_row_missed_still_passes(tmp_path):
    status, figures, texts, missed, failed = verify.read_report(write_report(tmp_path, REPORT), ROWS)
    assert figures["latch_area"] > 150
    assert "latch_area" not in missed


@pytest.mark.parametrize("cut", ["check", "figure", "text"])
def test_report_without_a_check_or_figure_fails(tmp_path, cut):
    report = copy.deepcopy(REPORT)
    if cut == "check":
        del report["checks"]["lvs"]
    elif cut == "figure":
        del report["figures"]["spec.latch_resolve"]
    path = write_report(tmp_path, report)
    if cut == "text":
        path.write_text(path.read_text()[:500])
    with pytest.raises(verify.VerifyError):
        verify.read_report(path, ROWS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="wrote no"):
        verify.read_report(tmp_path / "report.json", ROWS)


# Drawing at the bounds

@pytest.mark.parametrize("cell", ["sense_latch", "level_shifter"])
def test_hand_start_and_every_bound_can_be_drawn(cell, tmp_path):
    from siksize.draw import layout
    from siksize.draw.devices import devices

    found = settings()
    refused = []
    for label, sizing in search.corner_sizings(found.bounds[cell], start(cell)):
        folder = tmp_path / label.replace(" ", "_")
        try:
            width, height = layout.DRAWERS[cell](devices(cell, {cell: sizing}), folder / "magic", folder / "cell.gds")
            print(f"{cell}, {label}: {width:.2f} x {height:.2f} um")
        except Exception as error:
            print(f"{cell}, {label}: refused: {error}")
            refused.append(label)
    assert not refused


# The layout writer finds no channel for the LEFT and RIGHT twist once the pair nfets are shorter than 2 um,
# so the configuration's bound starts at 2 um. This case keeps the shorter pair in view.
@pytest.mark.xfail(strict=True, reason="siksize:miss:latch_short_pair_twist")
def test_short_pair_nfets_can_be_drawn(tmp_path):
    from siksize.draw import layout
    from siksize.draw.devices import devices

    sizing = copy.deepcopy(start("sense_latch"))
    sizing["pair_nfet"].update(w=1.0, l=1.0)
    layout.DRAWERS["sense_latch"](devices("sense_latch", {"sense_latch": sizing}), tmp_path / "magic",
                                  tmp_path / "cell.gds")


# Screens take their worst through the rows' worst-value function

@pytest.mark.parametrize("order", [1, -1])
def test_screen_takes_the_least_contention_in_either_order(order):
    from siksize.size.candidate import screen_worst

    conditions = list(dict.fromkeys(condition.nominal for condition in ROWS[4].conditions))[:2]
    pairs = list(zip(conditions, (1.2, 3.4)))[::order]
    assert screen_worst("level_shifter", "trip_ratio", "min", pairs) == 1.2
    assert screen_worst("level_shifter", "stall_ns", "max", pairs) == 3.4


def test_screen_with_a_missing_figure_fails():
    from siksize.size.candidate import screen_worst

    condition = ROWS[4].conditions[0]
    with pytest.raises(corners.FigureError):
        screen_worst("level_shifter", "trip_ratio", "min", [(condition, math.nan)])


# Raising the margin factor and the guard bands after a missed row

def test_missed_decision_row_raises_the_margin_factor():
    found = settings()
    before = found.margin_factor
    verdict = verify.Verdict(Path("."), {}, {"latch_decision_8pct": 0.0}, {}, missed=["latch_decision_8pct"])
    flow.raise_guards(verdict, {}, ROWS, found, quiet)
    assert found.margin_factor == before + found.margin_step


def test_missed_shifter_row_raises_its_guard_to_the_measured_ratio():
    found = settings()
    candidate = shifter_candidate(0, 5.0)
    verdict = verify.Verdict(Path("."), {}, {"shifter_fall": 15.5}, {}, missed=["shifter_fall"])
    flow.raise_guards(verdict, {"level_shifter": candidate}, ROWS, found, quiet)
    assert found.guards["fall"] == pytest.approx(15.5 / 5.0, abs=1e-3)
    assert found.guards["fall"] >= 15.5 / 5.0


def test_guard_never_falls_after_a_miss():
    found = settings()
    candidate = shifter_candidate(0, 14.0)
    verdict = verify.Verdict(Path("."), {}, {"shifter_fall": 15.1}, {}, missed=["shifter_fall"])
    flow.raise_guards(verdict, {"level_shifter": candidate}, ROWS, found, quiet)
    assert found.guards["fall"] == CONFIG["guard"]["fall"]["ratio"]


def test_missed_row_without_a_guard_is_reported():
    lines = []
    verdict = verify.Verdict(Path("."), {}, {"latch_hold": 0.0}, {}, missed=["latch_hold"])
    flow.raise_guards(verdict, {}, ROWS, settings(), lines.append)
    assert any("no guard band of the search bears on it" in line for line in lines)


# The decision screen against the decision bench

def test_screen_at_8pct_prints_what_the_decision_bench_prints(tmp_path):
    from siksize import netlist, spice

    condition = ROWS[0].conditions[0].nominal
    cell = netlist.write("sense_latch", {"sense_latch": start("sense_latch")}, tmp_path / "sense_latch.spice")
    screen = screen_deck(ROOT / "benches" / "sense_latch_decision.sp", 0.08, tmp_path / "screen" / "screen.sp")
    runs = [spice.BenchRun(ROOT / "benches" / "sense_latch_decision.sp", cell, tmp_path / "bench", condition),
            spice.BenchRun(screen, cell, tmp_path / "screen" / "run", condition, expect=("correct_8pct", "resolve_ns"))]
    (bench, failed), (screened, failed_too) = spice.run_all(runs, 2, label="decision and screen")
    assert failed is None and failed_too is None
    print(f"at {condition.where}: bench {bench['resolve_ns']} ns, screen {screened['resolve_ns']} ns")
    assert screened["correct_8pct"] == bench["correct_8pct"] == 1
    assert screened["resolve_ns"] == pytest.approx(bench["resolve_ns"], rel=1e-6)


# A latch whose decision row keeps missing after extraction

def latch_stand_in(cell, number, params, sizing):
    candidate = Candidate(cell, number, params, sizing)
    pair = sizing["pair_nfet"]
    candidate.area = 200 + 20 * pair["w"] * pair["l"]
    candidate.screen = {"total_pct": 4.0 / (pair["w"] * pair["l"]) ** 0.5, "margin_2pct_sigma": 1.0,
                        "offset_pct": {}}
    candidate.results = {"decision": {}, "power": {}}
    for row in search.binding_rows(ROWS, cell):
        for condition in row.conditions:
            if row.bench == "decision":
                candidate.results["decision"][condition.nominal] = {"correct_8pct": 1.0, "resolve_ns": 15.0}
            else:
                candidate.results["power"][condition.nominal] = {"supply_ua": 1.5, "held": 1.0}
    candidate.factor = 10.0
    return candidate


def test_search_whose_margin_rounds_run_out_fails(monkeypatch, tmp_path):
    def decision_missed(root, variant, config, rows, sizings, header, folder, workers, tables, progress=print):
        return verify.Verdict(Path(folder), {}, {"latch_decision_8pct": 0.0}, {"latch_decision_8pct": "0 pass"},
                              missed=["latch_decision_8pct"])

    monkeypatch.setattr(verify, "verify", decision_missed)
    lines = []
    with pytest.raises(SizeError, match="ran out of its 3 rounds"):
        flow.run_search(VARIANT, scratch_project(tmp_path), workers=1, progress=lines.append, cells=["sense_latch"],
                        trials=3, evaluate=latch_stand_in)
    raised = [line for line in lines if "margin factor rises to" in line]
    assert [line.split("rises to ")[1] for line in raised] == ["1.75", "2", "2.25"]


def test_wire_capacitance_sums_the_pieces_of_a_net_with_wire_resistance():
    text = (CASES / "x_wiring_rc.spice").read_text()
    # Cw0, Cw2 and Cw4 touch a piece of x; Cw1 lies on xb alone and Cw3 joins two pieces of x
    assert wire_capacitance(text, "x") == pytest.approx(1.3957e-16 + 2.0e-16 + 3.0e-17, rel=1e-12)


def test_drawing_that_crashes_fails_the_trial_and_a_placer_refusal_refuses_it(monkeypatch, tmp_path):
    from siksize.size.candidate import Evaluator
    from siksize.draw import layout
    from siksize.draw.place import PlacementError

    def refuses(found, magic, gds):
        raise PlacementError("no room for a trunk of Q")

    def crashes(found, magic, gds):
        raise layout.LayoutError("magic is not on PATH")

    evaluate = Evaluator(ROOT, VARIANT, ROWS, settings(), {}, tmp_path, 1, quiet)
    for drawer, field_name in ((refuses, "refused"), (crashes, "crashed")):
        monkeypatch.setitem(layout.DRAWERS, "level_shifter", drawer)
        candidate = evaluate("level_shifter", 0, {}, start("level_shifter"))
        assert getattr(candidate, field_name), field_name
        assert not candidate.simulated


def test_wire_capacitance_with_an_unreadable_value_fails():
    with pytest.raises(CandidateError, match="unreadable capacitor"):
        wire_capacitance("Cw0 VDD x 1.2ff3\n", "x")


def test_missed_row_with_a_zero_schematic_figure_is_reported():
    found = settings()
    candidate = shifter_candidate(0, 0.0)
    lines = []
    verdict = verify.Verdict(Path("."), {}, {"shifter_fall": 15.5}, {}, missed=["shifter_fall"])
    flow.raise_guards(verdict, {"level_shifter": candidate}, ROWS, found, lines.append)
    assert found.guards["fall"] == CONFIG["guard"]["fall"]["ratio"]
    assert any("gives no ratio" in line for line in lines)


def test_verify_of_one_cell_draws_the_other_as_committed(monkeypatch, tmp_path):
    seen = {}

    def passes(root, variant, config, rows, sizings, header, folder, workers, tables, progress=print):
        seen.update(sizings)
        return verify.Verdict(Path(folder), {}, {}, {})

    monkeypatch.setattr(verify, "verify", passes)
    root = scratch_project(tmp_path)
    assert flow.run_search(VARIANT, root, workers=1, progress=quiet, cells=["level_shifter"], trials=2,
                           evaluate=stand_in()) == 0
    committed = tomllib.loads((ROOT / CONFIG["sizing"]).read_text())
    assert set(seen) == {"sense_latch", "level_shifter"}
    assert seen["sense_latch"] == committed["sense_latch"]
