"""Datasheet plots"""

import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .. import corners  # noqa: E402
from ..config import own_cells  # noqa: E402
from ..spice import BENCH_SPICEINIT, scaled_number  # noqa: E402
from .common import CORNERS, DatasheetError  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90
# PNG metadata without the library's version, so a rerun on another install writes the same file
METADATA = {"Software": None}
WAVES = ("clk", "left", "right", "q", "qb")
LABELS = {"temp": "{:g} °C", "vdd": "VDD {:g} V", "vddio": "VDDIO {:g} V"}

# The printed resolve time of the waveform run may differ from the run's by this much
RESOLVE_TOLERANCE_NS = 0.01
NGSPICE_MINUTES = 5


def row_named(sheet, name):
    found = [row for row in sheet.rows if row.name == name]
    if len(found) != 1:
        raise DatasheetError(f"the limits have no row {name}, which the datasheet plots")
    return found[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)
    return path


def draw_all(sheet, folder, progress=print):
    written = []
    for cell, drawers in (("sense_latch", (latch_decision, latch_corners, latch_offset)),
                          ("level_shifter", (shifter_delays,))):
        if cell not in own_cells(sheet.config):
            continue
        for drawer in drawers:
            path = drawer(sheet, folder)
            progress(f"siksize views: drew {path.relative_to(sheet.root)}")
            written.append(path)
    return written


# Decision waveforms

def run_folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def waveform_deck(text):
    """The run's own deck with every node of interest written after each transient."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    transients = [index for index, line in enumerate(lines) if line.strip().lower().startswith("tran ")]
    if len(starts) != 1 or len(transients) != 1 or transients[0] < starts[0]:
        raise DatasheetError("the decision deck has not exactly one .control section with one tran line")
    vectors = " ".join(f"v({name})" for name in WAVES)

    # Save the plotted nodes too where the deck saves only the nodes that it measures
    for index in range(starts[0], transients[0]):
        if lines[index].strip().lower().startswith("save "):
            lines[index] = f"{lines[index].rstrip()} {vectors}"
    lines.insert(transients[0] + 1, f"wrdata waves_$fraction {vectors}")
    lines.insert(starts[0] + 1, "set wr_singlescale")
    lines.insert(starts[0] + 2, "set wr_vecnames")
    return "\n".join(lines) + "\n"


def read_waves(path):
    """time and each node's voltage from a wrdata file with a header line."""
    if not path.is_file():
        raise DatasheetError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != ["time", *(f"v({name})" for name in WAVES)]:
        raise DatasheetError(f"{path} has the header {rows[0] if rows else None}, not time and {', '.join(WAVES)}")
    try:
        columns = list(zip(*[[float(word) for word in row] for row in rows[1:]]))
    except ValueError:
        raise DatasheetError(f"{path} holds a value that is not a number") from None
    if len(columns) != 1 + len(WAVES) or len(columns[0]) < 10:
        raise DatasheetError(f"{path} holds too few points")
    return columns[0], dict(zip(WAVES, columns[1:]))


