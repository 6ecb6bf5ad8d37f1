"""Branch noise writer"""

import csv
import io
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import config as configuration
from .. import corners, spice
from .include import NoiseError, step_sigma

DECK = Path("benches") / "sensor_noise.sp"
FIGURES = ("white_a2hz", "white_check_a2hz", "flicker_a2")
# Largest relative difference between the density at the white point and ten times lower
FLATNESS = 0.02
PATHS = ("include", "table")
NUMBERS = ("window_ns", "step_ns", "band_low_hz")


def say(line):
    print(line, flush=True)


@dataclass(frozen=True)
class Settings:
    include: str
    table: str
    window_s: float
    step_s: float
    band_low_hz: float

    @property
    def white_hz(self):
        return 1 / (2 * self.window_s)


@dataclass(frozen=True)
class Branch:
    """The noise of one sensor half at one condition."""
    condition: corners.Condition
    white_a2hz: float
    check_a2hz: float
    flicker_a2: float

    @property
    def flatness(self):
        return self.check_a2hz / self.white_a2hz - 1


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_settings(config, where):
    """The [noise] section of a variant's configuration."""
    section = config.get("noise")
    if not isinstance(section, dict):
        raise NoiseError(f"{where} has no [noise] section")
    missing = [key for key in PATHS + NUMBERS if key not in section]
    if missing:
        raise NoiseError(f"{where} [noise] has no {', '.join(missing)}")
    for key in PATHS:
        if not isinstance(section[key], str) or not section[key]:
            raise NoiseError(f"{where} [noise] {key} must be a path, not {section[key]!r}")
    for key in NUMBERS:
        if not is_number(section[key]) or section[key] <= 0:
            raise NoiseError(f"{where} [noise] {key} must be a number above zero, not {section[key]!r}")
    settings = Settings(section["include"], section["table"], 1e-9 * section["window_ns"], 1e-9 * section["step_ns"],
                        float(section["band_low_hz"]))
    if settings.band_low_hz >= settings.white_hz:
        raise NoiseError(f"{where} [noise] band_low_hz = {settings.band_low_hz:g} Hz is not below 1 / (2 window_ns) "
                         f"= {settings.white_hz:.4g} Hz")
    return settings


def describe(condition):
    return f"{condition.process}, {condition.temp:g} C, {condition.vdd:g} V"


def folder_name(condition):
    return f"{condition.process}_{condition.temp:g}C_{condition.vdd:g}V"


def decision_conditions(rows):
    """Every condition of the decision bench's rows, without mismatch, in the order of the limits."""
    found = dict.fromkeys(condition.nominal for row in rows if row.bench == "decision" for condition in row.conditions)
    if not found:
        raise NoiseError("the limits have no row of the decision bench")
    return list(found)


def branch_of(condition, result):
    """The figures of one run, as run_all returns them; a failed run or a figure that can't be used is refused."""
    where = describe(condition)
    found, message = result if result is not None else (None, "it returned nothing")
    if message:
        raise NoiseError(f"{where}: the run failed: {message}")
    if not found:
        raise NoiseError(f"{where}: the run printed no figure")
    values = []
    for name in FIGURES:
        if name not in found:
            raise NoiseError(f"{where}: the run printed no {name}")
        value = found[name]
        if not is_number(value):
            raise NoiseError(f"{where}: {name} = {value!r} is not a finite number")
        if value <= 0:
            raise NoiseError(f"{where}: {name} = {value:.4g} must be above zero")
        values.append(float(value))
    return Branch(condition, *values)


def check_flat(branch):
    if abs(branch.flatness) > FLATNESS:
        raise NoiseError(f"{describe(branch.condition)}: the spectrum is not flat within {100 * FLATNESS:g} %, "
                         f"{branch.check_a2hz:.4g} A^2/Hz ten times below the white point against "
                         f"{branch.white_a2hz:.4g} A^2/Hz at it")
    return branch


def judge(condition, result):
    return check_flat(branch_of(condition, result))


def largest(branches, name):
    """The branch with the largest value of a figure, the first one of equal values."""
    if not branches:
        raise NoiseError("no condition to take the largest value from")
    return max(branches, key=lambda branch: getattr(branch, name))


def number(value):
    """A value in plain e-notation with seven significant digits."""
    mantissa, exponent = f"{value:.6e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{exponent}"


def include_text(command, settings, branches):
    density = largest(branches, "white_a2hz")
    flicker = largest(branches, "flicker_a2")
    sigma = step_sigma(density.white_a2hz, settings.step_s)
    lines = [
        f"* Written by {command}; edits are overwritten",
        f"* inoise_density is the largest white density of one sensor half at 1/(2T) = {settings.white_hz:.4g} Hz "
        f"over {len(branches)} conditions, at {describe(density.condition)}",
        "* inoise_sigma is the sigma of a source held for noise_step with that density",
        f"* iflicker_sigma is the root of the largest flicker variance from {settings.band_low_hz:g} Hz to "
        f"{settings.white_hz:.4g} Hz, at {describe(flicker.condition)}",
        f".param noise_step={number(settings.step_s)}",
        f".param inoise_density={number(density.white_a2hz)}",
        f".param inoise_sigma={number(sigma)}",
        f".param iflicker_sigma={number(math.sqrt(flicker.flicker_a2))}",
    ]
    return "\n".join(lines) + "\n"


