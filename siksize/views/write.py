"""LEF, Verilog and datasheet of a variant"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from .. import kit
from ..config import ConfigError, load_variant, own_cells, taken_cells
from . import datasheet, verilog
from .common import USES, ViewError, netlist_ports, read_pins

VIEWS = ("lef", "verilog", "datasheet")
MAGIC_MINUTES = 5

# Text layers that the layout writer labels, and the metal that each names
LABEL_LAYERS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}


def relative(path, root):
    path = Path(path)
    return path.relative_to(root) if path.is_absolute() and path.is_relative_to(root) else path


# LEF

def labels(gds, cell):
    """The names of the texts on the label layers of the GDS's top cell, with their metals."""
    gds = Path(gds)
    if not gds.is_file():
        raise ViewError(f"{gds} does not exist; run siksize draw first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ViewError(f"{gds} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise ViewError(f"{gds} has no cell {cell}")
    found = {}
    for (layer, datatype), metal in LABEL_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(metal)
    return found


def magic_lef_script(gds, cell, ports, lef):
    lines = [f"gds read {gds}", f"load {cell}", "select top cell", "port makeall"]
    for index, (name, direction) in enumerate(ports, start=1):
        lines += [f"port {name} class {direction.lower()}",
                  f"port {name} use {USES.get(name, 'SIGNAL').lower()}",
                  f"port {name} index {index}"]
    lines += [f"lef write {lef}", 'puts "LEF WRITTEN"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def check_lef(text, cell, ports, lef):
    """Refuse an abstract that lacks a port, has another pin, or gives a port another direction or use."""
    pins, found = read_pins(text)
    if found.get("class") != "BLOCK":
        raise ViewError(f"{lef}: the macro's CLASS is {found.get('class')!r}, not BLOCK")
    if "size" not in found:
        raise ViewError(f"{lef}: the macro has no SIZE")
    names = [name for name, _ in ports]
    if list(pins) != names:
        raise ViewError(f"{lef}: the pins are {' '.join(pins) or 'none'}, not the ports {' '.join(names)}")
    for name, direction in ports:
        wanted = {"DIRECTION": direction, "USE": USES.get(name, "SIGNAL")}
        if pins[name] != wanted:
            raise ViewError(f"{lef}: pin {name} has {pins[name]}, not {wanted}")


def write_lef(root, variant, cell, folder):
    """The cell's LEF abstract from its GDS, through Magic's lef write; returns its path."""
    gds = root / "build" / variant / "gds" / f"{cell}.gds"
    netlist = root / "designs" / variant / "netlists" / f"{cell}.spice"
    ports = netlist_ports(netlist, cell)

    # Refuse a GDS without a label for every port
    found = labels(gds, cell)
    missing = [name for name, _ in ports if name not in found]
    if missing:
        raise ViewError(f"{relative(gds, root)} has no label for the port{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(missing)} in its top cell, so its LEF would lack that pin")
    others = sorted(set(found) - {name for name, _ in ports})
    if others:
        raise ViewError(f"{relative(gds, root)} labels {', '.join(others)}, which are no ports of {cell}")

    if shutil.which("magic") is None:
        raise ViewError("magic is not on PATH; install Magic 8.3 to write the LEF")
    run = folder / "magic" / cell
    run.mkdir(parents=True, exist_ok=True)
    written = run / f"{cell}.lef"
    written.unlink(missing_ok=True)
    script = run / "lef.tcl"
    script.write_text(magic_lef_script(gds.resolve(), cell, ports, written.name))

    # Run Magic in the run folder; it crashes at start without HOME
    environment = dict(os.environ)
    environment.setdefault("HOME", str(run.resolve()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    try:
        done = subprocess.run(command, cwd=run, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ViewError(f"Magic did not finish the LEF of {cell} in {MAGIC_MINUTES} min") from None
    (run / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "LEF WRITTEN" not in done.stdout or not written.is_file():
        raise ViewError(f"Magic wrote no LEF of {cell} (exit {done.returncode}); see {relative(run / 'magic.log', root)}")

    # Check the abstract and name its source on the first line
    text = written.read_text()
    lef = folder / f"{cell}.lef"
    check_lef(text, cell, ports, relative(lef, root))
    lef.write_text(f"# Generated by siksize views from build/{variant}/gds/{cell}.gds with Magic's lef write; "
                   f"edits are overwritten\n{text}")
    return lef


# Signed-off delays

def ceil_ns(value):
    """A delay rounded up to 10 ps."""
    return math.ceil(round(value * 100, 6)) / 100


def timing_text(figures, run, cells=("sense_latch", "level_shifter")):
    """The signed-off delays of the cells' behavioural models, from the figures of a sign-off report."""
    def figure(name):
        value = figures.get(f"spec.{name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ViewError(f"report.json has no positive figure spec.{name} for the behavioural models")
        return value

    unknown = [cell for cell in cells if cell not in ("sense_latch", "level_shifter")]
    if unknown or not cells:
        raise ViewError(f"no timing for the cells {', '.join(unknown) or 'none'}")
    lines = [
        f"# Written by siksize views from build/signoff/{run['name']}/report.json; edits are overwritten",
        "# Each delay is the worst of its rows, with and without mismatch, rounded up to 10 ps.",
        "[run]",
        f"signoff = \"{run['version']}\"",
        f"verdict = \"{run['verdict']}\"",
        f"commit = \"{run['commit']}\"",
        "",
    ]
    if "sense_latch" in cells:
        lines += ["[sense_latch]", f"resolve_ns = {ceil_ns(figure('latch_resolve')):.2f}", ""]
    if "level_shifter" in cells:
        rise = ceil_ns(max(figure("shifter_rise"), figure("shifter_rise_mismatch")))
        fall = ceil_ns(max(figure("shifter_fall"), figure("shifter_fall_mismatch")))
        lines += ["[level_shifter]", f"rise_ns = {rise:.2f}", f"fall_ns = {fall:.2f}", ""]
    return "\n".join(lines)


# Command

def parse_only(text):
    if text is None:
        return list(VIEWS)
    chosen = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in chosen if word not in VIEWS]
    if not chosen or unknown:
        raise ViewError(f"--only takes {', '.join(VIEWS)} with commas between them, not {text!r}")
    return [view for view in VIEWS if view in chosen]


def write_views(variant, root, only, cells=None, progress=print):
    """Write the chosen views; returns the written paths."""
    root = Path(root).resolve()
    try:
        variant, config = load_variant(variant, root)
    except ConfigError as error:
        raise ViewError(str(error)) from None
    cells = cells or own_cells(config)
    unknown = [cell for cell in cells if cell not in config["cells"]]
    if unknown:
        raise ViewError(f"{', '.join(unknown)} is no cell of {variant}; its cells are {', '.join(config['cells'])}")
    taken = [cell for cell in cells if cell in taken_cells(config)]
    if taken:
        source = taken_cells(config)[taken[0]]
        raise ViewError(f"{', '.join(taken)} is taken from {source}; siksize views {source} writes its views")
    built = root / "build" / variant / "views"
    built.mkdir(parents=True, exist_ok=True)
    written = []

    # Read the sign-off report before anything is written, so a bad one changes nothing
    sheet = None
    if "datasheet" in only:
        try:
            sheet = datasheet.Datasheet(variant, root, config)
        except datasheet.DatasheetError as error:
            raise ViewError(str(error)) from None
        for cell in cells:
            status = sheet.lef_status(cell)
            if status != "pass":
                raise ViewError(f"the run's lef check gave {status} for {cell}, so no view is copied to "
                                f"views/{variant} and no datasheet is written")
        path = root / "views" / variant / "timing.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(timing_text(sheet.report["figures"], sheet.run, own_cells(config)))
        progress(f"siksize views: wrote {relative(path, root)}")
        written.append(path)

    if "lef" in only or "datasheet" in only:
        for cell in cells:
            written.append(write_lef(root, variant, cell, built))
            progress(f"siksize views: wrote {relative(written[-1], root)}")
    if "verilog" in only or "datasheet" in only:
        try:
            models = verilog.write_verilog(variant, root, built, cells)
        except verilog.VerilogError as error:
            raise ViewError(str(error)) from None
        for path in models:
            progress(f"siksize views: wrote {relative(path, root)}")
        written += models

    if sheet is not None:
        written += install(sheet, root, variant, cells, built, progress)
        try:
            written += sheet.write(progress)
        except datasheet.DatasheetError as error:
            raise ViewError(str(error)) from None
    return written


def install(sheet, root, variant, cells, built, progress):
    """Copy the views of each cell whose abstract passed the run's lef check into views/VARIANT."""
    folder = root / "views" / variant
    folder.mkdir(parents=True, exist_ok=True)
    copied = []
    for cell in cells:
        for suffix in ("lef", "v"):
            source, target = built / f"{cell}.{suffix}", folder / f"{cell}.{suffix}"
            changed = not target.is_file() or target.read_bytes() != source.read_bytes()
            shutil.copyfile(source, target)
            progress(f"siksize views: {'replaced' if changed else 'kept'} {relative(target, root)}")
            copied.append(target)
    return copied


def main(args):
    try:
        only = parse_only(args.only)
        written = write_views(args.variant, Path.cwd(), only, args.cell)
    except (ViewError, ConfigError) as error:
        print(f"siksize views: {error}", file=sys.stderr)
        return 1
    print(f"siksize views: {len(written)} files for {args.variant}")
    return 0
