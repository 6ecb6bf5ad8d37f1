"""gm/ID tables"""

import dataclasses
import fcntl
import json
import math
import re
import shutil
import threading
import time
import types
from pathlib import Path

import numpy as np
import pytest

from siksize import kit, lut, spice
from siksize.lut import Grid, LutError, StaleTable, Table, steps

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
WORKERS = 4
THIN = ("nfet_01v8", "pfet_01v8")
THICK = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
DEVICES = THIN + THICK

# Small grids at the kit's minimum length and 2 um. The thick grid starts at VDS = 2 V, because the
# kit leaves the thick nfet's thermal noise undefined deep in triode, which a test of its own covers.
GRIDS = {
    device: Grid((kit.DEVICES[device]["min_l"], 2.0), steps(0, 1.8, 0.1), steps(0.2, 1.8, 0.4))
    for device in THIN
} | {
    device: Grid((kit.DEVICES[device]["min_l"], 2.0), steps(0, 5.0, 0.25), steps(2.0, 5.0, 1.0))
    for device in THICK
}

# A drain voltage on each grid that keeps the transistor saturated at the biases used below
SATURATED = {"nfet_01v8": 1.4, "pfet_01v8": 1.4, "nfet_g5v0d10v5": 3.0, "pfet_g5v0d10v5": 3.0}
LONG = 2.0
ROOM = 27
PROGRESS = re.compile(r"siksize lut: (\d+) of (\d+) runs done, (\d+) left, (\d+) failed")


class Recorder(list):
    """Prints each progress line and keeps it."""

    def __call__(self, line):
        print(line)
        self.append(line)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cache = tmp_path_factory.mktemp("lut") / "cache"
    progress = Recorder()
    started = time.monotonic()
    print(f"build: tt tables of {', '.join(DEVICES)}, ss and ff of {', '.join(THIN)}, in {cache}")
    lut.sweep(DEVICES, ["tt"], WORKERS, cache, GRIDS, progress=progress)
    lut.sweep(THIN, ["ss", "ff"], WORKERS, cache, GRIDS, progress=progress)
    print(f"  built in {time.monotonic() - started:.1f} s")
    return types.SimpleNamespace(cache=cache, progress=progress)


def table(built, device, corner="tt"):
    return Table.of(device, corner, built.cache, grids=GRIDS)


def copied_cache(built, folder):
    cache = folder / "cache"
    shutil.copytree(built.cache, cache)
    return cache


def sign_of(device):
    return -1 if device.startswith("pfet") else 1


def minimum_length(device):
    return kit.DEVICES[device]["min_l"]


def strong_inversion_vgs(table, length, vds):
    """The grid VGS whose gm/ID is nearest 5 /V."""
    voltages = table.axes["vgs"]
    return float(min(voltages, key=lambda vgs: abs(table.at("gm_id", ROOM, length, vds, vgs=vgs) - 5)))


def weak_inversion_vgs(table, length, vds):
    """The grid VGS nearest 0.2 V below the threshold, about five times nVt down in weak inversion."""
    voltages = table.axes["vgs"]
    return float(min(voltages, key=lambda vgs: abs(vgs - (table.at("vth", ROOM, length, vds, vgs=vgs) - 0.2))))


def transistor_netlist(folder, device, length):
    netlist = folder / "transistor.sp"
    netlist.write_text(f"* one {device}\nXM1 D G 0 0 {kit.model_name(device)} W={lut.WIDTH_UM:g} L={length:g} nf=1\n")
    return netlist


# gm against a second simulation

def finite_difference_gm(folder, device, length, vds, vgs, step=0.01):
    """gm from the drain currents of two operating points, VGS - step and VGS + step."""
    sign = sign_of(device)
    deck = folder / "gm.sp"
    deck.write_text(
        "gm by finite difference\n"
        f"VD D 0 {sign * vds:g}\n"
        f"VG G 0 {sign * (vgs - step):g}\n"
        ".control\n"
        "op\n"
        "let id_low = abs(i(VD))\n"
        'echo "id_low = $&id_low"\n'
        f"alter VG dc = {sign * (vgs + step):g}\n"
        "op\n"
        "let id_high = abs(i(VD))\n"
        'echo "id_high = $&id_high"\n'
        ".endc\n"
        ".end\n"
    )
    found = spice.run_deck(deck, transistor_netlist(folder, device, length), folder / "run", process="tt", temp=ROOM,
                           expect=["id_low", "id_high"])
    return (found["id_high"] - found["id_low"]) / (2 * step)