def table_text(command, settings, branches):
    out = io.StringIO()
    out.write(f"# Written by {command}; edits are overwritten\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(("process", "temp", "vdd", "white_a2hz", "flicker_a2", "sigma_at_step_a"))
    for branch in branches:
        condition = branch.condition
        writer.writerow((condition.process, f"{condition.temp:g}", f"{condition.vdd:g}", number(branch.white_a2hz),
                         number(branch.flicker_a2), number(step_sigma(branch.white_a2hz, settings.step_s))))
    return out.getvalue()


def report_line(branch, settings):
    sigma = step_sigma(branch.white_a2hz, settings.step_s)
    return (f"  {describe(branch.condition):<20} white {branch.white_a2hz:.4g} A^2/Hz ({100 * branch.flatness:+.2f} % "
            f"ten times lower), flicker {branch.flicker_a2:.4g} A^2, sigma {1e9 * sigma:.4g} nA at "
            f"{1e9 * settings.step_s:g} ns")


def replace_together(texts):
    """Write each text beside its path first and then move them all in, so a failed write leaves no half set."""
    staged = []
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        spare = path.with_name(path.name + ".new")
        spare.write_text(text)
        staged.append((spare, path))
    for spare, path in staged:
        os.replace(spare, path)


def write_noise(root, variant, workers, out=None, command=None, folder=None, progress=say):
    """siksize noise: run the sensor deck at every decision condition and write the include and the table.

    Returns 0 when both were written. Raises NoiseError, before anything is written, when a run fails or a
    condition's figures can't be used.
    """
    root = Path(root).resolve()
    started = time.monotonic()
    command = command or f"siksize noise {variant}"
    try:
        variant, config = configuration.load_variant(variant, root)
        rows = corners.read_limits(root / config["limits"])
    except (configuration.ConfigError, corners.LimitsError) as error:
        raise NoiseError(str(error)) from None
    if "sense_latch" not in configuration.own_cells(config):
        source = configuration.taken_cells(config).get("sense_latch")
        raise NoiseError(f"{variant} draws no sense latch of its own"
                         + (f"; it takes sense_latch from {source}, so run siksize noise {source}" if source else ""))
    settings = read_settings(config, f"cfg/{variant}.toml")
    conditions = decision_conditions(rows)
    deck = root / DECK
    if not deck.is_file():
        raise NoiseError(f"{deck} does not exist")

    # Run every condition in its own folder, on a netlist without cells
    folder = Path(folder) if folder else root / "build" / "noise" / variant
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text("* The sensor noise deck instantiates no cell\n")
    params = (("window_ns", 1e9 * settings.window_s), ("band_low_hz", settings.band_low_hz))
    runs = [spice.BenchRun(deck, cells, folder / folder_name(condition), condition, params, models="signoff",
                           expect=FIGURES) for condition in conditions]
    progress(f"siksize noise: {len(runs)} runs of {DECK} for {variant} on {workers} workers, "
             f"white point {settings.white_hz:.4g} Hz, flicker band from {settings.band_low_hz:g} Hz")
    results = spice.run_all(runs, workers, progress, label="siksize noise")

    # Judge every condition before anything is written
    branches, problems = [], []
    for condition, result in zip(conditions, results):
        try:
            branch = branch_of(condition, result)
            progress(report_line(branch, settings))
            branches.append(check_flat(branch))
        except NoiseError as error:
            problems.append(str(error))
            progress(f"  {error}")
    if problems:
        raise NoiseError(f"{len(problems)} of {len(runs)} conditions failed, so nothing was written; the first: "
                         f"{problems[0]}")

    # Write the include and the table
    if out is None:
        include, table = root / settings.include, root / settings.table
    else:
        out = Path(out) if Path(out).is_absolute() else root / out
        include, table = out / Path(settings.include).name, out / Path(settings.table).name
    replace_together({include: include_text(command, settings, branches),
                      table: table_text(command, settings, branches)})

    # Report the chosen values
    density = largest(branches, "white_a2hz")
    flicker = largest(branches, "flicker_a2")
    sigma = step_sigma(density.white_a2hz, settings.step_s)
    progress(f"siksize noise: largest white density {density.white_a2hz:.4g} A^2/Hz at {describe(density.condition)}, "
             f"sigma {1e9 * sigma:.4g} nA at a {1e9 * settings.step_s:g} ns step")
    progress(f"siksize noise: largest flicker variance {flicker.flicker_a2:.4g} A^2 at {describe(flicker.condition)}, "
             f"sigma {1e9 * math.sqrt(flicker.flicker_a2):.4g} nA")
    for path in (include, table):
        shown = path.relative_to(root) if path.is_relative_to(root) else path
        progress(f"siksize noise: wrote {shown}")
    progress(f"siksize noise: {len(runs)} conditions in {time.monotonic() - started:.1f} s")
    return 0


def main(args, root=None):
    root = Path(root or Path.cwd())
    command = " ".join(["siksize noise", args.variant, *([f"--workers {args.workers}"] if args.workers else []),
                        *([f"--out {args.out}"] if args.out else [])])
    workers = args.workers or len(os.sched_getaffinity(0))
    try:
        return write_noise(root, args.variant, workers, out=args.out, command=command)
    except (NoiseError, spice.SpiceError, OSError) as error:
        print(f"siksize noise: {error}", file=sys.stderr)
        return 1
