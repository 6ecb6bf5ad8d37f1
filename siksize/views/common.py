"""Names that the view writers share"""

from pathlib import Path

from . import verilog

# Process corners in the order of the datasheet's columns
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# LEF direction of each PININFO letter, and the use of each supply
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD": "POWER", "VDDIO": "POWER", "VSS": "GROUND"}


class ViewError(Exception):
    pass


class DatasheetError(Exception):
    pass


# Ports from the schematic netlist

def netlist_ports(path, cell):
    """The cell's ports in the schematic's order, each with its LEF direction from the *.PININFO line."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} does not exist; run siksize draw first")
    try:
        names = verilog.schematic_ports(path, cell)
    except verilog.VerilogError as error:
        raise ViewError(str(error)) from None

    info = [line for line in path.read_text(errors="replace").splitlines() if line.startswith("*.PININFO")]
    if len(info) != 1:
        raise ViewError(f"{path} has {len(info)} *.PININFO lines, not one, so the port directions are unknown")
    directions = {}
    for item in info[0].split()[1:]:
        name, _, letter = item.rpartition(":")
        if letter not in DIRECTIONS or not name:
            raise ViewError(f"{path}: can't read the port direction {item!r}")
        directions[name] = DIRECTIONS[letter]
    if set(directions) != set(names):
        raise ViewError(f"{path}: the *.PININFO ports ({' '.join(directions)}) differ from the .subckt ports ({' '.join(names)})")
    return [(name, directions[name]) for name in names]


# Pins of a LEF abstract

def read_pins(text):
    """Each PIN of a LEF macro with its DIRECTION and USE, and the macro's CLASS and SIZE."""
    pins, name, found = {}, None, {}
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            name = words[1]
            pins[name] = {}
        elif words[0] == "END" and len(words) == 2 and words[1] == name:
            name = None
        elif name and words[0] in ("DIRECTION", "USE") and len(words) == 2:
            pins[name][words[0]] = words[1]
        elif name is None and words[0] == "CLASS":
            found["class"] = " ".join(words[1:])
        elif name is None and words[0] == "SIZE" and len(words) == 4 and words[2] == "BY":
            found["size"] = (float(words[1]), float(words[3]))
    return pins, found
