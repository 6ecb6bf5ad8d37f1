"""Branch noise writer"""

import csv
import math
import os
import shutil
from pathlib import Path

import pytest

from siksize import corners, lut, spice
from siksize.noise import writer
from siksize.noise.include import NoiseError, read_include, step_sigma
from siksize.size import equations

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sensor_noise.sp"
VARIANT = "encoder-5v"
STEP_S = 1e-9
SETTINGS = writer.Settings("designs/encoder-5v/noise.sp", "designs/encoder-5v/noise.csv", 5.2e-9, STEP_S, 1.0)
GOOD = {"white_a2hz": 1.2e-24, "white_check_a2hz": 1.21e-24, "flicker_a2": 2.8e-19}
BOLTZMANN = 1.380649e-23


def condition(process="tt", temp=27, vdd=1.8):
    return corners.Condition(process, temp, vdd)


def branch(white, flicker, process="tt", temp=27, vdd=1.8):
    return writer.Branch(condition(process, temp, vdd), white, white, flicker)


def figures(**changed):
    return {**GOOD, **changed}


# Figures of one run

def test_good_figures_give_a_branch():
    print(f"judging made-up figures {GOOD}")
    found = writer.judge(condition(), (GOOD, None))
    assert (found.white_a2hz, found.check_a2hz, found.flicker_a2) == (1.2e-24, 1.21e-24, 2.8e-19)


@pytest.mark.parametrize("name", ["white_a2hz", "flicker_a2", "white_check_a2hz"])
@pytest.mark.parametrize("value", [-1.2e-24, 0.0, math.nan, math.inf, -math.inf])
def test_figure_that_is_not_above_zero_and_finite_fails(name, value):
    print(f"judging {name} = {value}")
    with pytest.raises(NoiseError, match=name):
        writer.judge(condition(), (figures(**{name: value}), None))


@pytest.mark.parametrize("value", ["1.2e-24", None, True])
def test_figure_that_is_not_a_number_fails(value):
    print(f"judging white_a2hz = {value!r}")
    with pytest.raises(NoiseError, match="white_a2hz .* is not a finite number"):
        writer.judge(condition(), (figures(white_a2hz=value), None))


@pytest.mark.parametrize("name", writer.FIGURES)
def test_missing_figure_fails(name):
    found = {key: value for key, value in GOOD.items() if key != name}
    print(f"judging figures without {name}")
    with pytest.raises(NoiseError, match=f"printed no {name}"):
        writer.judge(condition(), (found, None))


def test_failed_run_fails_with_its_message():
    print("judging a run that failed")
    with pytest.raises(NoiseError, match="ss, -40 C, 1.62 V: the run failed: ngspice exited with status 1"):
        writer.judge(condition("ss", -40, 1.62), (None, "ngspice exited with status 1"))
    with pytest.raises(NoiseError, match="printed no figure"):
        writer.judge(condition(), ({}, None))


