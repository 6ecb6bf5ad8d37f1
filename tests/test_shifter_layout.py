"""Level shifter layout"""

import dataclasses
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from siksize.draw import layout
from siksize.draw.devices import devices, load_sizing, ports
from siksize.draw.place import PlacementError
from drawing import conductors

ROOT = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
CELL = "level_shifter"
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
TRACED = {67: "li", 68: "met1", 69: "met2", 70: "met3"}
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
THICK_OXIDE, NSDM, PSDM = (75, 20), (93, 44), (94, 20)
THIN_PFET, THICK_PFET = "pfet_01v8", "pfet_g5v0d10v5"
THIN_MODELS = ("nfet_01v8", "pfet_01v8")
THICK_MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Kit rules in nm
THICK_WELL_SPACE = 2000
NDIFF_TO_WELL = 340
THICK_WELL_OVER_PDIFF = 330
THIN_WELL_OVER_PDIFF = 180
THICK_DIFF_TO_THIN_WELL = 825


def project_copy(folder):
    """A project root with the variant's configuration and sizing."""
    (folder / "cfg").mkdir(parents=True, exist_ok=True)
    (folder / "cfg" / f"{VARIANT}.toml").write_text((ROOT / "cfg" / f"{VARIANT}.toml").read_text())
    sizing = folder / "designs" / VARIANT / "sizing.toml"
    sizing.parent.mkdir(parents=True, exist_ok=True)
    sizing.write_text((ROOT / "designs" / VARIANT / "sizing.toml").read_text())
    return folder


def sized_devices():
    return devices(CELL, load_sizing(ROOT / "designs" / VARIANT / "sizing.toml"))


def read_top(path):
    found = db.Layout()
    found.read(str(path))
    top = found.cell(CELL)
    assert top is not None, f"{path} has no cell {CELL}"
    return found, top


def region(found, top, layer):
    index = found.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def um2(polygon, found):
    return round(polygon.area() * found.dbu ** 2, 4)


def instances_of(found, top, models):
    """The transistor instances of the sized devices of these models, found by their cells' names."""
    cells = {layout.cell_name(device, CELL) for device in sized_devices() if device.model in models}
    chosen = [instance for instance in top.each_inst() if found.cell(instance.cell_index).name in cells]
    assert chosen, f"no instance of a {' or '.join(models)} cell"
    return chosen


def instance_region(found, instance, layer):
    index = found.find_layer(*layer)
    shapes = db.Region(found.cell(instance.cell_index).begin_shapes_rec(index))
    return shapes.transformed(instance.cplx_trans).merged()


def diffusion_of(found, top, models):
    shapes = db.Region()
    for instance in instances_of(found, top, models):
        shapes += instance_region(found, instance, DIFF)
    return shapes.merged()


def nwells(found, top):
    """The wells over the 1.8 V pfets and over the 5 V pfets."""
    nwell = region(found, top, NWELL)
    return (nwell.interacting(diffusion_of(found, top, (THIN_PFET,))),
            nwell.interacting(diffusion_of(found, top, (THICK_PFET,))))


def labels(found):
    """Every text in the layout: {string: [(cell name, (layer, datatype), position)]}."""
    found_labels = {}
    for cell in found.each_cell():
        for index in found.layer_indexes():
            info = found.get_info(index)
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found_labels.setdefault(shape.text.string, []).append((cell.name, (info.layer, info.datatype), shape.text.position()))
    return found_labels


def port_nets(found, tracer, layers):
    """The net under each port's label."""
    nets, found_labels = {}, labels(found)
    for port in ports(CELL):
        places = found_labels.get(port, [])
        assert len(places) == 1, f"{port} is labelled {len(places)} times"
        _, (number, _), point = places[0]
        assert number in TRACED, f"{port} is labelled on layer {number}, which the tracer does not follow"
        net = tracer.probe_net(layers[TRACED[number]], point)
        assert net is not None, f"no net under the label {port}"
        nets[port] = net
    return nets


def net_shapes(tracer, layers, net, layer):
    return tracer.shapes_of_net(net, layers[layer], True).merged()


