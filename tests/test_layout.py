"""Sense latch layout"""

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from siksize.draw import layout
from siksize.draw.devices import SizingError, devices, load_sizing, ports

ROOT = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DIFF, POLY = (65, 20), (66, 20)


def project_copy(folder, sizing_text=None):
    """A project root with the variant's configuration and sizing, or the sizing text given."""
    (folder / "cfg").mkdir(parents=True, exist_ok=True)
    config = (ROOT / "cfg" / f"{VARIANT}.toml").read_text()
    (folder / "cfg" / f"{VARIANT}.toml").write_text(config)
    sizing = folder / "designs" / VARIANT / "sizing.toml"
    sizing.parent.mkdir(parents=True, exist_ok=True)
    sizing.write_text((ROOT / "designs" / VARIANT / "sizing.toml").read_text() if sizing_text is None else sizing_text)
    return folder


def sized_devices():
    return devices("sense_latch", load_sizing(ROOT / "designs" / VARIANT / "sizing.toml"))


def read_top(path):
    found = db.Layout()
    found.read(str(path))
    return found, found.cell("sense_latch")


def region(found, top, layer):
    index = found.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def gate_areas(path):
    """Areas in um2 of the gates in the flattened cell."""
    found, top = read_top(path)
    gates = region(found, top, POLY) & region(found, top, DIFF)
    return sorted(round(polygon.area() * found.dbu ** 2, 4) for polygon in gates.each())


def expected_gate_areas(found):
    """One gate for each unit, and dummies as large as the units at the ends of the matched rows."""
    named = {device.name: device for device in found}
    units = [device for device in found for _ in range(device.m)]
    for left, right in (("MNL", "MNR"), ("MPL", "MPR"), ("MPCL", "MPCR")):
        # A B B A ... ends on B when m is odd
        units += [named[left], named[left] if named[left].m % 2 == 0 else named[right]]
    return sorted(round(device.w * device.l, 4) for device in units)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH; the layout tests need it"
    root = project_copy(tmp_path_factory.mktemp("project"))
    print(f"drawing {VARIANT} in {root}")
    paths = layout.draw_layouts(VARIANT, root)
    assert paths == [root / "build" / VARIANT / "gds" / "sense_latch.gds"]
    assert paths[0].is_file()
    return paths[0]


def test_ports_labelled_once_on_metal(drawn):
    found, top = read_top(drawn)
    labels = {}
    for index in found.layer_indexes():
        info = found.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text.string, []).append(((info.layer, info.datatype), shape.text.position()))
    for port in ports("sense_latch"):
        print(f"check the label of {port}")
        assert len(labels.get(port, [])) == 1, f"{port} is labelled {len(labels.get(port, []))} times"
        (number, purpose), point = labels[port][0]
        assert number in METALS, f"{port} is labelled on layer {number}/{purpose}, which is no metal"
        metal = region(found, top, (number, 20))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, \
            f"the label {port} is not over {METALS[number]}"


def test_gates_match_the_sizing(drawn):
    areas = gate_areas(drawn)
    wanted = expected_gate_areas(sized_devices())
    print(f"found {len(areas)} gates, expected {len(wanted)}")
    assert areas == wanted


def test_one_transistor_instance_per_gate(drawn):
    found, top = read_top(drawn)
    instances = sum(1 for instance in top.each_inst() if found.cell(instance.cell_index).name.startswith("sense_latch_"))
    print(f"found {instances} transistor instances")
    assert instances == len(expected_gate_areas(sized_devices()))


def test_half_width_of_one_device(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH; the layout tests need it"
    found = [dataclasses.replace(device, w=device.w / 2) if device.name == "MNL" else device for device in sized_devices()]
    gds = tmp_path / "gds" / "sense_latch.gds"
    print("drawing with MNL at half width")
    layout.draw_sense_latch(found, tmp_path / "magic", gds)
    assert gate_areas(gds) == expected_gate_areas(found)


def test_common_centroid_order():
    named = {device.name: device for device in sized_devices()}
    for m in (1, 2, 3, 4):
        left, right = (dataclasses.replace(named[name], m=m) for name in ("MNL", "MNR"))
        row = layout.matched(left, right, "VSS")
        names = [unit.name.split(".")[0] for unit in row[1:-1]]
        print(f"m={m}: {' '.join(names)}")
        assert row[0].dummy and row[-1].dummy and not any(unit.dummy for unit in row[1:-1])
        assert names.count("MNL") == names.count("MNR") == m
        if m % 2 == 0:
            centre = [sum(index for index, name in enumerate(names) if name == wanted) / m for wanted in ("MNL", "MNR")]
            assert centre[0] == centre[1]
        assert all(value == "VSS" for value in row[0].pins.values())


def test_missing_sizing_fails_clearly(tmp_path):
    root = project_copy(tmp_path)
    (root / "designs" / VARIANT / "sizing.toml").unlink()
    print("drawing without a sizing file")
    with pytest.raises(SizingError, match="does not exist"):
        layout.draw_layouts(VARIANT, root)


@pytest.mark.parametrize("text, message", [
    ("[sense_latch.pair_nfet\nw = 1", "can't be read"),
    ("[sense_latch.pair_nfet]\nw = 1.0\nl = 2.0\n", r"no \[sense_latch.pair_pfet\] table"),
    ("[sense_latch]\n", r"no \[sense_latch.pair_nfet\] table"),
])
def test_garbled_sizing_fails_clearly(tmp_path, text, message):
    root = project_copy(tmp_path, text)
    print(f"drawing with a sizing that should fail with {message!r}")
    with pytest.raises(SizingError, match=message):
        layout.draw_layouts(VARIANT, root)


def test_command_reports_a_bad_sizing(tmp_path):
    root = project_copy(tmp_path, "not toml at all = = =")
    print("running python -m siksize.draw.layout on a garbled sizing")
    result = subprocess.run([sys.executable, "-m", "siksize.draw.layout", VARIANT], cwd=root, capture_output=True,
                            text=True, timeout=120, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "error:" in result.stderr and "sizing.toml" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_magic_fails_clearly(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    print("drawing with no magic on PATH")
    with pytest.raises(layout.LayoutError, match="magic is not on PATH"):
        layout.draw_layouts(VARIANT, root)
