"""Level shifter bench measurements"""

from pathlib import Path

import pytest

from siksize import spice

ROOT = Path(__file__).resolve().parents[1]
DELAY = ROOT / "benches" / "level_shifter_delay.sp"
STATIC = ROOT / "benches" / "level_shifter_static.sp"
CASES = Path(__file__).parent / "cases" / "benches"
WINDOW_NS = 100
DELAY_TOLERANCE_NS = 0.1
CURRENT_TOLERANCE_UA = 0.01


def run(deck, stand_in, folder, vddio=5.0):
    netlist = CASES / f"{stand_in}.sp"
    print(f"run: {deck.name} with {netlist.name} at VDDIO {vddio} V")
    found = spice.run_deck(deck, netlist, folder / f"{stand_in}_{vddio}", process="tt", temp=27, vdd=1.8,
                           params={"vddio": vddio})
    print("  " + ", ".join(f"{name} = {value:g}" for name, value in found.items()))
    return found


def check_delays(found, rise, fall):
    assert found["rise_ns"] == pytest.approx(rise, abs=DELAY_TOLERANCE_NS)
    assert found["fall_ns"] == pytest.approx(fall, abs=DELAY_TOLERANCE_NS)
    assert found["skew_ns"] == pytest.approx(abs(found["rise_ns"] - found["fall_ns"]), abs=1e-3)


def garbled_copy(folder, source, old, new):
    """A bench with one line changed, under the bench's own file name so the runner expects its figures."""
    text = source.read_text()
    assert old in text
    deck = folder / source.name
    deck.write_text(text.replace(old, new))
    return deck


# Delay bench

@pytest.mark.parametrize("stand_in, rise, fall", [("shifter_rise5_fall9", 5, 9), ("shifter_rise9_fall5", 9, 5)])
def test_delays_are_kept_apart(stand_in, rise, fall, tmp_path):
    found = run(DELAY, stand_in, tmp_path)
    check_delays(found, rise, fall)
    assert found["skew_ns"] == pytest.approx(4, abs=DELAY_TOLERANCE_NS)


@pytest.mark.parametrize("stand_in", ["shifter_never_low", "shifter_never_high"])
def test_shifter_that_never_switches_prints_the_window(stand_in, tmp_path):
    found = run(DELAY, stand_in, tmp_path)
    assert found["rise_ns"] == WINDOW_NS
    assert found["fall_ns"] == WINDOW_NS
    assert found["skew_ns"] == 0


@pytest.mark.parametrize("stand_in, rise, fall", [("shifter_edge_99", 99, WINDOW_NS), ("shifter_edge_101", WINDOW_NS, 99)])
def test_edge_past_the_half_period_prints_the_window(stand_in, rise, fall, tmp_path):
    # Both edges of 101 ns land before the run ends, so the window and not the run length cuts them off
    found = run(DELAY, stand_in, tmp_path)
    check_delays(found, rise, fall)
    assert found["skew_ns"] == pytest.approx(1, abs=DELAY_TOLERANCE_NS)


def test_output_of_the_wrong_sense_prints_the_window(tmp_path):
    found = run(DELAY, "shifter_inverted", tmp_path)
    assert found["rise_ns"] == WINDOW_NS
    assert found["fall_ns"] == WINDOW_NS


def test_delay_runs_to_the_last_crossing(tmp_path):
    # A runt short of VDDIO/2 and a glitch through it and back are both passed over
    found = run(DELAY, "shifter_glitch", tmp_path)
    check_delays(found, 7, 9)


def test_edge_that_falls_back_has_not_arrived(tmp_path):
    # Y rises at 5 ns but falls back at 20 ns and stays low to the end of the half period
    found = run(DELAY, "shifter_falls_back", tmp_path)
    assert found["rise_ns"] == WINDOW_NS


@pytest.mark.parametrize("vddio, rise, fall", [(5.0, 6, 8), (4.0, 5, 7)])
def test_output_threshold_follows_vddio(vddio, rise, fall, tmp_path):
    found = run(DELAY, "shifter_ramp", tmp_path, vddio=vddio)
    check_delays(found, rise, fall)
    assert f".param vddio={vddio}" in (tmp_path / f"shifter_ramp_{vddio}" / "run.sp").read_text().splitlines()


