"""Sense latch bench measurements"""

import os
import re
import shutil
from pathlib import Path

import pytest

from siksize import spice
from siksize.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECISION = BENCHES / "sense_latch_decision.sp"
POWER = BENCHES / "sense_latch_power.sp"
OFFSET = ROOT / "doc" / "hand" / "latch_offset.sp"
CASES = Path(__file__).parent / "cases" / "benches"
STEP_NS = 0.3
WINDOW_NS = 60


def run(deck, stand_in, folder, **conditions):
    netlist = CASES / f"{stand_in}.sp"
    print(f"run: {Path(deck).name} with {netlist.name}")
    found = spice.run_deck(deck, netlist, folder / stand_in, process="tt", temp=27, vdd=1.8, **conditions)
    print("  " + ", ".join(f"{name} = {value:g}" for name, value in found.items()))
    return found


def small_deck(folder, control, name="deck.sp"):
    """A deck of two sources and their loads, with the control lines given."""
    deck = folder / name
    deck.write_text(
        "Small testbench\n"
        ".param vdd=1.8\n"
        ".param gain=1\n"
        "VDD VDD 0 {vdd}\n"
        "RLOAD VDD 0 1k\n"
        "VGAIN GAIN 0 {gain}\n"
        "RGAIN GAIN 0 1k\n"
        ".control\n"
        f"{control}\n"
        ".endc\n"
        ".end\n"
    )
    return deck


def no_cells(folder):
    netlist = folder / "cells.sp"
    netlist.write_text("* no cells\n")
    return netlist


def fake_ngspice(folder, script):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    return folder


def garbled_copy(folder, old, new, source=DECISION):
    """A bench deck with one line changed, and its includes pointed back at benches/.

    The copy keeps the bench's file name, so the runner expects the bench's own figures from it.
    """
    text = source.read_text()
    assert old in text
    text = text.replace(old, new)
    text = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {BENCHES / match[1]}", text)
    deck = folder / source.name
    deck.write_text(text)
    return deck


def test_ngspice_is_on_path():
    print(f"ngspice: {shutil.which('ngspice')}")
    assert shutil.which("ngspice"), "ngspice must be on PATH for the bench tests"


# Model lines

def test_typical_models_leave_out_the_legacy_files():
    lines = spice.model_header("tt")
    print("\n".join(lines))
    includes = [line for line in lines if line.startswith(".include")]
    assert includes
    for line in includes:
        path = Path(line.split(None, 1)[1].strip('"'))
        assert path.is_absolute() and path.is_file()
        assert path.parent.name == "continuous"
    assert not [line for line in lines if re.search(r"corners/|rescap/", line)]
    assert ".param MC_MM_SWITCH=0" in lines


@pytest.mark.parametrize("process", spice.CORNERS)
def test_every_corner_loads_its_own_transistors(process):
    lines = spice.model_header(process, mismatch=True)
    print(f"{process}: {len(lines)} lines")
    assert any(line.endswith(f'parameters_fet_{process}.spice"') for line in lines)
    assert ".param MC_MM_SWITCH=1" in lines


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="unknown corner 'typical'"):
        spice.model_header("typical")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        spice.model_header("tt")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        spice.model_header("tt", kit="nokit")


def test_kit_not_installed_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        spice.model_header("tt")


# Decision bench

@pytest.mark.parametrize("stand_in", ["resolve_5_9", "resolve_9_5"])
def test_resolve_time_is_the_slower_evaluation(stand_in, tmp_path):
    found = run(DECISION, stand_in, tmp_path)
    assert found["correct_8pct"] == 1
    assert found["correct_2pct"] == 1
    assert abs(found["resolve_ns"] - 9) <= STEP_NS
    assert abs(found["resolve_2pct_ns"] - 14) <= STEP_NS


@pytest.mark.parametrize("stand_in, correct", [("high_88", 0), ("high_92", 1), ("low_12", 0), ("low_08", 1)])
def test_output_levels_decide_correct(stand_in, correct, tmp_path):
    found = run(DECISION, stand_in, tmp_path)
    assert found["correct_8pct"] == correct
    assert found["correct_2pct"] == correct
    assert abs(found["resolve_ns"] - 6) <= STEP_NS


def test_wrong_decision_is_not_correct(tmp_path):
    found = run(DECISION, "wrong_way", tmp_path)
    assert found["correct_8pct"] == 0
    assert found["correct_2pct"] == 1


def test_undecided_latch_gets_the_window(tmp_path):
    found = run(DECISION, "never", tmp_path)
    assert found["correct_8pct"] == 0
    assert found["correct_2pct"] == 0
    assert found["resolve_ns"] == WINDOW_NS
    assert found["resolve_2pct_ns"] == WINDOW_NS


