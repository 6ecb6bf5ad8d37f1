"""Layouts of the sense latch and the level shifter"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import kit
from ..config import ConfigError, chosen_cells, load_variant
from .devices import SizingError, devices, load_sizing, ports
from .place import Floorplan, PlacementError, Rail, Row, Unit, cell_shape

CELL = "sense_latch"
SHIFTER = "level_shifter"
MAGIC_MINUTES = 5

# Nets drawn by each wire group
LATCH_NETS = ("LEFT", "RIGHT", "FOOT")
CLOCK_NETS = ("CLK", "CLKN", "CLKB")
OUTPUT_NETS = ("Q", "QB")
SUPPLY_NETS = ("VDD", "VSS")
MIRROR_PAIRS = {"LEFT": "RIGHT", "Q": "QB"}
SHIFTER_NETS = ("A", "AB", "AT", "X", "XB", "Y", "VDD", "VSS", "VDDIO")

# Rail of each device's body
LATCH_BODIES = {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}
SHIFTER_BODIES = {"nfet_01v8": "VSS", "pfet_01v8": "VDD", "nfet_g5v0d10v5": "VSS", "pfet_g5v0d10v5": "VDDIO"}


class LayoutError(Exception):
    pass


def cell_name(device, cell=CELL):
    return f"{cell}_{device.model}_w{device.w:.3f}_l{device.l:.3f}".replace(".", "p")


# Transistors from Magic

def magic_script(cells):
    lines = []
    for name, (model, w, l) in cells.items():
        lines += [
            f"load {name} -silent",
            f"set p [sky130::sky130_fd_pr__{model}_defaults]",
            f"dict set p w {w:.3f}",
            f"dict set p l {l:.3f}",
            "dict set p nf 1",
            "dict set p m 1",
            "dict set p guard 0",
            "dict set p topc 1",
            "dict set p botc 0",
            f"sky130::sky130_fd_pr__{model}_draw $p",
            f"save {name}",
            f"gds write {name}.gds",
        ]
    lines += ['puts "TRANSISTORS DRAWN"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def draw_transistors(cells, folder):
    """Draw each transistor cell with the kit's generator in one Magic run; returns {cell: GDS path}."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH; install Magic 8.3 to draw the transistors")
    folder.mkdir(parents=True, exist_ok=True)

    # Remove old cells, which Magic would load instead of drawing anew
    for old in [*folder.glob("*.mag"), *folder.glob("*.gds")]:
        old.unlink()

    script = folder / "script.tcl"
    script.write_text(magic_script(cells))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    # Magic 8.3 crashes at start when HOME is unset, as it can be under CI
    environment = dict(os.environ)
    environment.setdefault("HOME", str(folder.resolve()))
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                             env=environment, timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic took more than {MAGIC_MINUTES} minutes; see {folder}") from None
    log = folder / "magic.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "TRANSISTORS DRAWN" not in run.stdout:
        raise LayoutError(f"magic failed (exit {run.returncode}); see {log}")
    paths = {name: folder / f"{name}.gds" for name in cells}
    missing = [name for name, path in paths.items() if not path.is_file()]
    if missing:
        raise LayoutError(f"magic wrote no GDS for {', '.join(missing)}; see {log}")
    return paths


# Rows

def units_of(device, cell=CELL):
    return [Unit(f"{device.name}.{index}", cell_name(device, cell), device.pins) for index in range(device.m)]


def matched(left, right, rail):
    """The rows of a matched pair, bottom up, each a dummy, one unit of either device and a dummy: A B, then B A,
    and so on. Two rows make a cross-quad."""
    if left.m != right.m:
        raise PlacementError(f"{left.name} and {right.name} are matched, so they need the same m, not {left.m} and {right.m}")
    if left.m % 2:
        raise PlacementError(f"{left.name} and {right.name} have m = {left.m}; their common-centroid rows need an even m")
    pool = {left.name: units_of(left), right.name: units_of(right)}

    # Give every dummy the wider device's cell, so that both ends of a row stay alike
    cell = cell_name(max((left, right), key=lambda device: device.w))
    tied = {"D": rail, "G": rail, "S": rail, "B": rail}
    rows = []
    for index in range(left.m):
        first, second = (left, right) if index % 2 == 0 else (right, left)
        rows.append([Unit(f"{left.name}.dummy{index}_left", cell, tied, dummy=True),
                     pool[first.name].pop(0), pool[second.name].pop(0),
                     Unit(f"{left.name}.dummy{index}_right", cell, tied, dummy=True)])
    return rows


def single(*found, cell=CELL):
    return [unit for device in found for unit in units_of(device, cell)]


def pair_rows(name, left, right, rail):
    """The matched rows with their gates turned up, down, up and so on, so that rows face in pairs."""
    return [Row(f"{name}{index}", "down" if index % 2 else "up", [units])
            for index, units in enumerate(matched(left, right, rail))]


def latch_rows(named):
    """Every row is centred on the axis, from the ground rail up."""
    def group(*names):
        return single(*(named[name] for name in names))

    return [
        *pair_rows("pair_nfet", named["MNL"], named["MNR"], "VSS"),
        Row("foot", "up", [group("MF")]),
        Row("clock_nfet", "up", [group("MONQ"), group("MCN1", "MCN2"), group("MONQB")], spread=True),
        Row("clock_pfet", "down", [group("MOPQ"), group("MCP1", "MCP2"), group("MOPQB")], spread=True),
        *pair_rows("pair_pfet", named["MPL"], named["MPR"], "VDD"),
        *pair_rows("precharge", named["MPCL"], named["MPCR"], "VDD"),
    ]


