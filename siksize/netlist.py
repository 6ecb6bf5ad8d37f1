"""Candidate netlists"""

from pathlib import Path

from .draw.devices import devices, ports
from .kit import model_name


def number(value):
    return f"{value:g}"


def subcircuit(cell, sizing, title=None):
    """The cell's subcircuit in the form of xschem's netlist, written from a sizing without xschem.

    The devices keep the order of the schematic, because the kit draws mismatch per instance in netlist order.
    """
    found = devices(cell, sizing)
    names = ports(cell)
    lines = [title or f"* Candidate {cell}, written by siksize size from a sizing", f".subckt {cell} {' '.join(names)}"]
    for device in found:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {model_name(device.model)} "
            f"L={number(device.l)} W={number(device.w)} nf=1 m={device.m}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell, sizing, path, title=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(cell, sizing, title))
    return path
