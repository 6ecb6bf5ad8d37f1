"""Behavioural Verilog models"""

import math
import re
import tomllib
from pathlib import Path

import jinja2

from .config import ConfigError, read_variant

TEMPLATES = Path(__file__).resolve().parent / "templates"
RUN_KEYS = ("signoff", "verdict", "commit")
DELAY_KEYS = {
    "sense_latch": ("resolve_ns",),
    "level_shifter": ("rise_ns", "fall_ns"),
}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
TABLE = re.compile(r"^\s*\[\s*([A-Za-z0-9_-]+)\s*\]\s*(?:#.*)?$")
PLAIN_NUMBER = re.compile(r"^\s*([A-Za-z0-9_-]+)\s*=\s*(\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*(?:#.*)?$")
PORT_DECLARATION = re.compile(r"^\s*,?\s*(?:input|output|inout)\s+(?:wire\s+|reg\s+)?([A-Za-z_]\w*)\s*,?\s*$",
                              re.MULTILINE)


class VerilogError(Exception):
    pass


class Delay(float):
    """A delay that prints with the digits of the timing file."""

    def __new__(cls, value, text):
        delay = super().__new__(cls, value)
        delay.text = text
        return delay

    def __repr__(self):
        return self.text


def schematic_ports(netlist_path, cell):
    """The ports of .subckt cell in an xschem netlist, in their order."""
    path = Path(netlist_path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"can't read the netlist {path}: {error}") from None

    # Join the subckt line with its + continuations
    ports = None
    for line in lines:
        stripped = line.strip()
        if ports is not None:
            if stripped.startswith("*"):
                continue
            if not stripped.startswith("+"):
                break
            ports += stripped[1:].split()
            continue
        match = SUBCKT.match(stripped)
        if match and match.group(1) == cell:
            ports = match.group(2).split()

    if ports is None:
        raise VerilogError(f"{path} has no .subckt {cell}")
    if not ports:
        raise VerilogError(f"the .subckt {cell} line of {path} lists no ports")
    return ports


def positive_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def written_numbers(text):
    """The plain decimal numbers of a TOML text as written, by table and key."""
    numbers = {}
    table = None
    for line in text.splitlines():
        header = TABLE.match(line)
        if header:
            table = header.group(1)
            continue
        number = PLAIN_NUMBER.match(line)
        if number:
            numbers[table, number.group(1)] = number.group(2)
    return numbers


def read_timing(path, cells=None):
    """The signed-off delays of the cells (all modelled cells by default) and the run that they come from."""
    path = Path(path)
    try:
        text = path.read_text()
        found = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise VerilogError(f"can't read the timing file {path}: {error}") from None

    # Check the run table
    run = found.get("run")
    if not isinstance(run, dict):
        raise VerilogError(f"{path} has no [run] table")
    for key in RUN_KEYS:
        if not isinstance(run.get(key), str) or not run[key]:
            raise VerilogError(f"{path}: run.{key} is missing or is not a text")

    # Check each cell's delays
    timing = {"run": {key: run[key] for key in RUN_KEYS}}
    numbers = written_numbers(text)
    for cell in DELAY_KEYS if cells is None else cells:
        if cell not in DELAY_KEYS:
            raise VerilogError(f"there is no Verilog model of {cell}; the modelled cells are {', '.join(DELAY_KEYS)}")
        table = found.get(cell)
        if not isinstance(table, dict):
            raise VerilogError(f"{path} has no [{cell}] table")
        for key in DELAY_KEYS[cell]:
            if key not in table:
                raise VerilogError(f"{path}: {cell}.{key} is missing")
            if not positive_number(table[key]):
                raise VerilogError(f"{path}: {cell}.{key} = {table[key]!r} is not a positive finite number")
        timing[cell] = {}
        for key in DELAY_KEYS[cell]:
            written = numbers.get((cell, key))
            keep = written is not None and float(written) == table[key]
            timing[cell][key] = Delay(table[key], written) if keep else table[key]
    return timing


def verilog_number(value):
    """The number with the digits of the timing file, or as Python prints it."""
    return repr(value) if isinstance(value, float) else str(value)


def declared_ports(text, cell):
    """The ports declared in the header of module cell, guarded ones included."""
    match = re.search(rf"^module\s+{re.escape(cell)}\b(.*?)^\);", text, re.MULTILINE | re.DOTALL)
    if match is None:
        return []
    return PORT_DECLARATION.findall(match.group(1))


def render(cell, ports, timing, templates=None, sources=None):
    """The model of cell from its template, refused unless the template declares exactly the given ports."""
    folder = TEMPLATES if templates is None else Path(templates)
    if cell not in timing:
        raise VerilogError(f"the timing has no delays for {cell}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )

    # Render with the delays as the timing file wrote them
    values = {key: verilog_number(value) for key, value in timing[cell].items()}
    generated = "// Generated by siksize views"
    if sources:
        generated += " from " + " and ".join(str(source) for source in sources)
    try:
        text = environment.get_template(f"{cell}.v.j2").render(
            generated=f"{generated}; edits are overwritten", run=timing.get("run", {}), **values)
    except jinja2.TemplateNotFound:
        raise VerilogError(f"there is no template {folder / (cell + '.v.j2')}") from None
    except jinja2.TemplateError as error:
        raise VerilogError(f"the template {folder / (cell + '.v.j2')} can't be rendered: {error}") from None

    # Refuse a template whose ports differ from the schematic's
    declared = declared_ports(text, cell)
    if declared != list(ports):
        raise VerilogError(
            f"the {cell} model declares the ports {' '.join(declared) or '(none)'}, but the schematic has "
            f"{' '.join(ports)}; bring {folder / (cell + '.v.j2')} in line with the schematic")
    return text


def project_path(path, root):
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path)


def write_verilog(variant, root, folder, cells=None):
    """Write folder/CELL.v for the variant's cells, or for the cells given; a relative folder is taken under root."""
    root = Path(root).resolve()
    folder = root / folder
    try:
        config = read_variant(variant, root)
    except ConfigError as error:
        raise VerilogError(str(error)) from None
    chosen = list(config["cells"]) if cells is None else list(cells)
    unknown = [cell for cell in chosen if cell not in config["cells"]]
    if unknown:
        raise VerilogError(f"{', '.join(unknown)} is not a cell of {variant}; "
                           f"its cells are {', '.join(config['cells'])}")

    # Render every model before writing any
    timing_path = root / "views" / variant / "timing.toml"
    timing = read_timing(timing_path, chosen)
    texts = {}
    for cell in chosen:
        netlist = root / "designs" / variant / "netlists" / f"{cell}.spice"
        ports = schematic_ports(netlist, cell)
        sources = (project_path(netlist, root), project_path(timing_path, root))
        texts[cell] = render(cell, ports, timing, sources=sources)

    written = []
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        path = folder / f"{cell}.v"
        path.write_text(text)
        written.append(path)
    return written
