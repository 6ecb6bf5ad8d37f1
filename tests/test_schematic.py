"""Schematic writer tests"""

import os
import shutil
import stat
import tomllib
from pathlib import Path

import pytest

from siksize.draw.devices import CELLS, SizingError
from siksize.draw.schematic import SchematicError, draw_schematics
from drawing import copy_project

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizing"
VARIANT = "encoder-5v"
CELL = "sense_latch"
GENERATOR = f"siksize draw {VARIANT}"
PORTS = ["CLK", "LEFT", "RIGHT", "Q", "QB", "VDD", "VSS"]


def fake_xschem(folder, script):
    folder.mkdir()
    program = folder / "xschem"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture(scope="module")
def drawn(schematics):
    return schematics


def netlist_lines(root):
    path = root / "designs" / VARIANT / "netlists" / f"{CELL}.spice"
    return path.read_text().splitlines()


# Sizing problems

def test_missing_sizing_file(tmp_path):
    root = copy_project(tmp_path)
    (root / "designs" / VARIANT / "sizing.toml").unlink()
    print("drawing without a sizing file")
    with pytest.raises(SizingError, match="sizing.toml does not exist; run siksize size first"):
        draw_schematics(VARIANT, root)


def test_missing_config(tmp_path):
    print("drawing a variant without cfg/<variant>.toml")
    with pytest.raises(SchematicError, match="cfg/no-such-variant.toml does not exist"):
        draw_schematics("no-such-variant", tmp_path)


@pytest.mark.parametrize(
    ("case", "message"),
    [
        ("width_not_number", r"sense_latch\.pair_pfet\.w must be a positive number, not '1\.0u'"),
        ("unknown_group", r"unknown groups: bias_nfet"),
        ("missing_group", r"no \[sense_latch\.foot\] table"),
        ("width_under_kit_minimum", r"sense_latch\.clock_nfet: 0\.3/0\.15 um is below the least 0\.42/0\.15 um"),
        ("pair_nfet_too_narrow", r"sense_latch\.pair_nfet: 0\.6/2 um is below the least 0\.84/0\.15 um"),
        ("not_toml", r"can't be read"),
    ],
)
def test_bad_sizing(tmp_path, case, message):
    root = copy_project(tmp_path)
    shutil.copy(CASES / f"{case}.toml", root / "designs" / VARIANT / "sizing.toml")
    print(f"drawing with tests/cases/sizing/{case}.toml")
    with pytest.raises(SizingError, match=message):
        draw_schematics(VARIANT, root)

    # Check that nothing was written
    assert not (root / "designs" / VARIANT / "xschem").exists()
    assert not (root / "designs" / VARIANT / "netlists").exists()


# xschem problems

def test_xschem_missing(tmp_path, monkeypatch):
    root = copy_project(tmp_path / "project")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print("drawing with no xschem on PATH")
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        draw_schematics(VARIANT, root)


def test_xschem_exit_status(tmp_path, monkeypatch):
    root = copy_project(tmp_path / "project")
    folder = fake_xschem(tmp_path / "bin", "echo 'symbol not found' >&2\nexit 3")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    print("drawing with an xschem that exits 3")
    with pytest.raises(SchematicError, match="xschem exited with status 3.*symbol not found"):
        draw_schematics(VARIANT, root)
    assert not (root / "designs" / VARIANT / "netlists" / f"{CELL}.spice").exists()


def test_xschem_writes_no_netlist(tmp_path, monkeypatch):
    root = copy_project(tmp_path / "project")
    folder = fake_xschem(tmp_path / "bin", "exit 0")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    print("drawing with an xschem that writes nothing")
    with pytest.raises(SchematicError, match="wrote no netlist"):
        draw_schematics(VARIANT, root)


# Generated files

def test_written_files(drawn):
    root, written = drawn
    folder = root / "designs" / VARIANT
    expected = [path for cell in (CELL, "level_shifter") for path in
                (folder / "xschem" / f"{cell}.sch", folder / "xschem" / f"{cell}.sym", folder / "netlists" / f"{cell}.spice")]
    print("checking the list of written files")
    assert written == expected
    for path in written:
        assert path.stat().st_size > 0


def test_ports_in_order(drawn):
    root, _ = drawn
    lines = netlist_lines(root)
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    print(f"checking .subckt line {subckt}")
    assert subckt == [[".subckt", CELL, *PORTS]]
    assert lines[-1] == ".ends"


def test_devices_match_sizing(drawn):
    root, _ = drawn
    sizing = tomllib.loads((root / "designs" / VARIANT / "sizing.toml").read_text())[CELL]
    plan = CELLS[CELL]
    lines = [line.split() for line in netlist_lines(root) if line.startswith("X")]
    print(f"checking {len(lines)} device lines against the sizing")
    assert len(lines) == 15

    written = {fields[0][1:]: fields for fields in lines}
    for name, group, drain, gate, source, body in plan["devices"]:
        fields = written[name]
        parameters = dict(field.split("=", 1) for field in fields[6:])
        print(f"  {name}: {' '.join(fields[1:])}")
        assert fields[1:5] == [drain, gate, source, body]
        assert fields[5] == f"sky130_fd_pr__{plan['groups'][group]}"
        assert sorted(parameters) == ["L", "W", "m", "nf"]
        assert float(parameters["W"]) == pytest.approx(sizing[group]["w"])
        assert float(parameters["L"]) == pytest.approx(sizing[group]["l"])
        assert int(parameters["m"]) == sizing[group]["m"]
        assert parameters["nf"] == "1"


def test_first_lines_name_generator(drawn):
    root, written = drawn
    for path in written:
        first = path.read_text().splitlines()[0]
        print(f"  {path.name}: {first}")
        assert GENERATOR in first
        if path.suffix == ".spice":
            assert first.startswith("* ")
        else:
            assert first.startswith("v {xschem version=3.4")


def test_netlist_is_relocatable(drawn):
    root, _ = drawn
    print("checking that the netlist holds no path of the scratch project")
    assert str(root) not in "\n".join(netlist_lines(root))


def test_committed_files_are_current(drawn):
    root, written = drawn
    for path in written:
        committed = REPOSITORY / path.relative_to(root)
        print(f"comparing {committed.relative_to(REPOSITORY)} with a fresh copy")
        assert committed.is_file(), f"{committed} is missing; run {GENERATOR}"
        assert committed.read_text() == path.read_text(), f"{committed} is stale; run {GENERATOR}"