@pytest.mark.parametrize("ratio, flat", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_flatness_limit(ratio, flat):
    print(f"judging a density ten times below the white point at {ratio} of the white density")
    found = figures(white_a2hz=1e-24, white_check_a2hz=ratio * 1e-24)
    if flat:
        assert writer.judge(condition(), (found, None)).white_a2hz == 1e-24
    else:
        with pytest.raises(NoiseError, match="not flat within 2 %"):
            writer.judge(condition(), (found, None))


# Largest values and the files

@pytest.mark.parametrize("order", ["hot first", "cold first"])
def test_largest_density_and_flicker_are_picked_in_both_orders(order, tmp_path):
    # The density and the flicker peak at different conditions
    hot = branch(1.3e-24, 2.0e-19, "ff", 125, 1.98)
    cold = branch(1.1e-24, 3.0e-19, "ss", -40, 1.62)
    branches = [hot, cold] if order == "hot first" else [cold, hot]
    print(f"picking the largest of {order}")
    assert writer.largest(branches, "white_a2hz") is hot
    assert writer.largest(branches, "flicker_a2") is cold

    path = tmp_path / "noise.sp"
    path.write_text(writer.include_text("siksize noise encoder-5v --workers 2", SETTINGS, branches))
    found = read_include(path)
    print(path.read_text())
    assert found["inoise_density"] == pytest.approx(1.3e-24, rel=1e-6)
    assert found["iflicker_sigma"] == pytest.approx(math.sqrt(3.0e-19), rel=1e-6)
    assert "at ff, 125 C, 1.98 V" in path.read_text() and "at ss, -40 C, 1.62 V" in path.read_text()


def test_include_starts_with_its_command_and_gives_four_parameters():
    text = writer.include_text("siksize noise encoder-5v --workers 4", SETTINGS, [branch(1.234567e-24, 2.5e-19)])
    lines = text.splitlines()
    print(text)
    assert lines[0] == "* Written by siksize noise encoder-5v --workers 4; edits are overwritten"
    assert [line.split("=")[0] for line in lines if line.startswith(".param")] == [
        ".param noise_step", ".param inoise_density", ".param inoise_sigma", ".param iflicker_sigma"]


def test_include_is_accepted_by_read_include(tmp_path):
    path = tmp_path / "noise.sp"
    path.write_text(writer.include_text("siksize noise encoder-5v", SETTINGS, [branch(1.234567e-24, 2.5e-19)]))
    found = read_include(path)
    print(f"read back {found}")
    assert found["noise_step"] == STEP_S
    assert found["inoise_density"] == pytest.approx(1.234567e-24, rel=1e-6)
    assert found["inoise_sigma"] == pytest.approx(step_sigma(1.234567e-24, STEP_S), rel=1e-6)
    assert found["iflicker_sigma"] == pytest.approx(math.sqrt(2.5e-19), rel=1e-6)


def test_table_has_one_row_per_condition():
    branches = [branch(1.2e-24, 2.8e-19), branch(1.3e-24, 2.0e-19, "ff", 125, 1.98)]
    text = writer.table_text("siksize noise encoder-5v", SETTINGS, branches)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "# Written by siksize noise encoder-5v; edits are overwritten"
    rows = list(csv.DictReader(lines[1:]))
    assert [(row["process"], row["temp"], row["vdd"]) for row in rows] == [("tt", "27", "1.8"), ("ff", "125", "1.98")]
    assert float(rows[1]["sigma_at_step_a"]) == pytest.approx(math.sqrt(1.3e-24 / 2e-9), rel=1e-6)


def test_numbers_are_plain_e_notation():
    assert writer.number(1e-9) == "1e-09"
    assert writer.number(1.2080993e-24) == "1.208099e-24"


# The whole writer on a stand-in for ngspice

def stand_in(folder, output):
    """An ngspice on PATH that prints the given text, so the writer runs without a simulator."""
    folder.mkdir(exist_ok=True)
    (folder / "output.txt").write_text(output)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\n")
    script.chmod(0o755)
    return folder


@pytest.fixture()
def project(tmp_path):
    root = tmp_path / "project"
    for name in ("cfg/encoder-5v.toml", "signoff/encoder-5v.limits.toml", "benches/sensor_noise.sp",
                 "benches/sensor_model.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


def run_writer(project, tmp_path, monkeypatch, output):
    monkeypatch.setenv("PATH", f"{stand_in(tmp_path / 'bin', output)}:{os.environ['PATH']}")
    return writer.write_noise(project, VARIANT, 2, command="siksize noise encoder-5v --workers 2",
                              folder=tmp_path / "runs")


def test_writer_writes_the_include_and_the_table(project, tmp_path, monkeypatch):
    output = "band 1 Hz to 9.61538E+07 Hz\nwhite_a2hz = 1.2e-24\nwhite_check_a2hz = 1.21e-24\nflicker_a2 = 2.8e-19\n"
    print("running the writer on a stand-in that prints good figures")
    assert run_writer(project, tmp_path, monkeypatch, output) == 0
    found = read_include(project / "designs" / VARIANT / "noise.sp")
    assert found["inoise_density"] == pytest.approx(1.2e-24)
    rows = list(csv.DictReader((project / "designs" / VARIANT / "noise.csv").read_text().splitlines()[1:]))
    print(f"{len(rows)} rows in the table")
    assert len(rows) == 20
    assert {(row["process"], row["temp"], row["vdd"]) for row in rows} == {
        (process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs") for temp in ("-40", "125")
        for vdd in ("1.62", "1.98")}


BAD_OUTPUT = {
    "missing": ("white_a2hz = 1.2e-24\nflicker_a2 = 2.8e-19\n", "printed no white_check_a2hz"),
    "empty": ("", "printed no white_a2hz"),
    "blank value": ("white_a2hz = \nwhite_check_a2hz = 1.2e-24\nflicker_a2 = 2.8e-19\n", "not a number"),
    "garbled": ("white_a2hz = 1.2e-24A\nwhite_check_a2hz = 1.2e-24\nflicker_a2 = 2.8e-19\n", "not a number"),
    "negative": ("white_a2hz = -1.2e-24\nwhite_check_a2hz = -1.2e-24\nflicker_a2 = 2.8e-19\n", "must be above zero"),
    "zero flicker": ("white_a2hz = 1.2e-24\nwhite_check_a2hz = 1.2e-24\nflicker_a2 = 0\n", "must be above zero"),
    "nan": ("white_a2hz = nan\nwhite_check_a2hz = 1.2e-24\nflicker_a2 = 2.8e-19\n", "not a number"),
}


@pytest.mark.parametrize("case", BAD_OUTPUT)
def test_writer_fails_on_bad_output_and_writes_nothing(case, project, tmp_path, monkeypatch):
    output, message = BAD_OUTPUT[case]
    print(f"running the writer on a stand-in with {case} output")
    with pytest.raises(NoiseError, match=message):
        run_writer(project, tmp_path, monkeypatch, output)
    assert not (project / "designs").exists()


# The deck against a hand figure, on ngspice

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sensor_noise")
    cells = folder / "cells.spice"
    cells.write_text("* no cells\n")
    print("run: sensor_noise.sp at tt, 27 C, 1.8 V")
    return spice.run_deck(DECK, cells, folder / "run", "tt", 27, 1.8, params={"window_ns": 5.2, "band_low_hz": 1.0},
                          expect=writer.FIGURES, models="signoff")


@pytest.fixture(scope="module")
def half():
    """VGS, gm and the table's channel noise of one sensor half at its diode bias, at tt and 27 C."""
    table = lut.ensure(["nfet_01v8"], ["tt"])[("nfet_01v8", "tt")]
    length, width, current = equations.SENSOR_L, equations.SENSOR_W, equations.BRANCH_A
    vgs = 0.8
    for _ in range(4):
        vgs = equations.vgs_for(table, 27, length, vgs, current / width)

    # The deck holds the drains at VDD, 1.8 V
    gm = table.at("gm_id", 27, length, 1.8, vgs=vgs) * table.at("id_w", 27, length, 1.8, vgs=vgs) * width
    thermal = table.at("sth_w", 27, length, 1.8, vgs=vgs) * width
    print(f"sensor half at VGS = {vgs:.4f} V: gm = {1e6 * gm:.4g} uS, table's channel noise {thermal:.4g} A^2/Hz")
    return gm, thermal


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="siksize:miss:white_noise_hand_figure")
def test_white_density_matches_the_hand_figure(typical, half):
    # gamma = 2/3 is the long-channel figure in strong inversion. The half runs in moderate inversion (gm/ID near
    # 6.7 /V), between n/2 of weak inversion and 2n/3 of strong inversion with a slope factor n of 1.2 to 1.5,
    # so the hand figure holds to some 30 %. The ratio must lie between 0.7 and 1.4, which still catches a
    # factor of two or a lost square root.
    gm, _ = half
    hand = 4 * BOLTZMANN * 300.15 * (2 / 3) * gm
    ratio = typical["white_a2hz"] / hand
    print(f"white_a2hz {typical['white_a2hz']:.4g} A^2/Hz against 4kT(2/3)gm = {hand:.4g} A^2/Hz, ratio {ratio:.3f}")
    assert 0.7 <= ratio <= 1.4


def test_white_density_matches_the_tables_channel_noise(typical, half):
    # The table reads the channel's own thermal term from a single device at 1 Hz; the deck adds the body and
    # terminal resistors' noise, which is well under 1 % at the white point.
    _, thermal = half
    ratio = typical["white_a2hz"] / thermal
    print(f"white_a2hz {typical['white_a2hz']:.4g} A^2/Hz against the table's {thermal:.4g} A^2/Hz, ratio {ratio:.4f}")
    assert 0.95 <= ratio <= 1.05
