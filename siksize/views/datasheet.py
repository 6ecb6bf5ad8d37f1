"""Datasheet of a variant from its sign-off run"""

import csv
import datetime
import hashlib
import json
import math
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

from .. import corners
from ..config import own_cells, taken_cells
from ..draw.devices import SizingError, devices, load_sizing
from .common import CORNERS, USES, DatasheetError, netlist_ports, read_pins

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
REPORT_KEYS = ("version", "name", "verdict", "figures", "checks", "inputs")

# Port functions; supplies get their ranges from the limits
FUNCTIONS = {
    "sense_latch": {
        "CLK": "low precharges, high evaluates",
        "LEFT": "latch node, discharged by the left sensor drain, wire as a matched pair with RIGHT",
        "RIGHT": "latch node, discharged by the right sensor drain, wire as a matched pair with LEFT",
        "Q": "high when the left branch carried more current",
        "QB": "high when the right branch carried more current",
        "VSS": "ground, also the substrate tap",
    },
    "level_shifter": {
        "A": "input in the VDD domain",
        "Y": "output in the VDDIO domain, at the level of A",
        "VSS": "ground, also the substrate tap",
    },
}


def number(value, digits=4):
    if value is None:
        return "–"
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# Folders that siksize views writes after sign-off. Another variant's datasheet step may have rewritten them
# already, and no sign-off run reads them.
WRITTEN_BY_VIEWS = ("views", "doc/datasheets")


def commit_of(root):
    """The checked-out commit, and whether tracked files other than the written views differ from it."""
    if shutil.which("git") is None:
        raise DatasheetError("git is not on PATH, so the datasheet can't name the commit of its figures")
    found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise DatasheetError(f"{root} is no git checkout, so the datasheet can't name the commit of its figures")
    changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no", "--", ".",
                              *(f":(exclude){folder}" for folder in WRITTEN_BY_VIEWS)],
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise DatasheetError(f"git status failed in {root}: {changed.stderr.strip()}")
    return found.stdout.strip(), bool(changed.stdout.strip())


# Inputs

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; the datasheet is written after sign-off "
                             f"(signoff run signoff/NAME.toml, or make)")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report")
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path} has figures or checks that are not tables")
    if report.get("not_run"):
        raise DatasheetError(f"{path} is from a run that left out {', '.join(report['not_run'])}; "
                             f"the datasheet needs a whole run")
    return report


def read_values(path, rows):
    """Each row's value at each condition, from signoff's spec/values.csv; every condition of every row is needed."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; the datasheet needs the values of a whole sign-off run")
    names = {row.name for row in rows}
    values = defaultdict(dict)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUE_COLUMNS}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            name, where, text = fields[0], fields[1], fields[2]
            if name not in names:
                raise DatasheetError(f"{path}, line {line}: {name!r} is no row of the limits")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: the value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {line}: the value {text!r} is not finite")
            if where in values[name]:
                raise DatasheetError(f"{path}, line {line}: {name} at {where} is given twice")
            values[name][where] = value

    # Every condition of every row
    for row in rows:
        if not row.conditions:
            if len(values[row.name]) != 1:
                raise DatasheetError(f"{path} has {len(values[row.name])} values of {row.name}, not one")
            continue
        wanted = {condition.where for condition in row.conditions}
        missing = sorted(wanted - set(values[row.name]))
        if missing:
            raise DatasheetError(f"{path} lacks {row.name} at {len(missing)} of its {len(wanted)} conditions, "
                                 f"first at {missing[0]}")
        extra = sorted(set(values[row.name]) - wanted)
        if extra:
            raise DatasheetError(f"{path} gives {row.name} at {extra[0]}, which is no condition of the row")
    return values


def worst_of(row, values):
    """The row's worst value and its condition, as a text."""
    if not row.conditions:
        (where, value), = values.items()
        return value, where
    pairs = [(condition, values[condition.where]) for condition in row.conditions]
    value, condition = corners.worst(row, pairs)
    return value, condition.where


def corner_worst(row, values, corner):
    pairs = [(condition, values[condition.where]) for condition in row.conditions if condition.process == corner]
    return corners.worst(row, pairs)[0] if pairs else None