def rerun_slowest(sheet):
    """Run the deck of the slowest decision run again with its waveforms written; returns the folder."""
    row_named(sheet, "latch_resolve")
    value, where = sheet.worst["latch_resolve"]
    source = sheet.folder / "spec" / "decision" / run_folder_name(where)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise DatasheetError(f"{source / name} does not exist, so the slowest decision run can't be shown")
    if shutil.which("ngspice") is None:
        raise DatasheetError("ngspice is not on PATH")

    # Run in a folder of its own
    folder = sheet.root / "build" / sheet.variant / "views" / "waveforms"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(waveform_deck((source / "run.sp").read_text()))
    # The figures depend on ngspice's compatibility mode, which signoff's runs set as these switches do
    (folder / ".spiceinit").write_text(BENCH_SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace", timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"the waveform run took longer than {NGSPICE_MINUTES} min") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DatasheetError(f"ngspice exited with {done.returncode} on the waveform run; see {folder / 'run.log'}")

    # The rerun must give the run's own resolve time
    printed = re.findall(r"^resolve_ns\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    if len(printed) != 1:
        raise DatasheetError(f"the waveform run printed {len(printed)} resolve_ns figures, not one")
    again = float(printed[0])
    if abs(again - value) > RESOLVE_TOLERANCE_NS:
        raise DatasheetError(f"the waveform run at {where} resolved in {again:g} ns, the sign-off run in {value:g} ns")
    return folder, where, value


def deck_times_ns(text):
    """The clock edge and the end of the evaluation of a decision deck, in ns."""
    edge = re.findall(r"^\s*let tclk = (\S+)\s*$", text, re.MULTILINE)
    ends = re.findall(r"^\s*tran \S+ (\S+)", text, re.MULTILINE)
    if len(edge) != 1 or len(ends) != 1:
        raise DatasheetError("the decision deck has not exactly one 'let tclk' and one tran line")
    try:
        return 1e9 * float(edge[0]), 1e9 * scaled_number(ends[0])
    except ValueError:
        raise DatasheetError(f"the decision deck's clock edge {edge[0]!r} or end {ends[0]!r} is not a number") from None


def latch_decision(sheet, folder):
    run, where, resolve = rerun_slowest(sheet)
    clock_ns, end_ns = deck_times_ns((run / "run.sp").read_text())
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, fraction, sign in zip(axes, ("0.08", "-0.08"), ("+", "−")):
        time, waves = read_waves(run / f"waves_{fraction}")
        nanoseconds = [value * 1e9 for value in time]
        for name, style in (("clk", ":"), ("left", "--"), ("right", "--"), ("q", "-"), ("qb", "-")):
            axis.plot(nanoseconds, waves[name], style, linewidth=1.2, label=name.upper())
        axis.axvline(clock_ns + resolve, color="grey", linewidth=0.8)
        axis.set_xlim(0, end_ns)
        axis.set_title(f"dI = {sign}8 %", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"sense_latch at {where}, resolve {resolve:.2f} ns", fontsize=9)
    return save(figure, folder / "latch_decision.png")


# Figures over the corners

def series(sheet, name, keys):
    """The row's worst value at each corner for each combination of the named condition keys."""
    row = row_named(sheet, name)
    groups = {}
    for condition in row.conditions:
        found = {"temp": condition.temp, "vdd": condition.vdd, **dict(condition.params)}
        label = ", ".join(LABELS[key].format(found[key]) for key in keys)
        groups.setdefault(label, {}).setdefault(condition.process, []).append(
            (condition, sheet.values[name][condition.where]))
    lines = {}
    for label, by_corner in groups.items():
        points = []
        for corner in CORNERS:
            pairs = by_corner.get(corner)
            points.append(None if not pairs else corners.worst(row, pairs)[0])
        lines[label] = points
    return row, lines


def draw_lines(axis, lines):
    """One line for each series over the corners, leaving out the corners where it has no value."""
    for label, points in lines.items():
        chosen = [(index, value) for index, value in enumerate(points) if value is not None]
        axis.plot([index for index, _ in chosen], [value for _, value in chosen], "o-", markersize=3,
                  linewidth=1, label=label)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.grid(alpha=0.3)


def plot_series(axis, row, lines, ylabel):
    draw_lines(axis, lines)
    axis.axhline(row.limit, color="red", linewidth=0.8, linestyle="--")
    axis.set_ylabel(ylabel)
    axis.set_ylim(0, row.limit * 1.1)


def latch_corners(sheet, folder):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    row, lines = series(sheet, "latch_resolve", ("temp", "vdd"))
    plot_series(axes[0], row, lines, "worst resolve time of 40 samples (ns)")
    row, lines = series(sheet, "latch_supply", ("temp", "vdd"))
    plot_series(axes[1], row, lines, "supply current (uA)")
    axes[1].legend(fontsize=7)
    figure.suptitle("sense_latch after extraction; dashed: limit", fontsize=9)
    return save(figure, folder / "latch_corners.png")


def shifter_delays(sheet, folder):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, name in zip(axes, ("shifter_rise", "shifter_fall")):
        row, lines = series(sheet, name, ("vddio",))
        draw_lines(axis, lines)
        axis.set_title(f"{name.split('_')[1]} (limit {row.limit:g} ns)", fontsize=9)
        axis.set_ylim(bottom=0)
    axes[0].set_ylabel("delay (ns)")
    axes[1].legend(fontsize=7)
    figure.suptitle("level_shifter after extraction, 100 fF load, worst over temperature and VDD", fontsize=9)
    return save(figure, folder / "shifter_delays.png")


# Offset distribution

def read_offsets(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; siksize size VARIANT --check writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path} lacks its first line, which names the run that wrote it")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != ["where", "sample", "offset_pct"]:
        raise DatasheetError(f"{path}: the header is {header}, not where, sample, offset_pct")
    values = []
    for line, fields in enumerate(reader, start=3):
        if len(fields) != 3:
            raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not 3")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {line}: the offset {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {line}: the offset {fields[2]!r} is not finite")
        values.append(value)
    if len(values) < 2:
        raise DatasheetError(f"{path} holds {len(values)} offsets, too few for a distribution")
    return lines[0][2:], values


def latch_offset(sheet, folder):
    source, values = read_offsets(sheet.root / "designs" / sheet.variant / "offsets.csv")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=40, color="tab:blue", alpha=0.8)
    for limit, style in ((8, "--"), (2, ":")):
        for sign in (1, -1):
            axis.axvline(sign * limit, color="red", linewidth=0.8, linestyle=style)
    axis.set_xlabel("input offset (% of the 5 uA branch current)")
    axis.set_ylabel("samples")
    outside = {limit: sum(abs(value) > limit for value in values) for limit in (8, 2)}
    axis.set_title(f"{len(values)} bisected samples on the schematic over every corner and condition\n"
                   f"mean {mean:+.2f} %, sigma {sigma:.2f} %; {outside[8]} beyond ±8 % (dashed), "
                   f"{outside[2]} beyond ±2 % (dotted)", fontsize=9)
    axis.grid(alpha=0.3)
    return save(figure, folder / "latch_offset.png")
