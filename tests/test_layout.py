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
from drawing import conductors

ROOT = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DIFF, POLY = (65, 20), (66, 20)
MATCHED = (("MNL", "MNR"), ("MPL", "MPR"), ("MPCL", "MPCR"))
MIRRORED = {"diff": DIFF, "poly": POLY, "li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
TWIST_HALF_WIDTH = 600  # nm each side of the axis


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
    """One gate for each unit, and two dummies in each row of a matched pair, as large as its wider device."""
    named = {device.name: device for device in found}
    units = [device for device in found for _ in range(device.m)]
    for left, right in MATCHED:
        wider = max(named[left], named[right], key=lambda device: device.w)
        units += [wider] * 2 * named[left].m
    return sorted(round(device.w * device.l, 4) for device in units)


def net_shapes(tracer, layers, name, layer):
    net = tracer.netlist().circuit_by_name("sense_latch").net_by_name(name)
    assert net is not None, f"no net {name} in the layout"
    return tracer.shapes_of_net(net, layers[layer], True).merged()


def axis_mirror(top):
    box = top.bbox()
    return box.center().x, db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))


def strip(top, axis, half_width):
    box = top.bbox()
    return db.Region(db.Box(axis - half_width, box.bottom, axis + half_width, box.top))


def central_half_width(top, mirror):
    """Half the width of the twist, or of the widest unit drawn on the axis, whose drain and source differ."""
    axis = top.bbox().center().x
    on_axis = [instance.bbox() for instance in top.each_inst() if instance.bbox().transformed(mirror) == instance.bbox()]
    return max([TWIST_HALF_WIDTH, *(axis - box.left for box in on_axis)])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH; the layout tests need it"
    root = project_copy(tmp_path_factory.mktemp("project"))
    print(f"drawing {VARIANT} in {root}")
    paths = layout.draw_layouts(VARIANT, root, cells=["sense_latch"])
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


def test_matched_rows():
    named = {device.name: device for device in sized_devices()}
    for m in (2, 4):
        left, right = (dataclasses.replace(named[name], m=m) for name in ("MNL", "MNR"))
        rows = layout.matched(left, right, "VSS")
        print(f"m={m}: " + " / ".join(" ".join(unit.name.split(".")[0] if not unit.dummy else "dummy" for unit in row) for row in rows))
        assert len(rows) == m
        for index, row in enumerate(rows):
            assert row[0].dummy and row[-1].dummy and not any(unit.dummy for unit in row[1:-1])
            assert all(value == "VSS" for value in row[0].pins.values())
            wanted = ["MNL", "MNR"] if index % 2 == 0 else ["MNR", "MNL"]
            assert [unit.name.split(".")[0] for unit in row[1:-1]] == wanted
    for m in (1, 3):
        left, right = (dataclasses.replace(named[name], m=m) for name in ("MNL", "MNR"))
        print(f"m={m} must be refused")
        with pytest.raises(layout.PlacementError, match="even m"):
            layout.matched(left, right, "VSS")


def test_matched_pairs_are_cross_quads(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH; the layout tests need it"
    _, _, plan = layout.plan_sense_latch(sized_devices(), tmp_path / "magic")
    centres = {}
    for row in plan.rows:
        for unit, _, shape, _ in row.placed:
            if not unit.dummy:
                centre = shape.diff.center()
                centres.setdefault(unit.name.split(".")[0], []).append((centre.x + row.dx, centre.y + row.dy))
    for left, right in MATCHED:
        print(f"check the units of {left} and {right}")
        assert len(centres[left]) == len(centres[right]) == 2
        for name in (left, right):
            assert len({y for _, y in centres[name]}) == 2, f"{name} does not have a unit in each of two rows"
        mean = {name: tuple(sum(values) / len(values) for values in zip(*centres[name])) for name in (left, right)}
        assert mean[left] == mean[right], f"{left} and {right} have their centroids at {mean[left]} and {mean[right]}"
        assert mean[left][0] == plan.axis
        assert sorted((plan.mirror_x(x), y) for x, y in centres[left]) == sorted(centres[right])


def test_layers_mirror_about_the_axis(drawn):
    found, top = read_top(drawn)
    axis, mirror = axis_mirror(top)
    half_width = central_half_width(top, mirror)
    print(f"axis at {axis * found.dbu:.3f} um, central strip {2 * half_width * found.dbu:.2f} um wide")
    outside = db.Region(top.bbox()) - strip(top, axis, half_width)
    for name, layer in MIRRORED.items():
        shapes = region(found, top, layer)
        differing = (shapes ^ shapes.transformed(mirror)) & outside
        print(f"{name}: {differing.count()} differing shapes outside the strip")
        assert differing.is_empty(), f"{name} is not mirror-symmetric at {differing.bbox().to_dtype(found.dbu)}"


def test_paired_nets_mirror_each_other(drawn):
    found, top = read_top(drawn)
    axis, mirror = axis_mirror(top)
    tracer, layers = conductors(found, top)
    outside = db.Region(top.bbox()) - strip(top, axis, TWIST_HALF_WIDTH)
    for net, partner in (("LEFT", "RIGHT"), ("Q", "QB")):
        for layer in ("sd", "poly", "li", "met1", "met2", "met3"):
            mine, theirs = net_shapes(tracer, layers, net, layer), net_shapes(tracer, layers, partner, layer)
            differing = (mine.transformed(mirror) ^ theirs) & outside
            print(f"{net} and {partner} on {layer}: {mine.area() * found.dbu ** 2:.2f} um2 each side, "
                  f"{differing.count()} differing shapes")
            assert differing.is_empty(), f"{net} and {partner} differ on {layer} at {differing.bbox().to_dtype(found.dbu)}"


def test_long_foot(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH; the layout tests need it"
    found = [dataclasses.replace(device, l=8.0) if device.name == "MF" else device for device in sized_devices()]
    gds = tmp_path / "gds" / "sense_latch.gds"
    print("drawing with an 8 um foot")
    layout.draw_sense_latch(found, tmp_path / "magic", gds)
    assert gate_areas(gds) == expected_gate_areas(found)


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