def test_latch_decided_before_the_edge_prints_a_negative_time(tmp_path):
    # A latch that never precharged has no resolve time of its own. The figure goes
    # negative, which sign-off refuses under a lone maximum, so it is not clamped to 0.
    found = run(DECISION, "decided_early", tmp_path)
    assert found["resolve_ns"] < 0
    assert found["resolve_2pct_ns"] < 0


def test_resolve_time_counts_to_the_last_crossing(tmp_path):
    found = run(DECISION, "bounce", tmp_path)
    assert found["correct_8pct"] == 1
    assert abs(found["resolve_ns"] - 10) <= STEP_NS
    assert abs(found["resolve_2pct_ns"] - 10) <= STEP_NS


def test_run_folder_holds_the_deck_as_run(tmp_path):
    run(DECISION, "resolve_5_9", tmp_path)
    folder = tmp_path / "resolve_5_9"
    assert (folder / ".spiceinit").read_text().split("\n")[:5] == [
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    assert "Compatibility modes selected: hs a" in (folder / "run.log").read_text()
    lines = (folder / "run.sp").read_text().split("\n")
    print(f"run.sp: {len(lines)} lines, title {lines[0]!r}")

    # Check the order of the header
    header = lines[:lines.index(".option seed=1") + 4]
    assert header[1:-4] == spice.model_header("tt")
    assert header[-3:] == [".temp 27.0", ".param vdd=1.8", f'.include "{CASES / "resolve_5_9.sp"}"']

    # Check the deck's own lines
    assert "Sense latch decision testbench" not in lines
    assert f'.include "{BENCHES / "sensor_model.sp"}"' in lines
    assert f'.include "{ROOT / "designs/encoder-5v/noise.sp"}"' in lines
    assert lines[-2:] == [".end", ""]


# Power bench

def test_supply_current_leaves_out_the_sensor(tmp_path):
    found = run(POWER, "supply_2ua", tmp_path)
    assert found["supply_ua"] == pytest.approx(2.00, rel=0.02)


@pytest.mark.parametrize("qwins", [1, 0])
@pytest.mark.parametrize("stand_in, held", [
    ("hold_high_89", 0), ("hold_high_91", 1), ("hold_low_11", 0), ("hold_low_09", 1)])
def test_output_levels_decide_held(stand_in, held, qwins, tmp_path):
    found = run(POWER, stand_in, tmp_path, params={"qwins": qwins})
    assert found["held"] == held


@pytest.mark.parametrize("stand_in", ["hold_lost_high", "hold_lost_low"])
def test_decision_lost_in_a_middle_cycle_is_not_held(stand_in, tmp_path):
    found = run(POWER, stand_in, tmp_path)
    assert found["held"] == 0


def test_outputs_may_swap_between_cycles(tmp_path):
    found = run(POWER, "hold_swap", tmp_path)
    assert found["held"] == 1


@pytest.mark.parametrize("old, new", [
    ('echo "held = $&held"', 'echo "held = $&hled"'),
    ('echo "held = $&held"', 'echo "held = "'),
    ("  let held = held and decided", "  let held = held and decided)"),
])
def test_garbled_power_deck_fails(old, new, tmp_path):
    deck = garbled_copy(tmp_path, old, new, source=POWER)
    print(f"run: power deck with {new.strip()!r}")
    with pytest.raises(spice.SpiceError) as error:
        spice.run_deck(deck, CASES / "hold_swap.sp", tmp_path / "run")
    print(error.value)
    assert "run.log" in str(error.value)


@pytest.mark.parametrize("source, stand_in, figure", [
    (POWER, "hold_swap", "held"),
    (POWER, "hold_swap", "supply_ua"),
    (DECISION, "resolve_5_9", "resolve_2pct_ns"),
])
def test_bench_without_a_figure_fails(source, stand_in, figure, tmp_path):
    line = next(line for line in source.read_text().splitlines(True) if line.startswith(f'echo "{figure} = '))
    deck = garbled_copy(tmp_path, line, "", source=source)
    print(f"run: {source.name} without its {figure} line")
    with pytest.raises(spice.SpiceError, match=f"printed no {figure};") as error:
        spice.run_deck(deck, CASES / f"{stand_in}.sp", tmp_path / "run")
    print(error.value)


# Runner

def test_conditions_reach_the_deck(tmp_path):
    deck = small_deck(tmp_path, "op\nlet supply = v(vdd)\nlet scaled = v(gain) * 2\n"
                      'echo "supply_v = $&supply"\necho "scaled = $&scaled"')
    print("run: small deck at 1.6 V, 60 C, gain 3")
    found = spice.run_deck(deck, no_cells(tmp_path), tmp_path / "run", temp=60, vdd=1.6, params={"gain": 3})
    print(f"  {found}")
    assert found["supply_v"] == pytest.approx(1.6)
    assert found["scaled"] == pytest.approx(6)
    assert "TEMP = 60.000000" in (tmp_path / "run" / "run.log").read_text()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.run_deck(DECISION, tmp_path / "absent.sp", tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt") as error:
        spice.run_deck(DECISION, no_cells(tmp_path), tmp_path / "run")
    print(error.value)
    assert str(tmp_path / "run" / "run.log") in str(error.value)


@pytest.mark.parametrize("old, new", [
    ("let point = vecmax(wrong * vector(length(time)))", "let point = vecmax(wrong * vector(length(time))"),
    ("  tran 0.1n 63.1n 0 0.3n", "  tarn 0.1n 63.1n 0 0.3n"),
    ("let resolve_8 = 1e9 * vecmax(resolved[0,1])", "let resolve_8 = 1e9 * vecmax(resolve[0,1])"),
])
def test_garbled_decision_deck_fails(old, new, tmp_path):
    deck = garbled_copy(tmp_path, old, new)
    print(f"run: decision deck with {new.strip()!r}")
    with pytest.raises(spice.SpiceError) as error:
        spice.run_deck(deck, CASES / "resolve_5_9.sp", tmp_path / "run")
    print(error.value)
    assert "run.log" in str(error.value)


def test_bench_figures_are_expected_by_deck_name():
    print(f"expected: {spice.EXPECTED}")
    assert spice.EXPECTED[DECISION.name] == ("correct_8pct", "resolve_ns", "correct_2pct", "resolve_2pct_ns")
    assert spice.EXPECTED[POWER.name] == ("supply_ua", "held")


def test_missing_expected_figure_fails(tmp_path):
    deck = small_deck(tmp_path, 'op\nlet supply = v(vdd)\necho "supply_v = $&supply"')
    print("run: small deck that prints supply_v, expected to print scaled too")
    with pytest.raises(spice.SpiceError, match="printed no scaled"):
        spice.run_deck(deck, no_cells(tmp_path), tmp_path / "run", expect=("supply_v", "scaled"))


def test_text_figure_fails(tmp_path):
    deck = small_deck(tmp_path, 'op\necho "supply_v = high"')
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.run_deck(deck, no_cells(tmp_path), tmp_path / "run")


def test_empty_figure_fails(tmp_path):
    deck = small_deck(tmp_path, 'op\necho "supply_v = "')
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.run_deck(deck, no_cells(tmp_path), tmp_path / "run")


def test_deck_without_figures_fails(tmp_path):
    deck = small_deck(tmp_path, 'op\necho "done"')
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.run_deck(deck, no_cells(tmp_path), tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    deck = small_deck(tmp_path, "tran 1n 10n\nmeas tran rise when v(vdd)=5\n"
                      "let level = v(vdd)[0]\necho \"level = $&level\"")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run_deck(deck, no_cells(tmp_path), tmp_path / "run")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", 'echo "supply_ua = 1.0"\nexit 3')
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="status 3"):
        spice.run_deck(POWER, CASES / "supply_2ua.sp", tmp_path / "run")


def test_hung_ngspice_times_out(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", f"exec {shutil.which('sleep')} 30")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="longer than 1 s"):
        spice.run_deck(POWER, CASES / "supply_2ua.sp", tmp_path / "run", timeout_s=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run_deck(POWER, CASES / "supply_2ua.sp", tmp_path / "run")


# Offset study

def test_offset_study_finds_the_turning_point(tmp_path):
    found = run(OFFSET, "offset_3pct", tmp_path)
    assert 2.7 <= found["offset_pct"] <= 3.3


def test_offset_study_without_a_turn_fails(tmp_path):
    print("run: latch_offset.sp with never.sp, which never decides")
    with pytest.raises(spice.SpiceError, match="printed no offset_pct"):
        spice.run_deck(OFFSET, CASES / "never.sp", tmp_path / "never", expect=("turns", "offset_pct"))


# Offset sweep with a settable range

SWEEP = {"low": -0.04, "high": 0.1, "step": 0.005}


@pytest.mark.parametrize("stand_in, turns, offset", [("offset_3pct", 1, 3), ("offset_band", 2, 3), ("never", 0, None)])
def test_offset_sweep_counts_its_turns(stand_in, turns, offset, tmp_path):
    found = run(OFFSET, stand_in, tmp_path, params=SWEEP, expect=("turns",))
    assert found["turns"] == turns
    if offset is None:
        assert "offset_pct" not in found
    else:
        assert abs(found["offset_pct"] - offset) <= 100 * SWEEP["step"]


# SPICE numbers with a scale suffix

@pytest.mark.parametrize("text, value", [("63.1n", 63.1e-9), ("1e-9", 1e-9), ("2.5u", 2.5e-6), ("-3m", -3e-3),
                                         ("10f", 10e-15), ("4p", 4e-12), ("7", 7.0)])
def test_scaled_number_reads_the_suffix(text, value):
    assert spice.scaled_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2x", "1e999", "nan", "5 n"])
def test_scaled_number_refuses_what_is_not_one(text):
    with pytest.raises(ValueError):
        spice.scaled_number(text)