# Datasheet

class Datasheet:
    def __init__(self, variant, root, config):
        self.variant = variant
        self.root = Path(root)
        self.config = config
        self.folder = self.root / "build" / "signoff" / variant
        self.report = read_report(self.folder / "report.json")
        if self.report["name"] != variant:
            raise DatasheetError(f"report.json is of {self.report['name']!r}, not of {variant}")
        self.check_inputs()
        self.check_settings()
        try:
            self.rows = corners.read_limits(self.root / config["limits"])
        except corners.LimitsError as error:
            raise DatasheetError(str(error)) from None
        self.values = read_values(self.folder / "spec" / "values.csv", self.rows)

        # Each row's worst value, which must be the report's
        self.worst = {}
        for row in self.rows:
            try:
                value, where = worst_of(row, self.values[row.name])
            except corners.FigureError as error:
                raise DatasheetError(str(error)) from None
            reported = self.report["figures"].get(f"spec.{row.name}")
            if not isinstance(reported, (int, float)) or isinstance(reported, bool):
                raise DatasheetError(f"report.json lacks the figure spec.{row.name}")
            if not math.isclose(value, reported, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{row.name}: values.csv gives the worst {value:g} at {where}, "
                                     f"report.json {reported:g}")
            self.worst[row.name] = (value, where)

        commit, changed = commit_of(self.root)
        finished = datetime.datetime.fromtimestamp((self.folder / "report.json").stat().st_mtime, datetime.UTC)
        self.run = {"name": self.report["name"], "version": self.report["version"],
                    "verdict": self.report["verdict"], "commit": commit + ("+" if changed else ""),
                    "changed": changed, "finished": finished.strftime("%Y-%m-%d %H:%M UTC")}

    def check_inputs(self):
        """Refuse a report whose inputs have changed since its run."""
        inputs = self.report["inputs"]
        if not isinstance(inputs, dict) or not inputs:
            raise DatasheetError("report.json names no inputs, so it can't be tied to this tree")
        for name, digest in sorted(inputs.items()):
            path = self.root / name
            if not path.is_file():
                raise DatasheetError(f"{name}, an input of the sign-off run, no longer exists")
            if sha256(path) != digest:
                raise DatasheetError(f"{name} has changed since the sign-off run; sign off again first")

    def check_settings(self):
        """Refuse a report older than the configurations, which its list of inputs leaves out."""
        made = (self.folder / "report.json").stat().st_mtime
        for name in (f"signoff/{self.variant}.toml", self.config["limits"], f"cfg/{self.variant}.toml"):
            path = self.root / name
            if not path.is_file():
                raise DatasheetError(f"{name} does not exist")
            if path.stat().st_mtime > made:
                raise DatasheetError(f"{name} was changed after the sign-off run; sign off again first")

    def lef_status(self, cell):
        check = self.report["checks"].get("lef")
        if not isinstance(check, dict):
            return "missing"
        items = [item for item in check.get("items", []) if str(item.get("name", "")).startswith(f"{cell}/")]
        if not items:
            return "missing"
        bad = [item["status"] for item in items if item.get("status") != "pass"]
        return bad[0] if bad else "pass"

    def status(self, row):
        value, _ = self.worst[row.name]
        if row.meets(value):
            return "met"
        return "missed (stretch)" if row.stretch else "missed"

    def misses(self, row):
        values = self.values[row.name]
        return sum(not row.meets(value) for value in values.values()), len(values)

    # Tables

    def supply_range(self, cell, name):
        key = name.lower()
        found = set()
        for row in corners.rows_of(self.rows, cell):
            for condition in row.conditions:
                value = condition.vdd if key == "vdd" else dict(condition.params).get(key)
                if value is not None:
                    found.add(float(value))
        if not found:
            raise DatasheetError(f"the limits give no {name} for {cell}")
        return f"supply, {min(found):g} to {max(found):g} V"

    def port_table(self, cell):
        netlist = self.root / "designs" / self.variant / "netlists" / f"{cell}.spice"
        lines = ["| Port | Direction | Use | Function |", "|---|---|---|---|"]
        for name, direction in netlist_ports(netlist, cell):
            function = FUNCTIONS.get(cell, {}).get(name)
            if function is None:
                function = self.supply_range(cell, name) if name in USES else ""
            lines.append(f"| {name} | {direction.lower()} | {USES.get(name, 'SIGNAL').lower()} | {function} |")
        return lines

    def device_table(self, cell):
        try:
            found = devices(cell, load_sizing(self.root / self.config["sizing"]))
        except SizingError as error:
            raise DatasheetError(str(error)) from None
        lines = ["| Device | Group | Model | W (um) | L (um) | m | Drain | Gate | Source |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for device in found:
            lines.append(f"| {device.name} | {device.group} | {device.model} | {device.w:g} | {device.l:g} | "
                         f"{device.m} | {device.drain} | {device.gate} | {device.source} |")
        return lines

    def size(self, cell):
        lef = self.root / "build" / self.variant / "views" / f"{cell}.lef"
        if not lef.is_file():
            raise DatasheetError(f"{lef} does not exist; siksize views {self.variant} --only lef writes it")
        _, found = read_pins(lef.read_text())
        if "size" not in found:
            raise DatasheetError(f"{lef} has no SIZE")
        return found["size"]

    def limit_text(self, row):
        parts = []
        if row.minimum is not None:
            parts.append(f"≥ {row.minimum:g}")
        if row.maximum is not None:
            parts.append(f"≤ {row.maximum:g}")
        return " and ".join(parts)

    def worst_table(self, cell):
        lines = ["| Row | Meaning | Limit | Worst | Unit | Where | Runs outside | Status |",
                 "|---|---|---|---|---|---|---|---|"]
        for row in corners.rows_of(self.rows, cell):
            value, where = self.worst[row.name]
            outside, total = self.misses(row)
            name = f"{row.name} (stretch)" if row.stretch else row.name
            lines.append(f"| {name} | {row.about} | {self.limit_text(row)} | {number(value)} | {row.unit} | "
                         f"{where} | {outside} of {total} | {self.status(row)} |")
        return lines

    def corner_table(self, cell):
        lines = ["| Row | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
        for row in corners.rows_of(self.rows, cell):
            if not row.conditions:
                continue
            try:
                found = [corner_worst(row, self.values[row.name], corner) for corner in CORNERS]
            except corners.FigureError as error:
                raise DatasheetError(str(error)) from None
            lines.append(f"| {row.name} | {row.unit} | " + " | ".join(number(value) for value in found) + " |")
        return lines

    # Output

    def write(self, progress=print):
        from . import plots

        folder = self.root / "doc" / "datasheets"
        pictures = folder / self.variant
        pictures.mkdir(parents=True, exist_ok=True)
        written = plots.draw_all(self, pictures, progress)
        path = folder / f"{self.variant}.md"
        path.write_text(self.text(written))
        progress(f"siksize views: wrote {path.relative_to(self.root)}")
        return written + [path]

    def text(self, pictures):
        run = self.run
        pictures = {path.stem: f"{self.variant}/{path.name}" for path in pictures}
        changed = " with the changes to tracked files that the checkout holds" if run["changed"] else ""
        lines = [
            f"<!-- Generated by siksize views {self.variant} from build/signoff/{self.variant}/report.json and "
            f"spec/values.csv; edits are overwritten -->",
            f"# {self.variant} datasheet",
            "",
            f"The {self.variant} variant contains {self.contents()}. {self.drawn_here()} drawn on the SKY130 PDK and "
            f"signed off after extraction over five process corners, two temperatures, two values of each supply "
            f"and, where the limits ask for it, 40 mismatch samples.",
            "",
            f"Every figure on this page comes from one sign-off run: `signoff run signoff/{self.variant}.toml` "
            f"(signoff {run['version']}), finished {run['finished']}. Its inputs and configurations equal the "
            f"files of commit {run['commit']}{changed}, and its verdict was SIGNOFF {run['verdict']}.",
            "",
        ]
        if run["verdict"] != "PASS":
            lines += [f"The verdict is not PASS, so the variant is not signed off. The open items are listed in "
                      f"`signoff/pending`.", ""]
        own = own_cells(self.config)
        for cell, title in TITLES.items():
            if cell in own:
                lines += self.cell_section(cell, title, pictures)
        lines += self.taken_section()
        return "\n".join(lines).rstrip() + "\n"

    def contents(self):
        """The variant's cells in words, the I/O domain from the level shifter's rows."""
        parts = []
        taken = taken_cells(self.config)
        for cell in self.config["cells"]:
            noun, clause = DESCRIPTIONS[cell]
            if cell == "level_shifter":
                clause = clause.format(domain=self.supply_range(cell, "VDDIO").replace("supply, ", "VDDIO "))
            if cell in taken:
                noun += f" taken unchanged from {taken[cell]}"
            parts.append(f"{noun}, {clause}")
        return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + ", and " + parts[-1]

    def drawn_here(self):
        own = own_cells(self.config)
        if len(own) == len(self.config["cells"]):
            return "Both are" if len(own) == 2 else "Each is"
        return "Its own cell, the " + ", ".join(TITLES[cell].lower() for cell in own) + ", is"

    def taken_section(self):
        """Where each taken cell comes from and where its figures are signed off."""
        taken = taken_cells(self.config)
        if not taken:
            return []
        lines = ["## Cells taken from other variants", "",
                 f"{self.variant} takes these cells unchanged. It neither sizes nor draws them, and its own sign-off "
                 f"run does not judge them, because their rows are signed off once, in the variant that draws them.",
                 "", "| Cell | Taken from | Sizing, netlist and layout | Signed off by | Datasheet and views |",
                 "|---|---|---|---|---|"]
        for cell, source in taken.items():
            lines.append(f"| {cell} | {source} | `siksize size {source}`, `siksize draw {source}` "
                         f"(`designs/{source}/netlists/{cell}.spice`) | `signoff run signoff/{source}.toml` | "
                         f"`doc/datasheets/{source}.md`, `views/{source}/{cell}.lef`, `views/{source}/{cell}.v` |")
        return lines + [""]

    def cell_section(self, cell, title, pictures):
        area = self.report["figures"].get(f"{cell}.area_um2")
        wiring = self.report["figures"].get(f"{cell}.wiring_fF")
        lines = [f"## {title}", ""]
        if not isinstance(area, (int, float)) or not isinstance(wiring, (int, float)):
            raise DatasheetError(f"report.json lacks the figures {cell}.area_um2 and {cell}.wiring_fF")
        width, height = self.size(cell)
        lines += [f"The layout is {width:g} um wide and {height:g} um high ({area:.1f} um2 as signoff measures it) "
                  f"and carries {wiring:.1f} fF of extracted wiring capacitance. Its LEF abstract and behavioural "
                  f"Verilog model are `views/{self.variant}/{cell}.lef` and `views/{self.variant}/{cell}.v`.", ""]
        lines += ["### Ports", "", *self.port_table(cell), "", "### Devices", "", *self.device_table(cell), "",
                  "### Specification", "",
                  "Each row's worst value over every corner, condition and sample after extraction, against its "
                  "limit. A stretch row is a goal, not a limit.", "", *self.worst_table(cell), "",
                  "### Over the corners", "",
                  "The worst value of each row at each process corner, over both temperatures, the supplies and "
                  "the samples.", "", *self.corner_table(cell), ""]
        for stem, caption in plots_of(cell):
            if stem in pictures:
                lines += [f"![{caption}]({pictures[stem]})", "", f"*{caption}*", ""]
        return lines


TITLES = {"sense_latch": "Sense latch", "level_shifter": "Level shifter"}
DESCRIPTIONS = {
    "sense_latch": ("a clocked sense latch", "which decides which of two sensor branches carries more current"),
    "level_shifter": ("a level shifter", "which takes the decision from the 1.8 V core domain to the I/O domain "
                                         "({domain})"),
}


def plots_of(cell):
    if cell == "sense_latch":
        return [("latch_decision", "Decision at the slowest condition of latch_resolve, after extraction"),
                ("latch_corners", "Resolve time and supply current over the corners and temperatures"),
                ("latch_offset", "Input offset of the sense latch on the schematic, without the extracted wiring "
                                 "(Predictions study)")]
    return [("shifter_delays", "Level shifter delays over the corners and VDDIO")]