def source_drain(found, instance):
    """The instance's two source and drain diffusions, in the top cell's coordinates."""
    pieces = list((instance_region(found, instance, DIFF) - instance_region(found, instance, POLY)).each())
    assert len(pieces) == 2, f"{found.cell(instance.cell_index).name} has {len(pieces)} source and drain diffusions"
    return [db.Region(piece) for piece in pieces]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH; the layout tests need it"
    root = project_copy(tmp_path_factory.mktemp("project"))
    print(f"drawing the {CELL} of {VARIANT} in {root}")
    paths = layout.draw_layouts(VARIANT, root, [CELL])
    assert paths == [root / "build" / VARIANT / "gds" / f"{CELL}.gds"]
    assert paths[0].is_file()
    return paths[0]


def test_ports_labelled_once_on_metal(drawn):
    found, top = read_top(drawn)
    found_labels = labels(found)
    for port in ports(CELL):
        print(f"check the label of {port}")
        places = found_labels.get(port, [])
        assert len(places) == 1, f"{port} is labelled {len(places)} times"
        cell, (number, purpose), point = places[0]
        assert cell == CELL, f"{port} is labelled in {cell}, not in the top cell"
        assert number in METALS, f"{port} is labelled on layer {number}/{purpose}, which is no metal"
        metal = region(found, top, (number, 20))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, \
            f"the label {port} is not over {METALS[number]}"


def test_one_gate_per_device(drawn):
    found, top = read_top(drawn)
    gates = region(found, top, POLY) & region(found, top, DIFF)
    areas = sorted(um2(polygon, found) for polygon in gates.each())
    units = [device for device in sized_devices() for _ in range(device.m)]
    wanted = sorted(round(device.w * device.l, 4) for device in units)
    print(f"found {len(areas)} gates, expected {len(wanted)}: {areas}")
    assert areas == wanted

    # Compare the instances with the units
    cells = sorted(found.cell(instance.cell_index).name for instance in top.each_inst())
    print(f"found {len(cells)} transistor instances")
    assert cells == sorted(layout.cell_name(device, CELL) for device in units)


