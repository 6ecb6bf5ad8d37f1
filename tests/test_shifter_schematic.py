"""Level shifter schematic tests"""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from siksize.draw.devices import SizingError
from siksize.draw.schematic import draw_schematics
from drawing import copy_project

CASES = Path(__file__).parent / "cases" / "sizing"
VARIANT = "encoder-5v"
CELL = "level_shifter"
PORTS = ["A", "Y", "VDD", "VDDIO", "VSS"]

# name, group, drain, gate, source, body, model
DEVICES = [
    ("MNC", "complement_nfet", "AB", "A", "VSS", "VSS", "nfet_01v8"),
    ("MPC", "complement_pfet", "AB", "A", "VDD", "VDD", "pfet_01v8"),
    ("MNT", "true_nfet", "AT", "AB", "VSS", "VSS", "nfet_01v8"),
    ("MPT", "true_pfet", "AT", "AB", "VDD", "VDD", "pfet_01v8"),
    ("MDX", "pulldown", "X", "AT", "VSS", "VSS", "nfet_g5v0d10v5"),
    ("MDXB", "pulldown", "XB", "AB", "VSS", "VSS", "nfet_g5v0d10v5"),
    ("MLX", "load", "X", "XB", "VDDIO", "VDDIO", "pfet_g5v0d10v5"),
    ("MLXB", "load", "XB", "X", "VDDIO", "VDDIO", "pfet_g5v0d10v5"),
    ("MON", "output_nfet", "Y", "X", "VSS", "VSS", "nfet_g5v0d10v5"),
    ("MOP", "output_pfet", "Y", "X", "VDDIO", "VDDIO", "pfet_g5v0d10v5"),
]

# direction and side of each symbol pin
SYMBOL_PINS = {
    "A": ("in", "left"),
    "Y": ("out", "right"),
    "VDD": ("inout", "top"),
    "VDDIO": ("inout", "top"),
    "VSS": ("inout", "bottom"),
}


@pytest.fixture(scope="module")
def drawn(schematics):
    return schematics[0]


def netlist_lines(root):
    return (root / "designs" / VARIANT / "netlists" / f"{CELL}.spice").read_text().splitlines()


def device_lines(root):
    return {fields[0][1:]: fields for fields in (line.split() for line in netlist_lines(root)) if fields[0].startswith("X")}


# Netlist

def test_ports_in_order(drawn):
    lines = netlist_lines(drawn)
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    print(f"checking .subckt line {subckt}")
    assert subckt == [[".subckt", CELL, *PORTS]]
    assert "*.PININFO A:I Y:O VDD:B VDDIO:B VSS:B" in lines
    assert lines[-1] == ".ends"


def test_devices_match_sizing(drawn):
    sizing = tomllib.loads((drawn / "designs" / VARIANT / "sizing.toml").read_text())[CELL]
    written = device_lines(drawn)
    print(f"checking {len(written)} device lines against the sizing")
    assert sorted(written) == sorted(device[0] for device in DEVICES)

    for name, group, drain, gate, source, body, model in DEVICES:
        fields = written[name]
        print(f"  {name}: {' '.join(fields[1:])}")
        assert fields[1:5] == [drain, gate, source, body]
        assert fields[5] == f"sky130_fd_pr__{model}"
        parameters = dict(field.split("=", 1) for field in fields[6:])
        assert sorted(parameters) == ["L", "W", "m", "nf"]
        assert float(parameters["L"]) == pytest.approx(sizing[group]["l"])
        assert float(parameters["W"]) == pytest.approx(sizing[group]["w"])
        assert int(parameters["m"]) == sizing[group].get("m", 1)
        assert parameters["nf"] == "1"


def test_pfet_bodies_sit_on_their_own_supply(drawn):
    # A 1.8 V pfet with its well on VDDIO would stress its thin oxide, and a 5 V pfet with
    # its well on VDD would forward-bias its drain junction when the drain is at VDDIO.
    written = device_lines(drawn)
    bodies = {name: (fields[5], fields[4]) for name, fields in written.items() if "pfet" in fields[5]}
    print(f"checking pfet bodies {bodies}")
    assert {name for name, (model, _) in bodies.items() if model.endswith("pfet_g5v0d10v5")} == {"MLX", "MLXB", "MOP"}
    assert {name for name, (model, _) in bodies.items() if model.endswith("pfet_01v8")} == {"MPC", "MPT"}
    for name, (model, body) in bodies.items():
        assert body == ("VDDIO" if model.endswith("g5v0d10v5") else "VDD"), name
    for name, fields in written.items():
        if "nfet" in fields[5]:
            assert fields[4] == "VSS", name


def test_five_volt_devices_meet_the_kit_length(drawn):
    written = device_lines(drawn)
    for name, fields in written.items():
        if fields[5].endswith("g5v0d10v5"):
            length = float(dict(field.split("=", 1) for field in fields[6:])["L"])
            print(f"  {name}: L = {length:g} um")
            assert length >= 0.5


# Symbol

def test_symbol_pins(drawn):
    text = (drawn / "designs" / VARIANT / "xschem" / f"{CELL}.sym").read_text()
    outline = [[float(value) for value in line.split()[2:6]] for line in text.splitlines() if line.startswith("L 4 ")]
    left = min(min(line[0], line[2]) for line in outline)
    right = max(max(line[0], line[2]) for line in outline)
    top = min(min(line[1], line[3]) for line in outline)
    bottom = max(max(line[1], line[3]) for line in outline)
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)
    print(f"checking {len(pins)} symbol pins against the outline {left:g} {top:g} {right:g} {bottom:g}")
    assert [pin[4] for pin in pins] == PORTS

    for *corners, name, direction in pins:
        x1, y1, x2, y2 = (float(value) for value in corners)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        sides = {"left": x < left, "right": x > right, "top": y < top, "bottom": y > bottom}
        print(f"  {name}: {direction} at {x:g} {y:g}")
        assert direction == SYMBOL_PINS[name][0]
        assert [side for side, outside in sides.items() if outside] == [SYMBOL_PINS[name][1]]


# Sizing problems

@pytest.mark.parametrize(("case", "message"), [
    ("shifter_pulldown_too_short", r"level_shifter\.pulldown: 2/0\.4 um is below the least 0\.42/0\.5 um for nfet_g5v0d10v5"),
    ("shifter_load_too_short", r"level_shifter\.load: 0\.42/0\.45 um is below the least 0\.42/0\.5 um for pfet_g5v0d10v5"),
])
def test_five_volt_device_under_the_kit_length_is_refused(tmp_path, case, message):
    root = copy_project(tmp_path)
    shutil.copy(CASES / f"{case}.toml", root / "designs" / VARIANT / "sizing.toml")
    print(f"drawing with tests/cases/sizing/{case}.toml")
    with pytest.raises(SizingError, match=message) as error:
        draw_schematics(VARIANT, root)
    print(f"  {error.value}")

    # Check that nothing was written
    assert not (root / "designs" / VARIANT / "xschem").exists()
    assert not (root / "designs" / VARIANT / "netlists").exists()