@pytest.mark.parametrize("device", DEVICES)
def test_gm_matches_a_second_simulation(built, device, tmp_path):
    lookup = table(built, device)
    length, vds = minimum_length(device), SATURATED[device]
    vgs = strong_inversion_vgs(lookup, length, vds)
    gm_id = lookup.at("gm_id", ROOM, length, vds, vgs=vgs)
    stored = gm_id * lookup.at("id_w", ROOM, length, vds, vgs=vgs) * lut.WIDTH_UM
    measured = finite_difference_gm(tmp_path, device, length, vds, vgs)
    print(f"{device} L={length:g} VDS={vds:g} VGS={vgs:g}: gm table {stored:.5g} S, "
          f"finite difference {measured:.5g} S, {100 * (stored / measured - 1):+.2f} %")
    assert gm_id < 10, "the point must be in strong inversion"
    assert vgs - lookup.at("vth", ROOM, length, vds, vgs=vgs) < vds, "the point must be in saturation"
    assert stored == pytest.approx(measured, rel=0.03)


# Thermal noise

def weak_inversion_density(gm_id, id_w, temp):
    """4kT*gamma*gm per um, with the gamma = 1/(2 Vt gm/ID) of weak inversion, which makes it 2qID."""
    kelvin = temp + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    gamma = 1 / (2 * thermal_voltage * gm_id)
    return 4 * BOLTZMANN * kelvin * gamma * gm_id * id_w


def shot_noise_error(sth_w, gm_id, id_w, temp):
    return sth_w / weak_inversion_density(gm_id, id_w, temp) - 1


def is_shot_noise(sth_w, gm_id, id_w, temp):
    return abs(shot_noise_error(sth_w, gm_id, id_w, temp)) <= 0.30


def weak_inversion_point(built, device):
    lookup = table(built, device)
    vds = SATURATED[device]
    vgs = weak_inversion_vgs(lookup, LONG, vds)
    figures = {name: lookup.at(name, ROOM, LONG, vds, vgs=vgs) for name in ("sth_w", "gm_id", "id_w", "vth")}
    return vds, vgs, figures


# The kit's noise model (tnoimod=1) departs from shot noise in weak inversion, 0.2 V below the threshold at L = 2 um
SHOT_NOISE_MISS = ("siksize:miss:lut_shot_noise the kit's channel noise in weak inversion is not 2qID within 30 %: "
                   "{ratio} at the chosen point; the stored figure equals a separate .noise run of the same channel term")
WEAK_INVERSION_MISSES = {
    "nfet_01v8": "1.94 x 2qID",
    "pfet_01v8": "0.46 x 2qID",
    "nfet_g5v0d10v5": "0.60 x 2qID",
    "pfet_g5v0d10v5": "0.43 x 2qID",
}


@pytest.mark.parametrize("device", [
    pytest.param(device, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                 reason=SHOT_NOISE_MISS.format(ratio=WEAK_INVERSION_MISSES[device])))
    if device in WEAK_INVERSION_MISSES else device
    for device in DEVICES
])
def test_weak_inversion_thermal_noise_is_shot_noise(built, device):
    vds, vgs, figures = weak_inversion_point(built, device)
    expected = weak_inversion_density(figures["gm_id"], figures["id_w"], ROOM)
    print(f"{device} L={LONG:g} VDS={vds:g} VGS={vgs:g} (VTH {figures['vth']:.3f} V, gm/ID {figures['gm_id']:.2f} /V): "
          f"sth_w {figures['sth_w']:.4g}, 4kT gamma gm per um {expected:.4g} A2/Hz/um, "
          f"{100 * shot_noise_error(figures['sth_w'], figures['gm_id'], figures['id_w'], ROOM):+.1f} %")
    assert is_shot_noise(figures["sth_w"], figures["gm_id"], figures["id_w"], ROOM)


@pytest.mark.parametrize("device", DEVICES)
def test_shot_noise_comparison_catches_unit_errors(built, device):
    vds, vgs, figures = weak_inversion_point(built, device)
    gm_id, id_w = figures["gm_id"], figures["id_w"]
    shot = 2 * CHARGE * id_w

    # Check the comparison on exact shot noise, then on its unit errors
    cases = {
        "2qID": (shot, True),
        "2qID doubled": (2 * shot, False),
        "2qID as A/sqrt(Hz)": (math.sqrt(shot), False),
    }
    for name, (value, passes) in cases.items():
        error = shot_noise_error(value, gm_id, id_w, ROOM)
        print(f"{device} VGS={vgs:g}: {name} {value:.4g}, {100 * error:+.3g} %, {'passes' if passes else 'fails'}")
        assert is_shot_noise(value, gm_id, id_w, ROOM) == passes