def test_wells(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    nets = port_nets(found, tracer, layers)
    nwell = region(found, top, NWELL)
    thin, thick = nwells(found, top)
    print(f"found {nwell.count()} nwells")
    assert nwell.count() == 2, f"the cell has {nwell.count()} nwells, not two"
    assert thin.count() == 1 and thick.count() == 1 and (thin & thick).is_empty(), "the 1.8 V and 5 V pfets do not have a well each"

    # Find each well's pfets and tap
    n_taps = region(found, top, TAP) & region(found, top, NSDM)
    for name, well, model, rail in (("1.8 V", thin, THIN_PFET, "VDD"), ("5 V", thick, THICK_PFET, "VDDIO")):
        print(f"check the {name} well holds the {model} diffusion and the {rail} n tap")
        assert (diffusion_of(found, top, (model,)) - well).is_empty(), f"{model} diffusion lies outside the {name} well"
        tap = net_shapes(tracer, layers, nets[rail], "tap") & n_taps
        assert not tap.is_empty(), f"{rail} reaches no n tap"
        assert (tap - well).is_empty(), f"the {rail} n tap lies outside the {name} well"

    # Check the spacings
    space = thin.separation_check(thick, THICK_WELL_SPACE)
    print(f"wells {thin.bbox().to_dtype(found.dbu)} and {thick.bbox().to_dtype(found.dbu)}")
    assert space.is_empty(), f"the wells lie closer than {THICK_WELL_SPACE / 1000} um"
    ndiff = region(found, top, DIFF) & region(found, top, NSDM)
    print(f"check {ndiff.count()} n diffusions against both wells")
    assert not ndiff.is_empty()
    for well in (thin, thick):
        assert (ndiff & well).is_empty(), "n diffusion lies in an nwell"
        assert ndiff.separation_check(well, NDIFF_TO_WELL).is_empty(), f"n diffusion lies within {NDIFF_TO_WELL / 1000} um of an nwell"

    # Check the enclosures
    for well, model, least in ((thin, THIN_PFET, THIN_WELL_OVER_PDIFF), (thick, THICK_PFET, THICK_WELL_OVER_PDIFF)):
        print(f"check the {model} diffusion is enclosed by {least / 1000} um")
        pdiff = diffusion_of(found, top, (model,))
        assert well.enclosing_check(pdiff, least).is_empty(), f"the well encloses {model} diffusion by less than {least / 1000} um"
    thick_diff = diffusion_of(found, top, THICK_MODELS)
    print(f"check thick-oxide diffusion is {THICK_DIFF_TO_THIN_WELL / 1000} um from the 1.8 V well")
    assert (thick_diff & thin).is_empty(), "thick-oxide diffusion lies in the 1.8 V well"
    assert thick_diff.separation_check(thin, THICK_DIFF_TO_THIN_WELL).is_empty(), \
        f"thick-oxide diffusion lies within {THICK_DIFF_TO_THIN_WELL / 1000} um of the 1.8 V well"


def test_thick_oxide_marker(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    nets = port_nets(found, tracer, layers)
    marker = region(found, top, THICK_OXIDE)
    print(f"thick-oxide marker over {marker.bbox().to_dtype(found.dbu)}")

    # Cover the 5 V devices and their tap
    thick_diff = diffusion_of(found, top, THICK_MODELS)
    print(f"check {thick_diff.count()} thick-oxide diffusions are covered")
    assert (thick_diff - marker).is_empty(), "a 5 V device's diffusion lies partly outside the thick-oxide marker"
    taps = region(found, top, TAP)
    thick_tap = taps.interacting(net_shapes(tracer, layers, nets["VDDIO"], "tap"))
    assert not thick_tap.is_empty(), "VDDIO reaches no tap"
    assert (thick_tap - marker).is_empty(), "the VDDIO tap lies partly outside the thick-oxide marker"

    # Keep the 1.8 V devices and the other taps out
    thin_diff = diffusion_of(found, top, THIN_MODELS)
    other_taps = taps.not_interacting(thick_tap)
    print(f"check {thin_diff.count()} 1.8 V diffusions and {other_taps.count()} other taps are uncovered")
    assert (thin_diff & marker).is_empty(), "the thick-oxide marker covers 1.8 V diffusion"
    assert (other_taps & marker).is_empty(), "the thick-oxide marker covers a tap other than VDDIO's"

    # Cross no diffusion with its edges
    for polygon in (region(found, top, DIFF) + taps).each():
        shape = db.Region(polygon)
        assert (shape - marker).is_empty() or (shape & marker).is_empty(), \
            f"an edge of the thick-oxide marker crosses the diffusion at {polygon.bbox().to_dtype(found.dbu)}"


def test_taps_on_the_supplies(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    nets = port_nets(found, tracer, layers)
    thin, thick = nwells(found, top)
    taps = region(found, top, TAP)
    n_taps, p_taps = taps & region(found, top, NSDM), taps & region(found, top, PSDM)
    for rail, kind, wanted, where in (("VDD", "n", n_taps, thin), ("VDDIO", "n", n_taps, thick), ("VSS", "p", p_taps, None)):
        reached = net_shapes(tracer, layers, nets[rail], "tap") & wanted
        if where is not None:
            reached = reached.inside(where)
        print(f"{rail} reaches {reached.count()} {kind} taps")
        assert not reached.is_empty(), f"{rail} reaches no {kind} tap" + ("" if where is None else " inside its well")
    clusters = {port: net.cluster_id for port, net in nets.items()}
    print(f"port nets: {clusters}")
    assert len(set(clusters.values())) == len(clusters), "two ports share a net"


def test_output_drains(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    nets = port_nets(found, tracer, layers)
    output = net_shapes(tracer, layers, nets["Y"], "sd")
    drivers = [device for device in sized_devices() if device.drain == "Y"]
    touched = []
    for instance in top.each_inst():
        terminals = source_drain(found, instance)
        touching = [terminal for terminal in terminals if not (terminal & output).is_empty()]
        if touching:
            assert len(touching) == 1, f"Y reaches both the drain and the source of {found.cell(instance.cell_index).name}"
            touched.append(found.cell(instance.cell_index).name)

            # Check the other terminal lands on the driver's supply
            other = next(terminal for terminal in terminals if terminal is not touching[0])
            supplies = [port for port in ("VSS", "VDDIO", "VDD") if not (other & net_shapes(tracer, layers, nets[port], "sd")).is_empty()]
            print(f"Y reaches {touched[-1]}, whose other terminal is on {supplies}")
            driver = next((device for device in drivers if layout.cell_name(device, CELL) == touched[-1]), None)
            assert driver is not None, f"Y reaches {touched[-1]}, which drives no Y"
            assert supplies == [driver.source], f"the source of {driver.name} is on {supplies}, not {driver.source}"
    assert len(touched) == 2, f"Y reaches the drains of {len(touched)} devices, not two"
    assert sorted(touched) == sorted(layout.cell_name(device, CELL) for device in drivers)


def test_input_gates(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    nets = port_nets(found, tracer, layers)
    gates = region(found, top, POLY) & region(found, top, DIFF)
    reached = gates.interacting(net_shapes(tracer, layers, nets["A"], "poly"))
    wanted = sorted(round(device.w * device.l, 4) for device in sized_devices() if device.gate == "A" for _ in range(device.m))
    areas = sorted(um2(polygon, found) for polygon in reached.each())
    print(f"A reaches {reached.count()} gates of {areas} um2")
    assert reached.count() == 2, f"A reaches {reached.count()} gates, not two"
    assert areas == wanted, f"A reaches gates of {areas} um2, not {wanted}"


def test_no_port_shorted(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    nets = port_nets(found, tracer, layers)
    for port, net in nets.items():
        others = [other for other, found_net in nets.items() if other != port and found_net.cluster_id == net.cluster_id]
        print(f"{port} is net {net.name!r}, shared with {others or 'no other port'}")
        assert not others, f"{port} is shorted to {', '.join(others)}"
        assert net.name == port


def test_terminals_on_the_schematic_nets(drawn):
    found, top = read_top(drawn)
    tracer, layers = conductors(found, top)
    clusters = set()
    for instance in top.each_inst():
        for terminal in source_drain(found, instance):
            clusters.add(tracer.probe_net(layers["sd"], terminal.bbox().center()).cluster_id)
        channel = (instance_region(found, instance, POLY) & instance_region(found, instance, DIFF)).bbox().center()
        clusters.add(tracer.probe_net(layers["poly"], channel).cluster_id)
    wanted = {net for device in sized_devices() for net in (device.drain, device.gate, device.source)}
    print(f"the terminals lie on {len(clusters)} nets, the schematic has {len(wanted)}")
    assert len(clusters) == len(wanted), "the terminals are shorted or left open"


def test_output_pfet_body_on_vdd_is_refused(tmp_path):
    layout.check_bodies(sized_devices(), layout.SHIFTER_BODIES)
    found = [dataclasses.replace(device, body="VDD") if device.group == "output_pfet" else device for device in sized_devices()]
    name = next(device.name for device in found if device.group == "output_pfet")
    print(f"check {name} with its body on VDD is refused")
    with pytest.raises(PlacementError, match=f"{name} has its body on VDD"):
        layout.check_bodies(found, layout.SHIFTER_BODIES)
    with pytest.raises(PlacementError, match=f"{name} has its body on VDD"):
        layout.plan_level_shifter(found, tmp_path / "magic")
    assert not (tmp_path / "magic").exists(), "the transistors were drawn before the bodies were checked"


def test_second_draw_is_the_same(drawn, tmp_path):
    gds = tmp_path / "gds" / f"{CELL}.gds"
    print("drawing the level shifter a second time")
    layout.draw_level_shifter(sized_devices(), tmp_path / "magic", gds)
    first, first_top = read_top(drawn)
    second, second_top = read_top(gds)
    numbers = {(info.layer, info.datatype) for found in (first, second) for info in map(found.get_info, found.layer_indexes())}
    for number in sorted(numbers):
        difference = region(first, first_top, number) ^ region(second, second_top, number)
        print(f"layer {number[0]}/{number[1]}: {difference.count()} differing shapes")
        assert difference.is_empty(), f"layer {number[0]}/{number[1]} differs at {difference.bbox().to_dtype(first.dbu)}"
    texts = [sorted((text, cell, layer, (point.x, point.y)) for text, places in labels(found).items() for cell, layer, point in places)
             for found in (first, second)]
    print(f"{len(texts[0])} and {len(texts[1])} labels")
    assert texts[0] == texts[1]


def test_nothing_reaches_past_the_rails(drawn):
    # The kit's short 5 V pfet carries a thick-oxide marker 0.6 um past its diffusion, which once stuck out of the cell
    found, top = read_top(drawn)
    rails = region(found, top, (68, 20)).bbox()
    print(f"cell box {top.bbox()}, first metal from {rails.left} to {rails.right} nm")
    assert top.bbox().left == rails.left == 0
    assert top.bbox().right == rails.right
    assert top.bbox().bottom == 0
