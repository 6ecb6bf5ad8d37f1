"""Device lists of the cells"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    m: int

    @property
    def pins(self):
        return {"D": self.drain, "G": self.gate, "S": self.source, "B": self.body}


CELLS = {
    "sense_latch": {
        "ports": ["CLK", "LEFT", "RIGHT", "Q", "QB", "VDD", "VSS"],
        "groups": {
            "pair_nfet": "nfet_01v8",
            "pair_pfet": "pfet_01v8",
            "precharge": "pfet_01v8",
            "foot": "nfet_01v8",
            "clock_nfet": "nfet_01v8",
            "clock_pfet": "pfet_01v8",
            "output_nfet": "nfet_01v8",
            "output_pfet": "pfet_01v8",
        },
        # name, group, drain, gate, source, body
        "devices": [
            ("MNL", "pair_nfet", "LEFT", "RIGHT", "FOOT", "VSS"),
            ("MNR", "pair_nfet", "RIGHT", "LEFT", "FOOT", "VSS"),
            ("MPL", "pair_pfet", "LEFT", "RIGHT", "VDD", "VDD"),
            ("MPR", "pair_pfet", "RIGHT", "LEFT", "VDD", "VDD"),
            ("MPCL", "precharge", "LEFT", "CLKB", "VDD", "VDD"),
            ("MPCR", "precharge", "RIGHT", "CLKB", "VDD", "VDD"),
            ("MF", "foot", "FOOT", "CLKB", "VSS", "VSS"),
            ("MCN1", "clock_nfet", "CLKN", "CLK", "VSS", "VSS"),
            ("MCP1", "clock_pfet", "CLKN", "CLK", "VDD", "VDD"),
            ("MCN2", "clock_nfet", "CLKB", "CLKN", "VSS", "VSS"),
            ("MCP2", "clock_pfet", "CLKB", "CLKN", "VDD", "VDD"),
            ("MONQ", "output_nfet", "Q", "LEFT", "VSS", "VSS"),
            ("MOPQ", "output_pfet", "Q", "LEFT", "VDD", "VDD"),
            ("MONQB", "output_nfet", "QB", "RIGHT", "VSS", "VSS"),
            ("MOPQB", "output_pfet", "QB", "RIGHT", "VDD", "VDD"),
        ],
        # the cross-coupled nfets carry the half-width fault, so they stay above this width
        "min_w": {"pair_nfet": 0.84},
    },
    "level_shifter": {
        "ports": ["A", "Y", "VDD", "VDDIO", "VSS"],
        "groups": {
            "complement_nfet": "nfet_01v8",
            "complement_pfet": "pfet_01v8",
            "true_nfet": "nfet_01v8",
            "true_pfet": "pfet_01v8",
            "pulldown": "nfet_g5v0d10v5",
            "load": "pfet_g5v0d10v5",
            "output_nfet": "nfet_g5v0d10v5",
            "output_pfet": "pfet_g5v0d10v5",
        },
        # name, group, drain, gate, source, body
        "devices": [
            ("MNC", "complement_nfet", "AB", "A", "VSS", "VSS"),
            ("MPC", "complement_pfet", "AB", "A", "VDD", "VDD"),
            ("MNT", "true_nfet", "AT", "AB", "VSS", "VSS"),
            ("MPT", "true_pfet", "AT", "AB", "VDD", "VDD"),
            ("MDX", "pulldown", "X", "AT", "VSS", "VSS"),
            ("MDXB", "pulldown", "XB", "AB", "VSS", "VSS"),
            ("MLX", "load", "X", "XB", "VDDIO", "VDDIO"),
            ("MLXB", "load", "XB", "X", "VDDIO", "VDDIO"),
            ("MON", "output_nfet", "Y", "X", "VSS", "VSS"),
            ("MOP", "output_pfet", "Y", "X", "VDDIO", "VDDIO"),
        ],
    },
}


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} does not exist; run siksize size first")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} can't be read: {error}") from None


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}.{key} must be a positive number, not {value!r}")
    return float(value)


def devices(cell, sizing):
    """The cell's devices with the sizes of their groups, checked against the kit's minimums."""
    if cell not in CELLS:
        raise SizingError(f"unknown cell {cell!r}; known cells: {', '.join(CELLS)}")
    plan = CELLS[cell]
    if cell not in sizing or not isinstance(sizing[cell], dict):
        raise SizingError(f"the sizing has no [{cell}] table")
    sizes = {}
    for group, model in plan["groups"].items():
        where = f"{cell}.{group}"
        table = sizing[cell].get(group)
        if not isinstance(table, dict):
            raise SizingError(f"the sizing has no [{where}] table")
        w, l = _number(table, "w", where), _number(table, "l", where)
        m = table.get("m", 1)
        if isinstance(m, bool) or not isinstance(m, int) or m < 1:
            raise SizingError(f"{where}.m must be a whole number of units, not {m!r}")
        limits = kit.DEVICES[model]
        least_w = max(limits["min_w"], plan.get("min_w", {}).get(group, 0))
        if w < least_w - 1e-9 or l < limits["min_l"] - 1e-9:
            raise SizingError(f"{where}: {w:g}/{l:g} um is below the least {least_w:g}/{limits['min_l']:g} um for {model}")
        sizes[group] = (model, round(w, 3), round(l, 3), m)
    unknown = sorted(set(sizing[cell]) - set(plan["groups"]))
    if unknown:
        raise SizingError(f"the sizing of {cell} has unknown groups: {', '.join(unknown)}")
    found = []
    for name, group, drain, gate, source, body in plan["devices"]:
        model, w, l, m = sizes[group]
        found.append(Device(name, group, model, drain, gate, source, body, w, l, m))
    return found


def ports(cell):
    return list(CELLS[cell]["ports"])