@pytest.mark.parametrize("device", DEVICES)
def test_strong_inversion_gamma_is_recorded(built, device):
    lookup = table(built, device)
    vds = SATURATED[device]
    vgs = strong_inversion_vgs(lookup, LONG, vds)
    sth_w, gm_id, id_w = (lookup.at(name, ROOM, LONG, vds, vgs=vgs) for name in ("sth_w", "gm_id", "id_w"))
    gamma = sth_w / (4 * BOLTZMANN * (ROOM + 273.15) * gm_id * id_w)
    print(f"{device} L={LONG:g} VDS={vds:g} VGS={vgs:g} (gm/ID {gm_id:.2f} /V): gamma {gamma:.3f}")
    assert math.isfinite(gamma)
    assert 0.3 <= gamma <= 5


def noise_densities(folder, device, length, vds, vgs):
    """The channel's white and 1 Hz flicker densities of the drain current, from a separate .noise run."""
    sign = sign_of(device)
    inner = f"onoise.m.xm1.m{kit.model_name(device)}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    deck.write_text(
        "channel noise\n"
        f"VD D 0 {sign * vds:g} ac 0\n"
        f"VG G 0 {sign * vgs:g} ac 1\n"
        "HSENSE SENSE 0 VD 1\n"
        ".control\n"
        "noise v(SENSE) VG dec 1 1 10 1\n"
        "setplot noise1\n"
        f"let white = {inner}.id[0]^2\n"
        f"let flicker = {inner}.1overf[0]^2\n"
        'echo "white = $&white"\n'
        'echo "flicker = $&flicker"\n'
        ".endc\n"
        ".end\n"
    )
    found = spice.run_deck(deck, transistor_netlist(folder, device, length), folder / "run", process="tt", temp=ROOM,
                           expect=["white", "flicker"])
    return found["white"], found["flicker"]


def density_error(stored, measured):
    if stored == measured:
        return 0.0
    return (stored - measured) / measured if measured else math.inf


@pytest.mark.parametrize("device", DEVICES)
def test_noise_matches_a_second_simulation(built, device, tmp_path):
    lookup = table(built, device)
    vds = SATURATED[device]
    points = {"weak": weak_inversion_vgs(lookup, LONG, vds), "strong": strong_inversion_vgs(lookup, LONG, vds)}
    for name, vgs in points.items():
        white, flicker = noise_densities(tmp_path / name, device, LONG, vds, vgs)
        measured = {"sth_w": white / lut.WIDTH_UM, "sfl_w": flicker / lut.WIDTH_UM}
        for quantity, value in measured.items():
            stored = lookup.at(quantity, ROOM, LONG, vds, vgs=vgs)
            print(f"{device} {name} VGS={vgs:g}: {quantity} table {stored:.4g}, separate run {value:.4g} A2/Hz/um")
            assert abs(density_error(stored, value)) <= 0.03

        # Check that unit errors of the thermal density fail the same comparison
        stored = lookup.at("sth_w", ROOM, LONG, vds, vgs=vgs)
        for wrong in (2 * stored, math.sqrt(stored), stored / 2):
            assert abs(density_error(wrong, measured["sth_w"])) > 0.03


# Corners

@pytest.mark.parametrize("device", THIN)
def test_slow_corner_conducts_less_than_fast(built, device):
    length, vds, vgs = minimum_length(device), SATURATED[device], 1.2
    slow = table(built, device, "ss").at("id_w", ROOM, length, vds, vgs=vgs)
    fast = table(built, device, "ff").at("id_w", ROOM, length, vds, vgs=vgs)
    print(f"{device} L={length:g} VDS={vds:g} VGS={vgs:g}: ID per um ss {slow:.4g} A, ff {fast:.4g} A")
    assert slow < fast


# Look-up

AXES = ("temp", "length", "vds", "vgs")