def shifter_rows(named):
    """The 1.8 V devices over their own well tap at the bottom, the substrate tap, and the 5 V devices under theirs."""
    def group(*names):
        return single(*(named[name] for name in names), cell=SHIFTER)

    return [
        Rail("VDD", "nsdm"),
        Row("input_pfet", "up", [group("MPC", "MPT")]),
        Row("input_nfet", "down", [group("MNC", "MNT")]),
        Rail("VSS", "psdm"),
        Row("pulldown", "up", [group("MDX", "MDXB"), group("MON")]),
        Row("load", "down", [group("MLX", "MLXB"), group("MOP")]),
        Rail("VDDIO", "nsdm", thick=True),
    ]


def check_bodies(found, bodies=LATCH_BODIES):
    for device in found:
        rail = bodies.get(device.model)
        if rail is None:
            raise PlacementError(f"{device.name} is a {device.model}, which this layout does not place")
        if device.body != rail:
            raise PlacementError(f"{device.name} has its body on {device.body}; this layout ties every {device.model} body to {rail}")


# Wire groups

def wire(plan, nets):
    for net in nets:
        plan.draw_stubs(net)
        plan.draw_tracks(net)
        plan.draw_trunk(net)


def check_nets(found, wired=(*LATCH_NETS, *CLOCK_NETS, *OUTPUT_NETS, *SUPPLY_NETS)):
    nets = {net for device in found for net in (device.drain, device.gate, device.source)}
    unwired = nets - set(wired)
    if unwired:
        raise PlacementError(f"no wire group draws the nets {', '.join(sorted(unwired))}")


# Cell

def plan_sense_latch(found, magic_folder):
    """Draw the transistors and place them; returns the layout, its empty top cell and the floorplan."""
    check_bodies(found)
    check_nets(found)
    named = {device.name: device for device in found}
    return plan_cell(CELL, found, magic_folder, lambda layout, top, shapes: Floorplan(layout, top, shapes, latch_rows(named), MIRROR_PAIRS))


def plan_level_shifter(found, magic_folder):
    check_bodies(found, SHIFTER_BODIES)
    check_nets(found, SHIFTER_NETS)
    named = {device.name: device for device in found}
    return plan_cell(SHIFTER, found, magic_folder,
                     lambda layout, top, shapes: Floorplan(layout, top, shapes, shifter_rows(named), {}, symmetric=False))


def plan_cell(cell, found, magic_folder, floorplan):
    cells = {cell_name(device, cell): (device.model, device.w, device.l) for device in found}

    # Draw the transistors
    print(f"drawing {len(cells)} transistor cells with Magic in {magic_folder}", flush=True)
    paths = draw_transistors(cells, magic_folder)
    layout = db.Layout()
    layout.dbu = 0.001
    for path in paths.values():
        layout.read(str(path))
    shapes = {name: cell_shape(layout.cell(name)) for name in cells}

    # Place the rows
    print("placing", flush=True)
    top = layout.create_cell(cell)
    return layout, top, floorplan(layout, top, shapes)


def draw_sense_latch(found, magic_folder, gds):
    """Draw the sense latch from its sized devices into gds; returns the cell's width and height in um."""
    layout, top, plan = plan_sense_latch(found, magic_folder)
    return finish(CELL, layout, top, plan, (LATCH_NETS, CLOCK_NETS, OUTPUT_NETS, SUPPLY_NETS), gds)


def draw_level_shifter(found, magic_folder, gds):
    """Draw the level shifter from its sized devices into gds; returns the cell's width and height in um."""
    layout, top, plan = plan_level_shifter(found, magic_folder)
    return finish(SHIFTER, layout, top, plan, (SHIFTER_NETS,), gds)


def finish(cell, layout, top, plan, net_groups, gds):
    plan.draw_devices()
    plan.draw_wells()
    plan.draw_thick_oxide()
    plan.draw_taps()

    # Wire and label
    print("wiring", flush=True)
    for nets in net_groups:
        wire(plan, nets)
    plan.draw_twists()
    for port in ports(cell):
        plan.label(port)

    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    box = top.dbbox()
    return box.width(), box.height()


DRAWERS = {CELL: draw_sense_latch, SHIFTER: draw_level_shifter}


def draw_layouts(variant: str, root: Path, cells=None) -> list[Path]:
    root = Path(root)
    try:
        variant, config = load_variant(variant, root)
        cells = chosen_cells(config, list(DRAWERS), cells, "layout")
    except ConfigError as error:
        raise LayoutError(str(error)) from None
    sizing = load_sizing(root / config["sizing"])
    sized = {cell: devices(cell, sizing) for cell in cells}

    written = []
    folder = root / "build" / variant
    for cell in cells:
        gds = folder / "gds" / f"{cell}.gds"
        started = time.monotonic()
        width, height = DRAWERS[cell](sized[cell], folder / "magic" / cell, gds)
        print(f"{cell}: {width:.2f} x {height:.2f} um ({width * height:.1f} um2), drawn in {time.monotonic() - started:.1f} s", flush=True)
        written.append(gds)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m siksize.draw.layout VARIANT", file=sys.stderr)
        return 2
    try:
        paths = draw_layouts(argv[0], Path.cwd())
    except (LayoutError, SizingError, PlacementError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