# Static bench

@pytest.mark.parametrize("stand_in, low, high", [
    ("shifter_static_2_05", 2.0, 0.5),
    ("shifter_static_05_2", 0.5, 2.0),
    ("shifter_static_105", 1.05, 1.05),
])
def test_static_current_sums_both_supplies(stand_in, low, high, tmp_path):
    found = run(STATIC, stand_in, tmp_path)
    assert found["low_ua"] == pytest.approx(low, abs=CURRENT_TOLERANCE_UA)
    assert found["high_ua"] == pytest.approx(high, abs=CURRENT_TOLERANCE_UA)


def test_current_fed_from_vddio_into_vdd_is_counted(tmp_path):
    # Each supply counts by the size of its current, so 10 uA from VDDIO into VDD reads 20 uA
    found = run(STATIC, "shifter_static_backfeed", tmp_path)
    assert found["low_ua"] == pytest.approx(20, abs=CURRENT_TOLERANCE_UA)
    assert found["high_ua"] == pytest.approx(20, abs=CURRENT_TOLERANCE_UA)


# Failed runs

@pytest.mark.parametrize("source, old, new", [
    (DELAY, 'echo "rise_ns = $&rise_ns"', 'echo "rise_ns = $&rsie_ns"'),
    (DELAY, 'echo "fall_ns = $&fall_ns"', 'echo "fall_ns = "'),
    (DELAY, "let skew_ns = abs(rise_ns - fall_ns)", "let skew_ns = abs(rise_ns - fall_ns"),
    (STATIC, 'echo "low_ua = $&low_ua"', 'echo "low_ua = $&lwo_ua"'),
    (STATIC, "meas tran vddio_high avg i(VDDIO)", "meas tran vddio_high avg i(VDDIOX)"),
])
def test_garbled_bench_fails(source, old, new, tmp_path):
    deck = garbled_copy(tmp_path, source, old, new)
    print(f"run: {source.name} with {new!r}")
    with pytest.raises(spice.SpiceError) as error:
        spice.run_deck(deck, CASES / "shifter_rise5_fall9.sp", tmp_path / "run", params={"vddio": 5.0})
    print(f"  {error.value}")
    assert "run.log" in str(error.value)


@pytest.mark.parametrize("source, figure", [
    (DELAY, "rise_ns"), (DELAY, "fall_ns"), (DELAY, "skew_ns"), (STATIC, "low_ua"), (STATIC, "high_ua")])
def test_bench_without_a_figure_fails(source, figure, tmp_path):
    line = next(line for line in source.read_text().splitlines(True) if line.startswith(f'echo "{figure} = '))
    deck = garbled_copy(tmp_path, source, line, "")
    print(f"run: {source.name} without its {figure} line")
    with pytest.raises(spice.SpiceError, match=f"printed no {figure};") as error:
        spice.run_deck(deck, CASES / "shifter_static_2_05.sp", tmp_path / "run", params={"vddio": 5.0})
    print(f"  {error.value}")


@pytest.mark.parametrize("source", [DELAY, STATIC])
def test_missing_netlist_fails(source, tmp_path):
    print(f"run: {source.name} with a netlist that does not exist")
    with pytest.raises(spice.SpiceError, match="absent.sp does not exist"):
        spice.run_deck(source, tmp_path / "absent.sp", tmp_path / "run", params={"vddio": 5.0})
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("source", [DELAY, STATIC])
def test_stand_in_that_ngspice_cannot_solve_fails(source, tmp_path):
    print(f"run: {source.name} with shifter_shorted.sp")
    with pytest.raises(spice.SpiceError, match="ngspice reported") as error:
        spice.run_deck(source, CASES / "shifter_shorted.sp", tmp_path / "run", params={"vddio": 5.0})
    print(f"  {error.value}")
    assert str(tmp_path / "run" / "run.log") in str(error.value)