def middle_point(lookup):
    """A point inside every axis, as at() takes it."""
    axes = lookup.axes
    return {
        "temp": float(axes["temp"][1]),
        "length": float(math.sqrt(axes["length"][0] * axes["length"][-1])),
        "vds": float(axes["vds"][len(axes["vds"]) // 2]),
        "vgs": float(axes["vgs"][len(axes["vgs"]) // 2]),
    }


def at(lookup, quantity, point):
    return lookup.at(quantity, point["temp"], point["length"], point["vds"], vgs=point["vgs"])


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("axis", AXES)
def test_lookup_takes_the_edges_and_refuses_beyond(built, device, axis):
    lookup = table(built, device)
    values = lookup.axes[axis]
    edges = {
        "low": (float(values[0]), float(values[0] - 0.01 * (values[1] - values[0]))),
        "high": (float(values[-1]), float(values[-1] + 0.01 * (values[-1] - values[-2]))),
    }
    for side, (edge, beyond) in edges.items():
        point = middle_point(lookup) | {axis: edge}
        print(f"{device} {axis} {side} edge {edge:g}: id_w {at(lookup, 'id_w', point):.4g}; {beyond:g} refused")
        with pytest.raises(LutError, match=f"{axis} = .* is outside the table"):
            at(lookup, "id_w", point | {axis: beyond})


@pytest.mark.parametrize("axis", AXES)
def test_half_way_lies_between_the_nodes(built, axis):
    lookup = table(built, "nfet_01v8")
    values = lookup.axes[axis]
    low, high = float(values[0]), float(values[1])
    half = math.sqrt(low * high) if axis == "length" else (low + high) / 2
    point = middle_point(lookup)
    for quantity in ("id_w", "gm_id", "cgg_w", "sth_w"):
        ends = sorted(at(lookup, quantity, point | {axis: value}) for value in (low, high))
        middle = at(lookup, quantity, point | {axis: half})
        print(f"{axis} {half:g} between {low:g} and {high:g}: "
              f"{quantity} {ends[0]:.4g} <= {middle:.4g} <= {ends[1]:.4g}")
        assert ends[0] <= middle <= ends[1]


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_g5v0d10v5"])
def test_direct_interpolation_equals_scipys(built, device):
    from scipy.interpolate import RegularGridInterpolator

    lookup = table(built, device)
    axes = (lookup.axes["temp"], np.log(lookup.axes["length"]), lookup.axes["vds"], lookup.axes["vgs"])
    generator = np.random.default_rng(7)
    points = [tuple(float(generator.uniform(axis[0], axis[-1])) for axis in axes) for _ in range(200)]
    points.append(tuple(float(axis[-1]) for axis in axes))
    points.append(tuple(float(axis[0]) for axis in axes))
    for quantity in ("id_w", "gm_id", "cgg_w", "vth"):
        reference = RegularGridInterpolator(axes, lookup.data[quantity], method="linear", bounds_error=True)
        for point in points:
            assert lookup.linear(quantity, point) == pytest.approx(reference(point).item(), rel=1e-12, abs=1e-300)
    print(f"{device}: {len(points)} points of four quantities equal scipy's interpolation")


def gm_id_curve(lookup, point):
    return [at(lookup, "gm_id", point | {"vgs": float(vgs)}) for vgs in lookup.axes["vgs"]]


@pytest.mark.parametrize("device", DEVICES)
def test_lookup_by_gm_id_refuses_outside_the_curve(built, device):
    lookup = table(built, device)
    point = middle_point(lookup)
    curve = gm_id_curve(lookup, point)
    peak, lowest = max(curve), curve[-1]
    place = (point["temp"], point["length"], point["vds"])
    print(f"{device}: gm/ID from {lowest:.3f} to {peak:.3f} /V")
    for gm_id in (peak, lowest):
        lookup.at("id_w", *place, gm_id=gm_id)
    for gm_id in (peak * 1.01, lowest * 0.99, float("nan")):
        with pytest.raises(LutError, match="gm/ID = .* is outside the table"):
            lookup.at("id_w", *place, gm_id=gm_id)


@pytest.mark.parametrize("device", DEVICES)
def test_lookup_by_gm_id_round_trip(built, device):
    lookup = table(built, device)
    point = middle_point(lookup)
    curve = gm_id_curve(lookup, point)
    place = (point["temp"], point["length"], point["vds"])
    for share in (0.1, 0.3, 0.5, 0.7, 0.9):
        wanted = curve[-1] + share * (max(curve) - curve[-1])
        vgs = lookup.vgs_at(*place, wanted)
        found = lookup.at("gm_id", *place, vgs=vgs)
        print(f"{device}: gm/ID {wanted:.3f} /V at VGS {vgs:.4f} V gives {found:.3f} /V")
        assert found == pytest.approx(wanted, rel=0.01)
        assert lookup.at("id_w", *place, gm_id=wanted) == pytest.approx(lookup.at("id_w", *place, vgs=vgs), rel=1e-9)


def test_lookup_by_gm_id_takes_the_strong_inversion_side(built):
    lookup = table(built, "pfet_01v8")
    place = (ROOM, minimum_length("pfet_01v8"), 1.0)
    voltages = lookup.axes["vgs"]
    curve = [lookup.at("gm_id", *place, vgs=float(vgs)) for vgs in voltages]
    print("pfet_01v8 gm/ID: " + ", ".join(f"{vgs:g} V {ratio:.2f}" for vgs, ratio in zip(voltages, curve)))
    wanted = 15.0
    vgs = lookup.vgs_at(*place, wanted)
    above = [ratio for voltage, ratio in zip(voltages, curve) if voltage > vgs]
    print(f"gm/ID {wanted} /V at VGS {vgs:.3f} V; highest gm/ID above it {max(above):.2f} /V")
    assert max(above) <= wanted


def test_lookup_needs_exactly_one_of_vgs_and_gm_id(built):
    lookup = table(built, "nfet_01v8")
    point = middle_point(lookup)
    place = (point["temp"], point["length"], point["vds"])
    with pytest.raises(LutError, match="exactly one"):
        lookup.at("id_w", *place)
    with pytest.raises(LutError, match="exactly one"):
        lookup.at("id_w", *place, vgs=point["vgs"], gm_id=10.0)


def test_lookup_of_an_unknown_quantity_fails(built):
    lookup = table(built, "nfet_01v8")
    with pytest.raises(LutError, match="unknown quantity 'gm'"):
        at(lookup, "gm", middle_point(lookup))


def test_missing_table_fails_naming_the_file(tmp_path):
    path = lut.table_path("nfet_01v8", "tt", tmp_path)
    with pytest.raises(LutError, match=re.escape(str(path))):
        Table.of("nfet_01v8", "tt", tmp_path)
    with pytest.raises(LutError, match=re.escape(str(tmp_path / "none.npz"))):
        Table(tmp_path / "none.npz")


def garbled_tables(source, folder):
    """Copies of a good table, each spoiled in one way."""
    with np.load(source) as stored:
        arrays = {name: stored[name] for name in stored.files}
    written = {}

    # Write random bytes
    path = folder / "random.npz"
    path.write_bytes(np.random.default_rng(1).bytes(4096))
    written["random bytes"] = path

    # Drop one array
    path = folder / "missing.npz"
    np.savez(path, **{name: values for name, values in arrays.items() if name != "sth_w"})
    written["no sth_w"] = path

    # Put a NaN in one value
    spoiled = arrays["id_w"].copy()
    spoiled[1, 0, 2, 5] = np.nan
    path = folder / "nan.npz"
    np.savez(path, **(arrays | {"id_w": spoiled}))
    written["a NaN in id_w"] = path
    return written


def test_garbled_table_fails(built, tmp_path):
    source = lut.table_path("nfet_01v8", "tt", built.cache)
    Table(source)
    for name, path in garbled_tables(source, tmp_path).items():
        print(f"open a table with {name}")
        with pytest.raises(LutError, match=re.escape(str(path))):
            Table(path)


def test_truncated_table_fails(built, tmp_path):
    source = lut.table_path("nfet_01v8", "tt", built.cache)
    path = tmp_path / "short.npz"
    path.write_bytes(source.read_bytes()[:2000])
    print(f"open {path}, the first 2000 of {source.stat().st_size} bytes of a table")
    with pytest.raises(LutError, match=re.escape(str(path))):
        Table(path)


# Stale tables

def rewrite(path, about=None, **arrays):
    """Store a table again with some of its record or arrays replaced."""
    with np.load(path) as stored:
        data = {name: stored[name] for name in stored.files}
    data["about"] = np.array(json.dumps(json.loads(str(data["about"])) | (about or {})))
    np.savez(path, **(data | arrays))


def table_times(cache):
    return {path: path.stat().st_mtime_ns for path in (Path(cache) / "tables").rglob("*.npz")}


def test_table_of_another_version_is_refused_and_rebuilt(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    path = lut.table_path("nfet_01v8", "tt", cache)
    rewrite(path, about={"version": lut.TABLE_VERSION - 1})
    with pytest.raises(StaleTable, match=f"version {lut.TABLE_VERSION - 1}, not {lut.TABLE_VERSION}") as refusal:
        Table.of("nfet_01v8", "tt", cache, grids=GRIDS)
    print(f"refused: {refusal.value}")

    progress = Recorder()
    tables = lut.ensure(["nfet_01v8"], ["tt"], WORKERS, cache, GRIDS, progress=progress)
    assert any(line.startswith("siksize lut: building nfet_01v8 at tt: ") and "version" in line for line in progress)
    assert "siksize lut: 6 runs, 6 already done, 0 to run on 4 workers" in progress
    assert tables[("nfet_01v8", "tt")].about["version"] == lut.TABLE_VERSION
    assert Table.of("nfet_01v8", "tt", cache, grids=GRIDS).about["version"] == lut.TABLE_VERSION


@pytest.mark.parametrize("axis", AXES)
def test_table_with_another_axis_is_refused_and_rebuilt(built, tmp_path, axis):
    cache = copied_cache(built, tmp_path)
    path = lut.table_path("pfet_01v8", "tt", cache)

    # Move the last node of one axis a little outward
    with np.load(path) as stored:
        values = stored[axis].copy()
    values[-1] += 0.5 * (values[-1] - values[-2])
    rewrite(path, **{axis: values})
    with pytest.raises(StaleTable, match=f"its {axis} axis runs") as refusal:
        Table.of("pfet_01v8", "tt", cache, grids=GRIDS)
    print(f"refused: {refusal.value}")

    progress = Recorder()
    tables = lut.ensure(["pfet_01v8"], ["tt"], WORKERS, cache, GRIDS, progress=progress)
    assert any(line.startswith("siksize lut: building pfet_01v8 at tt: ") for line in progress)
    assert tables[("pfet_01v8", "tt")].stale(GRIDS["pfet_01v8"]) == ""


def test_changed_grid_reruns_only_its_device(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    grid = GRIDS["nfet_01v8"]
    grids = GRIDS | {"nfet_01v8": Grid(grid.lengths, grid.vgs, steps(0.2, 2.2, 0.4))}
    with pytest.raises(StaleTable, match=r"its vds axis runs 0.2 to 1.8 in 5 points, not 0.2 to 2.2 in 6"):
        Table.of("nfet_01v8", "tt", cache, grids=grids)

    # Rebuild under the wider grid; the pfet's table must stay as it was
    kept = lut.table_path("pfet_01v8", "tt", cache)
    before = kept.stat().st_mtime_ns
    progress = Recorder()
    tables = lut.ensure(THIN, ["tt"], WORKERS, cache, grids, progress=progress)
    assert "siksize lut: 6 runs, 0 already done, 6 to run on 4 workers" in progress
    assert len([line for line in progress if line.startswith("siksize lut: building")]) == 1
    assert kept.stat().st_mtime_ns == before
    rebuilt = tables[("nfet_01v8", "tt")]
    print(f"rebuilt nfet_01v8 tt: vds {rebuilt.axes['vds'].tolist()}")
    assert rebuilt.axes["vds"][-1] == pytest.approx(2.2)
    assert rebuilt.at("id_w", ROOM, LONG, 2.2, vgs=1.0) > 0


def test_missing_table_is_built_by_ensure(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    removed = lut.table_path("pfet_01v8", "ss", cache)
    removed.unlink()
    others = {path: stamp for path, stamp in table_times(cache).items()}
    with pytest.raises(LutError, match="no table at"):
        Table.of("pfet_01v8", "ss", cache, grids=GRIDS)

    progress = Recorder()
    tables = lut.ensure(THIN, ["ss", "ff"], WORKERS, cache, GRIDS, progress=progress)
    assert [line for line in progress if line.startswith("siksize lut: building")] == [
        f"siksize lut: building pfet_01v8 at ss: no table at {removed}; run siksize lut first"]
    assert removed.is_file() and sorted(tables) == sorted((device, corner) for device in THIN for corner in ("ss", "ff"))
    assert {path: stamp for path, stamp in table_times(cache).items() if path != removed} == others


def test_ensure_leaves_current_tables_alone(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    before = table_times(cache)
    progress = Recorder()
    tables = lut.ensure(DEVICES, ["tt"], WORKERS, cache, GRIDS, progress=progress)
    print(f"{len(tables)} tables current, {len(progress)} lines printed")
    assert len(tables) == 4 and not progress
    assert table_times(cache) == before


def test_version_change_reruns_the_runs(built, monkeypatch):
    runs = lut.plan_runs(["nfet_01v8"], ["tt"], built.cache, GRIDS)
    assert all(lut.finished(run) for run in runs)
    monkeypatch.setattr(lut, "TABLE_VERSION", lut.TABLE_VERSION + 1)
    runs = lut.plan_runs(["nfet_01v8"], ["tt"], built.cache, GRIDS)
    print(f"version {lut.TABLE_VERSION}: {sum(map(lut.finished, runs))} of {len(runs)} runs count as done")
    assert not any(lut.finished(run) for run in runs)


def test_table_of_a_device_without_a_grid_fails(built):
    with pytest.raises(LutError, match="no grid for pfet_01v8"):
        Table.of("pfet_01v8", "tt", built.cache, grids={"nfet_01v8": GRIDS["nfet_01v8"]})


def test_ensure_waits_for_the_lock(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    lut.table_path("nfet_01v8", "tt", cache).unlink()
    progress = Recorder()
    outcome = {}

    def build():
        outcome["tables"] = lut.ensure(["nfet_01v8"], ["tt"], WORKERS, cache, GRIDS, progress=progress)

    # Hold the lock as another build would, and release it once ensure reports that it waits
    with open(cache / "lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        worker = threading.Thread(target=build)
        worker.start()
        deadline = time.monotonic() + 30
        while f"siksize lut: waiting for another build in {cache}" not in progress and time.monotonic() < deadline:
            time.sleep(0.05)
        assert f"siksize lut: waiting for another build in {cache}" in progress
        assert not lut.table_path("nfet_01v8", "tt", cache).exists()
    worker.join(60)
    assert ("nfet_01v8", "tt") in outcome["tables"]


# Runs

def result_times(cache):
    return {path: path.stat().st_mtime_ns for path in Path(cache).rglob("result.npz")}


def test_first_build_reported_its_progress(built):
    counts = [PROGRESS.search(line) for line in built.progress]
    counts = [match for match in counts if match]
    assert counts, "the sweep printed no progress line"
    last = counts[-1]
    print(f"last progress line: {last[0]}")
    assert last[1] == last[2] and last[3] == "0" and last[4] == "0"


def test_rerun_runs_nothing(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    before = result_times(cache)
    progress = Recorder()
    lut.sweep(DEVICES, ["tt"], WORKERS, cache, GRIDS, progress=progress)
    lut.sweep(THIN, ["ss", "ff"], WORKERS, cache, GRIDS, progress=progress)
    assert progress.count("siksize lut: 24 runs, 24 already done, 0 to run on 4 workers") == 2
    assert not [line for line in progress if PROGRESS.search(line)]
    assert result_times(cache) == before


def test_removed_result_reruns_only_that_one(built, tmp_path):
    cache = copied_cache(built, tmp_path)
    removed = next(run.result for run in lut.plan_runs(["pfet_01v8"], ["ss"], cache, GRIDS) if run.temp == ROOM)
    removed.unlink()
    before = result_times(cache)
    progress = Recorder()
    lut.sweep(THIN, ["ss", "ff"], WORKERS, cache, GRIDS, progress=progress)
    assert "siksize lut: 24 runs, 23 already done, 1 to run on 4 workers" in progress
    assert "siksize lut: 1 of 1 runs done, 0 left, 0 failed" in progress
    assert removed.is_file()
    after = result_times(cache)
    assert {path: stamp for path, stamp in after.items() if path != removed} == before


def test_failed_run_is_reported_and_the_others_kept(built, tmp_path):
    cache = copied_cache(built, tmp_path)

    # Add a length below the kit's bins, which ngspice can't find a model for
    grid = GRIDS["nfet_01v8"]
    grids = GRIDS | {"nfet_01v8": Grid((0.1,) + grid.lengths, grid.vgs, grid.vds)}
    runs = lut.plan_runs(["nfet_01v8"], ["tt"], cache, grids)
    before = result_times(cache)
    progress = Recorder()
    failures = lut.run_all(runs, WORKERS, progress)
    assert "siksize lut: 9 runs, 6 already done, 3 to run on 4 workers" in progress
    assert "siksize lut: 3 of 3 runs done, 0 left, 3 failed" in progress
    assert sorted(name for name, _ in failures) == sorted(run.name for run in runs if run.length == 0.1)
    for run in runs:
        if run.length == 0.1:
            message = dict(failures)[run.name]
            deck, log = run.folder / "run.sp", run.folder / "run.log"
            assert f"deck {deck}" in message and f"log {log}" in message
            assert deck.is_file() and log.is_file()
            assert not run.result.exists()
    assert result_times(cache) == before

    # Check that the sweep raises after the same failures
    table_before = lut.table_path("nfet_01v8", "tt", cache).stat().st_mtime_ns
    with pytest.raises(LutError, match=r"3 of 9 runs failed, the first: nfet_01v8 tt .* C L=0.1 um: .*deck .*log "):
        lut.sweep(["nfet_01v8"], ["tt"], WORKERS, cache, grids, progress=Recorder())
    assert result_times(cache) == before
    assert lut.table_path("nfet_01v8", "tt", cache).stat().st_mtime_ns == table_before


def test_run_without_any_thermal_noise_fails(tmp_path):
    # Print nan for the thermal density at every point, as a broken noise run would
    run = lut.plan_runs(["nfet_01v8"], ["tt"], tmp_path / "cache", GRIDS)[0]
    old = 'echo "gate $vd $vg $&gm $&thermal $&flicker"'
    assert old in run.text
    broken = dataclasses.replace(run, text=run.text.replace(old, 'echo "gate $vd $vg $&gm nan $&flicker"'))
    name, message = lut.execute(broken)
    print(f"{name}: {message}")
    assert message and "no grid point has a thermal noise density" in message
    assert not broken.result.exists()


def test_noise_the_kit_leaves_undefined_is_refused_at_look_up(tmp_path):
    # The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which ngspice prints as nan
    grids = {"nfet_g5v0d10v5": Grid((0.5, 2.0), (3.0, 4.0, 5.0), (0.5, 1.0))}
    progress = Recorder()
    paths = lut.sweep(["nfet_g5v0d10v5"], ["tt"], WORKERS, tmp_path / "cache", grids, progress=progress)
    assert any("the kit's model gives no thermal noise at" in line for line in progress)
    lookup = Table(paths[0])
    undefined = np.argwhere(np.isnan(lookup.data["sth_w"]))
    print(f"{len(undefined)} of {lookup.data['sth_w'].size} points of {paths[0].name} have no thermal density")
    assert len(undefined) > 0
    temp, length, vds, vgs = (float(lookup.axes[name][index])
                              for name, index in zip(("temp", "length", "vds", "vgs"), undefined[0]))
    print(f"look up at {temp:g} C, L {length:g} um, VDS {vds:g} V, VGS {vgs:g} V")
    with pytest.raises(LutError, match="no valid sth_w"):
        lookup.at("sth_w", temp, length, vds, vgs=vgs)
    assert lookup.at("id_w", temp, length, vds, vgs=vgs) > 0


# Kit

def test_model_header_of_an_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'typical'"):
        kit.model_header("typical")


def test_model_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.model_header("tt")


def test_model_header_of_an_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.model_header("tt", kit="nokit")


@pytest.mark.parametrize("devices, corners, kit_name, error, message", [
    (["nfet_01v8", "nfet_3v3"], ["tt"], "sky130", LutError, "unknown device nfet_3v3"),
    (["nfet_01v8"], ["tt", "typical"], "sky130", LutError, "unknown corner typical"),
    ([], ["tt"], "sky130", LutError, "name at least one device"),
    (["nfet_01v8"], ["tt"], "nokit", kit.KitError, "unknown kit 'nokit'"),
])
def test_sweep_refuses_before_writing(tmp_path, devices, corners, kit_name, error, message):
    cache = tmp_path / "cache"
    with pytest.raises(error, match=message):
        lut.sweep(devices, corners, WORKERS, cache, GRIDS, kit_name=kit_name, progress=Recorder())
    print(f"{devices} {corners} {kit_name}: refused, {cache} not made")
    assert not cache.exists()


def test_sweep_without_pdk_root_refuses_before_writing(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    cache = tmp_path / "cache"
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        lut.sweep(["nfet_01v8"], ["tt"], WORKERS, cache, GRIDS, progress=Recorder())
    assert not cache.exists()


# Cache folder

@pytest.mark.parametrize("settings, expected", [
    ({"SIKSIZE_CACHE": "/data/lut", "XDG_CACHE_HOME": "/data/xdg", "HOME": "/data/home"}, "/data/lut"),
    ({"SIKSIZE_CACHE": "", "XDG_CACHE_HOME": "/data/xdg", "HOME": "/data/home"}, "/data/xdg/siksize"),
    ({"XDG_CACHE_HOME": "/data/xdg", "HOME": "/data/home"}, "/data/xdg/siksize"),
    ({"HOME": "/data/home"}, "/data/home/.cache/siksize"),
])
def test_cache_folder_follows_the_environment(monkeypatch, settings, expected):
    for name in ("SIKSIZE_CACHE", "XDG_CACHE_HOME", "HOME"):
        monkeypatch.delenv(name, raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    print(f"{settings}: {lut.cache_folder()}")
    assert lut.cache_folder() == Path(expected)
    assert lut.table_path("nfet_01v8", "tt") == Path(expected) / "tables" / "sky130" / "nfet_01v8" / "tt.npz"


def test_cache_folder_without_any_setting_fails(monkeypatch):
    for name in ("SIKSIZE_CACHE", "XDG_CACHE_HOME", "HOME"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(LutError, match="no cache folder"):
        lut.cache_folder()
