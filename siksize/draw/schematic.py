"""Schematic writer"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import jinja2

from .. import kit
from ..config import ConfigError, chosen_cells, load_variant
from .devices import CELLS, SizingError, devices, load_sizing, ports

XSCHEM_VERSION = "3.4.7"
XSCHEM_TIMEOUT = 120

TEMPLATES = Path(__file__).parent / "templates"

# pin kind and symbol side of every port
PORTS = {
    "sense_latch": {
        "CLK": ("ipin", "left"),
        "LEFT": ("iopin", "left"),
        "RIGHT": ("iopin", "left"),
        "Q": ("opin", "right"),
        "QB": ("opin", "right"),
        "VDD": ("iopin", "top"),
        "VSS": ("iopin", "bottom"),
    },
    "level_shifter": {
        "A": ("ipin", "left"),
        "Y": ("opin", "right"),
        "VDD": ("iopin", "top"),
        "VDDIO": ("iopin", "top"),
        "VSS": ("iopin", "bottom"),
    },
}

PIN_DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}

# schematic placement, xschem units
COLUMN_PITCH = 360
ROW_PITCH = 220
PIN_PITCH = 40
PIN_COLUMN_X = -260
GATE_STUB = 20
DRAIN_STUB = 30
# The body wire runs right past the symbol's size texts so its label stays clear of them.
BODY_STUB = 120

# symbol geometry, xschem units
SYMBOL_HALF_WIDTH = 100
SYMBOL_PIN_PITCH = 20
SYMBOL_PIN_LENGTH = 20


class SchematicError(Exception):
    pass


def number(value):
    return f"{value:g}"


def command(variant):
    return f"siksize draw {variant}"


def place_devices(found):
    """Device records for the template, one column per device group."""
    columns = {}
    rows = {}
    placed = []
    for device in found:
        if device.group not in columns:
            columns[device.group] = len(columns)
            rows[device.group] = 0
        x = columns[device.group] * COLUMN_PITCH
        y = rows[device.group] * ROW_PITCH
        rows[device.group] += 1

        # Put D on top for an nfet and S on top for a pfet, as the kit's symbols draw them
        if device.model.startswith("nfet"):
            top, bottom = ("D", device.drain), ("S", device.source)
        else:
            top, bottom = ("S", device.source), ("D", device.drain)
        terminals = [
            (top, (x + 20, y - 30), (x + 20, y - 30 - DRAIN_STUB), 1),
            (bottom, (x + 20, y + 30), (x + 20, y + 30 + DRAIN_STUB), 1),
            (("G", device.gate), (x - 20, y), (x - 20 - GATE_STUB, y), 0),
            (("B", device.body), (x + 20, y), (x + 20 + BODY_STUB, y), 1),
        ]
        placed.append({
            "name": device.name,
            "symbol": f"sky130_fd_pr/{device.model}.sym",
            "model": device.model,
            "x": x,
            "y": y,
            "w": number(device.w),
            "l": number(device.l),
            "m": device.m,
            "terminals": [
                {"label": f"{device.name}_{pin}", "net": net, "pin": start, "end": end, "flip": flip}
                for (pin, net), start, end, flip in terminals
            ],
        })
    titles = [
        {"title": group, "x": index * COLUMN_PITCH - 40, "y": -ROW_PITCH // 2 - 20}
        for group, index in columns.items()
    ]
    return titles, placed


def place_pins(cell):
    table = PORTS.get(cell)
    names = ports(cell)
    if table is None or list(table) != names:
        raise SchematicError(f"the pin table of {cell} does not list its ports {' '.join(names)} in order")
    pins = []
    for index, name in enumerate(names):
        kind = table[name][0]
        # Shift input pins right, since their connection point is at their tip
        x = PIN_COLUMN_X + (20 if kind == "ipin" else 0)
        pins.append({"name": name, "kind": kind, "number": index + 1, "x": x, "y": index * PIN_PITCH})
    return pins


def symbol_pins(cell):
    """Pins of the cell symbol in port order, which xschem keeps in the .subckt line."""
    table = PORTS[cell]
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for name, (_, side) in table.items():
        sides[side].append(name)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_width = SYMBOL_HALF_WIDTH
    half_height = (rows + 1) * SYMBOL_PIN_PITCH // 2 + 10

    # Place signal pins down the sides and supplies on the top and bottom edges
    where = {}
    for index, name in enumerate(sides["left"]):
        y = -half_height + 20 + index * SYMBOL_PIN_PITCH
        where[name] = ((-half_width - SYMBOL_PIN_LENGTH, y), (-half_width, y), (-half_width + 5, y, 0, "vcenter=true"))
    for index, name in enumerate(sides["right"]):
        y = -half_height + 20 + index * SYMBOL_PIN_PITCH
        where[name] = ((half_width + SYMBOL_PIN_LENGTH, y), (half_width, y), (half_width - 5, y, 1, "vcenter=true"))
    for side, sign in (("top", -1), ("bottom", 1)):
        for index, name in enumerate(sides[side]):
            x = index * 40 - (len(sides[side]) - 1) * 20
            edge = sign * half_height
            text_y = edge + 5 if sign < 0 else edge - 13
            where[name] = ((x, edge + sign * SYMBOL_PIN_LENGTH), (x, edge), (x, text_y, 0, "hcenter=true"))

    pins = []
    for name, (kind, _) in table.items():
        (x, y), edge, (text_x, text_y, text_flip, text_align) = where[name]
        pins.append({
            "name": name,
            "direction": PIN_DIRECTIONS[kind],
            "x": x,
            "y": y,
            "edge": edge,
            "box": (x - 2.5, y - 2.5, x + 2.5, y + 2.5),
            "text": (text_x, text_y, text_flip, text_align),
        })
    return pins, half_width, half_height


def template_environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template, **values):
    return template_environment(TEMPLATES).get_template(template).render(**values)


def run_xschem(schematic, netlist_name, workdir, kit_name):
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH; install xschem 3.4 to netlist the schematics")
    rcfile = kit.xschemrc(kit_name)
    if not rcfile.is_file():
        raise SchematicError(f"the kit has no xschemrc at {rcfile}")

    # Create ~/.xschem first, because xschem can exit 1 without a netlist where it is missing
    try:
        os.makedirs(Path.home() / ".xschem", exist_ok=True)
    except OSError as error:
        raise SchematicError(f"can't create {Path.home() / '.xschem'} for xschem: {error}") from None

    # Pass both settings in one --tcl, because xschem keeps only the last --tcl it is given
    settings = "set undo_type memory; set lvs_netlist 1"
    arguments = [
        program, "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", settings,
        "-o", str(workdir),
        "-N", netlist_name,
        str(schematic),
    ]
    environment = dict(os.environ, PDK=kit.KITS[kit_name])
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not finish netlisting {schematic} in {XSCHEM_TIMEOUT} s") from None
    except OSError as error:
        raise SchematicError(f"xschem at {program} can't be run: {error}") from None

    output = (result.stdout + result.stderr).strip()
    detail = f"; xschem said: {output[-800:]}" if output else ""
    if result.returncode != 0:
        raise SchematicError(f"xschem exited with status {result.returncode} netlisting {schematic}{detail}")
    netlist = workdir / netlist_name
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise SchematicError(f"xschem exited 0 but wrote no netlist for {schematic}{detail}")
    return netlist.read_text()


def finish_netlist(text, cell, found, variant, schematic_name):
    """The xschem netlist with our title line and a checkout-independent sch_path."""
    lines = text.splitlines()

    # Replace the absolute schematic path so the file does not depend on the checkout
    if lines and lines[0].startswith("** sch_path:"):
        lines[0] = f"** sch_path: {schematic_name}"

    # Check the port order
    expected = f".subckt {cell} {' '.join(ports(cell))}"
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if [line.split() for line in subckt] != [expected.split()]:
        found_line = subckt[0] if subckt else "no .subckt line"
        raise SchematicError(f"xschem wrote {found_line!r} for {cell}, not {expected!r}")

    # Check every device line against the device list
    written = {line.split()[0]: line.split() for line in lines if line[:1].upper() == "X"}
    for device in found:
        fields = written.pop(f"X{device.name}", None)
        if fields is None:
            raise SchematicError(f"the netlist of {cell} lacks the device {device.name}")
        expected_fields = [
            f"X{device.name}", device.drain, device.gate, device.source, device.body, kit.model_name(device.model),
            f"L={number(device.l)}", f"W={number(device.w)}", "nf=1", f"m={device.m}",
        ]
        if fields != expected_fields:
            raise SchematicError(
                f"xschem wrote {' '.join(fields)!r} for {device.name}, not {' '.join(expected_fields)!r}"
            )
    if written:
        raise SchematicError(f"the netlist of {cell} has devices not in its list: {' '.join(written)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise SchematicError(f"the netlist of {cell} has no .ends line")

    title = f"* Written by {command(variant)} from {schematic_name}, edits are overwritten"
    return "\n".join([title, *lines]) + "\n"


def draw_cell(cell, found, variant, root, kit_name, sizing_name):
    xschem_folder = root / "designs" / variant / "xschem"
    netlist_folder = root / "designs" / variant / "netlists"
    schematic = xschem_folder / f"{cell}.sch"
    symbol = xschem_folder / f"{cell}.sym"
    netlist = netlist_folder / f"{cell}.spice"

    # Lay out the devices and pins
    columns, placed = place_devices(found)
    pins = place_pins(cell)
    symbol_pin_list, half_width, half_height = symbol_pins(cell)
    header = f"* Written by {command(variant)} from {sizing_name}, edits are overwritten"

    # Render the schematic and symbol
    xschem_folder.mkdir(parents=True, exist_ok=True)
    schematic.write_text(render(
        "cell.sch.j2", version=XSCHEM_VERSION, header=header, cell=cell,
        left=PIN_COLUMN_X - 60, columns=columns, devices=placed, pins=pins,
    ))
    symbol.write_text(render(
        "cell.sym.j2", version=XSCHEM_VERSION, header=header, cell=cell,
        pins=symbol_pin_list, half_width=half_width, half_height=half_height,
    ))

    # Netlist in a scratch folder so a failed run leaves the old netlist in place
    with tempfile.TemporaryDirectory(prefix=f"siksize-{cell}-") as scratch:
        text = run_xschem(schematic, f"{cell}.spice", Path(scratch), kit_name)
    schematic_name = schematic.relative_to(root).as_posix()
    netlist_folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(finish_netlist(text, cell, found, variant, schematic_name))
    return [schematic, symbol, netlist]


def draw_schematics(variant: str, root: Path, cells=None) -> list[Path]:
    root = Path(root).resolve()
    try:
        variant, config = load_variant(variant, root)
        cells = chosen_cells(config, list(CELLS), cells, "schematic")
    except ConfigError as error:
        raise SchematicError(str(error)) from None
    kit_name = config.get("kit", "sky130")
    sizing_path = root / config["sizing"]
    sizing = load_sizing(sizing_path)

    # Check every cell's sizing before anything is written
    if not cells:
        raise SchematicError(f"{variant} draws none of the drawable cells {', '.join(CELLS)}")
    sized = {cell: devices(cell, sizing) for cell in cells}

    written = []
    for cell in cells:
        written += draw_cell(cell, sized[cell], variant, root, kit_name, Path(config["sizing"]).as_posix())
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m siksize.draw.schematic",
        description="Writes the xschem schematics, symbols and netlists of a variant.",
    )
    parser.add_argument("variant", help="variant name, as in cfg/VARIANT.toml, or the path of its configuration")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder (default: the current folder)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        written = draw_schematics(args.variant, args.root)
    except (SchematicError, SizingError, kit.KitError) as error:
        print(f"siksize draw {args.variant}: {error}", file=sys.stderr)
        return 1
    root = args.root.resolve()
    for path in written:
        print(f"wrote {path.relative_to(root)}")
    print(f"schematics of {args.variant} written in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
