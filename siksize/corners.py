"""Rows, conditions and worst values"""

import itertools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

# Condition keys that the limits give as supplies or temperature; every other key is a deck parameter
SUPPLIES = ("vdd", "vddio")


class LimitsError(Exception):
    pass


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float
    params: tuple = ()  # (name, value) pairs in the order the limits give them, vddio among them
    sample: int | None = None

    @property
    def vddio(self):
        return dict(self.params).get("vddio")

    @property
    def nominal(self):
        """The same condition without mismatch."""
        return Condition(self.process, self.temp, self.vdd, self.params)

    @property
    def where(self):
        """The condition as signoff writes it in spec/values.csv."""
        words = [self.process, f"temp={self.temp!r}", f"vdd={self.vdd!r}"]
        words += [f"{name}={value!r}" for name, value in self.params]
        text = " ".join(words)
        return text if self.sample is None else f"{text} sample {self.sample}"

    @property
    def seed(self):
        """The ngspice seed that signoff gives this run: the sample number, and 1 without mismatch."""
        return 1 if self.sample is None else self.sample


@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    conditions: tuple = field(repr=False)
    about: str = field(default="", compare=False)

    @property
    def bench(self):
        """The bench that prints the figure, or None for a figure of the layout such as CELL.area_um2."""
        bench, _ = self.figure.split(".", 1)
        return None if bench == self.cell else bench

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        return self.maximum if self.maximum is not None else self.minimum

    @property
    def sense(self):
        return "max" if self.maximum is not None else "min"

    def meets(self, value, guard=1.0):
        """Whether a value meets the row, with an optional guard factor that must be cleared as well."""
        if not _is_number(value):
            return False
        if self.maximum is not None and value * guard > self.maximum:
            return False
        if self.minimum is not None and value < self.minimum * guard:
            return False
        return True


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(value, where):
    if not _is_number(value):
        raise LimitsError(f"{where} must be a number, not {value!r}")
    return value


def _values(value, where):
    """An at = {...} entry, one value or a list, as a list of numbers."""
    values = value if isinstance(value, list) else [value]
    if not values:
        raise LimitsError(f"{where} lists no value")
    return [_number(item, where) for item in values]


def read_limits(path):
    """Every row of a limits file, with the corners, conditions and samples that signoff expands it to."""
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"the limits file {path} does not exist; copy the lock with make lock")
    try:
        limits = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"the limits file {path} can't be read: {error}") from None

    # Read the corners
    corners = {}
    for index, corner in enumerate(limits.get("corner", [])):
        where = f"{path.name}: corner {index + 1}"
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise LimitsError(f"{where} has no name")
        process = corner.get("process")
        if process not in kit.CORNERS:
            raise LimitsError(f"{where} ({corner['name']}) has process {process!r}; the kit's are {', '.join(kit.CORNERS)}")
        params = corner.get("params", {})
        if not isinstance(params, dict):
            raise LimitsError(f"{where} has params that are not a table")
        corners[corner["name"]] = {
            "process": process,
            "temp": _number(corner.get("temp"), f"{where}.temp"),
            "vdd": _number(corner.get("vdd"), f"{where}.vdd"),
            "params": {name: _number(value, f"{where}.params.{name}") for name, value in params.items()},
        }
    if not corners:
        raise LimitsError(f"the limits file {path} has no [[corner]]")

    # Expand the rows
    rows = []
    specs = limits.get("spec", [])
    if not isinstance(specs, list) or not specs:
        raise LimitsError(f"the limits file {path} has no [[spec]] row")
    for index, spec in enumerate(specs):
        rows.append(_row(spec, corners, f"{path.name}: spec {index + 1}"))
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LimitsError(f"the limits file {path} repeats the rows {', '.join(repeated)}")
    return rows


def _row(spec, corners, where):
    if not isinstance(spec, dict) or not isinstance(spec.get("name"), str) or not spec["name"]:
        raise LimitsError(f"{where} has no name")
    name = spec["name"]
    where = f"{where} ({name})"
    figure = spec.get("figure")
    if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
        raise LimitsError(f"{where} has figure {figure!r}, not BENCH.NAME or CELL.area_um2")
    cell = spec.get("cell", figure.split(".")[0])
    if not isinstance(cell, str):
        raise LimitsError(f"{where} has a cell that is not a name")
    minimum = spec.get("min")
    maximum = spec.get("max")
    if minimum is None and maximum is None:
        raise LimitsError(f"{where} has neither min nor max")
    if minimum is not None:
        _number(minimum, f"{where}.min")
    if maximum is not None:
        _number(maximum, f"{where}.max")
    samples = spec.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise LimitsError(f"{where} has samples = {samples!r}, not a count")

    # Corners named by the row, or all of them
    names = spec.get("corners", list(corners))
    if not isinstance(names, list) or not names:
        raise LimitsError(f"{where} has corners that are not a list of names")
    unknown = [corner for corner in names if corner not in corners]
    if unknown:
        raise LimitsError(f"{where} names unknown corners {', '.join(map(str, unknown))}")

    # Every combination of the at = {...} values, at each corner
    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise LimitsError(f"{where} has an at that is not a table")
    axes = [(key, _values(value, f"{where}.at.{key}")) for key, value in at.items()]
    conditions = []
    if figure.split(".")[0] == cell:
        # A figure of the layout, such as CELL.area_um2, holds at no corner of its own
        names = []
    for corner_name in names:
        corner = corners[corner_name]
        for combination in itertools.product(*(values for _, values in axes)):
            chosen = dict(zip((key for key, _ in axes), combination))
            temp = chosen.pop("temp", corner["temp"])
            vdd = chosen.pop("vdd", corner["vdd"])
            params = dict(corner["params"]) | chosen
            base = Condition(corner["process"], temp, vdd, tuple(params.items()))
            if samples:
                conditions += [Condition(base.process, temp, vdd, base.params, sample) for sample in range(1, samples + 1)]
            else:
                conditions.append(base)
    about = spec.get("about", "")
    if not isinstance(about, str):
        raise LimitsError(f"{where} has an about that is not text")
    return Row(name, cell, figure, spec.get("unit", ""), minimum, maximum, bool(spec.get("stretch", False)),
               samples, tuple(conditions), about)


def rows_of(rows, cell):
    return [row for row in rows if row.cell == cell]


def worst(row, results):
    """The row's worst value and the condition where it occurred.

    results holds (condition, value) pairs. The worst is the largest value for a row with a maximum and the
    smallest for a row with a minimum. A missing or non-numeric value fails before any worst value is taken.
    """
    results = list(results)
    if not results:
        raise FigureError(f"{row.name}: no value to take the worst of")
    for condition, value in results:
        if not _is_number(value):
            raise FigureError(f"{row.name}: {row.figure} at {condition.where} is {value!r}, not a number")
    pick = max if row.maximum is not None else min
    return pick(results, key=lambda pair: pair[1])[::-1]
