"""Static check of the branch noise"""

import math
import re
import resource
import shutil
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from siksize.config import ConfigError, load_variant, own_cells, taken_cells
from siksize.corners import Condition
from siksize.kit import KitError
from siksize.noise.include import NoiseError, read_include
from siksize.spice import INCLUDE, BenchRun, SpiceError, absolute_includes, run_all

DECK = "sensor_noise_static.sp"
DECISION_DECK = "sense_latch_decision.sp"
SOURCE = re.compile(r"^(I[A-Z]+)\s+\S+\s+\S+\s+dc\s+0\s+trrandom\((.*)\)\s*$", re.IGNORECASE)
# Sources whose every trrandom argument must match the decision deck's, and those whose step may differ
SAME_SOURCES = ("INL", "INR")
SAME_BUT_STEP = ("IFL", "IFR")
DATA = "noise_probes.txt"
COLUMNS = ("time", "i(vnl)", "i(vnr)", "i(vfl)", "i(vfr)")
BRANCHES = (("LEFT", "i(vnl)", "i(vfl)"), ("RIGHT", "i(vnr)", "i(vfr)"))
NOMINAL = Condition("tt", 27.0, 1.8)

# Each band is SIGMAS standard errors wide on either side. The relative standard error of the mean square
# of N independent zero-mean Gaussian values is sqrt(2 / N).
SIGMAS = 4.0
# The fewest draws or windows that an estimate may rest on, which keeps its spread under 18 %
MINIMUM = 1000


class StaticError(Exception):
    """The check can't run."""


class MeasureError(Exception):
    """The realised noise can't be measured, which fails the check."""


class SourceError(Exception):
    """The decision deck's noise sources differ from the ones that the check runs, which fails the check."""


def noise_sources(text, where):
    """The trrandom arguments of each noise current source of a deck, by source name."""
    found = {}
    for line in text.splitlines():
        match = SOURCE.match(line.strip())
        if match:
            name = match[1].upper()
            if name in found:
                raise SourceError(f"{where} has two sources named {name}")
            found[name] = match[2].split()
    missing = [name for name in SAME_SOURCES + SAME_BUT_STEP if name not in found]
    if missing:
        raise SourceError(f"{where} has no trrandom source {', '.join(missing)}")
    return found


def decision_include(text, folder):
    """The noise include that the decision deck reads, resolved from the deck's folder."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and Path(match[3]).name == "noise.sp":
            found.append((Path(folder) / match[3]).resolve())
    if len(found) != 1:
        raise SourceError(f"benches/{DECISION_DECK} has {len(found)} includes of a noise.sp, not one")
    return found[0]


def check_sources(decision_text, static_text):
    """Refuse a decision deck whose noise sources are not the ones that the static bench realises."""
    decision = noise_sources(decision_text, f"benches/{DECISION_DECK}")
    static = noise_sources(static_text, f"benches/{DECK}")
    for name in SAME_SOURCES + SAME_BUT_STEP:
        ours, theirs = static[name], decision[name]
        if name in SAME_BUT_STEP:
            ours, theirs = ours[:1] + ours[2:], theirs[:1] + theirs[2:]
        if ours != theirs:
            raise SourceError(f"{name} of benches/{DECISION_DECK} is trrandom({' '.join(decision[name])}), "
                              f"which the static bench's trrandom({' '.join(static[name])}) does not stand for")


@dataclass(frozen=True)
class Figure:
    """One measured figure against its expected value; bias widens the band downwards."""
    name: str
    value: float
    reference: float
    unit: str
    count: int
    what: str
    bias: float = 0.0

    @property
    def ratio(self):
        return self.value / self.reference

    @property
    def spread(self):
        return SIGMAS * math.sqrt(2 / self.count)

    @property
    def low(self):
        return 1 - self.bias - self.spread

    @property
    def high(self):
        return 1 + self.spread

    @property
    def passed(self):
        return bool(math.isfinite(self.ratio) and self.low <= self.ratio <= self.high)

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.name:<34} {self.value:10.4g} {self.unit:<7} expected {self.reference:10.4g}  "
                f"ratio {self.ratio:6.3f}  band {self.low:.3f} to {self.high:.3f}  "
                f"({self.count} {self.what})  {verdict}")


@dataclass(frozen=True)
class Run:
    label: str
    divisor: int
    bench: BenchRun


def holds(time, current):
    """The held values of a stepped source and how long each was held.

    The first time point is the operating point. A draw shows from the time point after the step boundary
    on, so a hold ends at the last time point that still carries its value, and the final hold ends with
    the run.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 3:
        raise MeasureError(f"{len(time)} time points are too few to find the draws")
    values, times = current[1:], time[1:]
    ends = np.append(np.flatnonzero(values[1:] != values[:-1]), len(values) - 1)
    edges = np.concatenate(([time[0]], times[ends]))
    return values[ends], np.diff(edges)


def white_density(values, durations):
    """One-sided density at low frequency of a held source, in A^2/Hz: 2 sigma^2 step for equal holds."""
    values, durations = np.asarray(values, float), np.asarray(durations, float)
    return float(2 * np.sum(values ** 2 * durations ** 2) / np.sum(durations))


def window_charges(time, current, window):
    """Charge in back-to-back windows from the first time point, integrating the current as ngspice does."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    count = int((time[-1] - time[0]) // window)
    if count < 1:
        return np.zeros(0)
    steps = np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * steps)))

    # Interpolate the integral of the piecewise-linear current at each window edge
    edges = time[0] + window * np.arange(count + 1)
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    offset = edges - time[index]
    rise = current[index + 1] - current[index]
    slope = np.divide(rise, steps[index], out=np.zeros_like(rise), where=steps[index] > 0)
    charge = cumulative[index] + current[index] * offset + slope * offset ** 2 / 2
    return np.diff(charge)


def held_bias(step, window):
    """Relative shortfall of the charge variance of a held step against white noise, for windows of random phase."""
    return step / (3 * window)


def read_probes(path, points=None):
    """The probe currents that the deck wrote, by column name."""
    path = Path(path)
    if not path.is_file():
        raise StaticError(f"{path} does not exist; the run wrote no probe currents")
    with path.open(errors="replace") as lines:
        header = tuple(lines.readline().split())
        if not header:
            raise StaticError(f"{path} is empty")
        if header != COLUMNS:
            raise StaticError(f"{path} has the columns {' '.join(header)}, not {' '.join(COLUMNS)}")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(lines, ndmin=2)
        except ValueError as error:
            raise StaticError(f"{path} can't be read as numbers: {error}") from None
    if table.shape[0] == 0:
        raise StaticError(f"{path} holds no time points")
    if table.shape[1] != len(COLUMNS):
        raise StaticError(f"{path} holds {table.shape[1]} numbers a line, not {len(COLUMNS)}")
    if points is not None and len(table) != points:
        raise StaticError(f"{path} holds {len(table)} time points, but the run reported {points:.0f}")

    # Check the values
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 2
        raise MeasureError(f"{path}:{row} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise StaticError(f"{path} has time running backwards")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def enough(count, what, where):
    if count < MINIMUM:
        raise MeasureError(f"{where} gave {count} {what}, fewer than the {MINIMUM} that the band needs")


def run_figures(probes, label, parameters, window, flicker):
    """Figures of one run: white density and window charge on both branches, and the per-cycle variance."""
    # Mean squares are taken about zero, so an offset in a realised source counts against it
    density = parameters["inoise_density"]
    figures = []
    for branch, white, cycle in BRANCHES:
        time = probes["time"]
        values, durations = holds(time, probes[white])
        enough(len(values), "draws", f"the white source on {branch} ({label})")
        step = float(np.mean(durations))
        figures.append(Figure(f"white density {branch}, {label}", white_density(values, durations), density,
                              "A^2/Hz", len(values), f"draws of {step * 1e9:.3g} ns"))

        if flicker:
            values, _ = holds(time, probes[cycle])
            enough(len(values), "draws", f"the per-cycle source on {branch}")
            figures.append(Figure(f"per-cycle variance {branch}", float(np.mean(values ** 2)),
                                  parameters["iflicker_sigma"] ** 2, "A^2", len(values), "draws"))

        if step > window:
            raise MeasureError(f"the white source on {branch} ({label}) holds for {step * 1e9:.3g} ns, longer than "
                               f"the {window * 1e9:.3g} ns window")
        # The windows run back to back, so their phases spread over the step and the band reaches down by
        # the held step's shortfall h/3T, which the decisions see too
        charges = window_charges(time, probes[white], window)
        enough(len(charges), "windows", f"the white source on {branch} ({label})")
        figures.append(Figure(f"charge variance {branch}, {label}", float(np.mean(charges ** 2)),
                              density * window / 2, "C^2", len(charges), f"windows of {window * 1e9:.3g} ns",
                              held_bias(step, window)))
    return figures


def verdict(figures):
    failed = [figure for figure in figures if not figure.passed]
    if failed:
        return 1, f"noise check FAIL: {len(failed)} of {len(figures)} figures outside their bands"
    return 0, f"noise check PASS: {len(figures)} figures within their bands"


def deck_copy(deck, include):
    """The deck's text with its noise include replaced and its other includes anchored at its own folder."""
    if not deck.is_file():
        raise StaticError(f"{deck} does not exist")
    lines, replaced = [], 0
    for line in deck.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line.strip())
        if match and Path(match[3]).name == "noise.sp":
            lines.append(f'.include "{include}"')
            replaced += 1
        else:
            lines.append(absolute_includes(line, deck.parent))
    if replaced != 1:
        raise StaticError(f"{deck} has {replaced} includes of a noise.sp, not one")
    return "\n".join(lines) + "\n"


def with_seed(text, seed):
    """The deck's text with the random seed set at the start of its control block."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise StaticError(f"the static noise deck has {len(starts)} .control lines, not one")
    lines.insert(starts[0] + 1, f"setseed {seed}")
    return "\n".join(lines) + "\n"


def plan(root, variant, include):
    """The include's parameters, the window and the two runs, with their folders laid out."""
    variant, config = load_variant(variant, root)
    section = config.get("noise")
    if not isinstance(section, dict):
        raise StaticError(f"cfg/{variant}.toml has no [noise] section")
    window_ns = section.get("window_ns")
    if isinstance(window_ns, bool) or not isinstance(window_ns, (int, float)) or not 0 < window_ns < math.inf:
        raise StaticError(f"cfg/{variant}.toml [noise] needs window_ns, a positive number")
    if not isinstance(section.get("include"), str) or not section["include"]:
        raise StaticError(f"cfg/{variant}.toml [noise] needs include = \"...\"")
    configured = (root / section["include"]).resolve()
    if include is None:
        include = configured
    include = Path(include).resolve()
    parameters = read_include(include)
    text = deck_copy(root / "benches" / DECK, include)
    decision = root / "benches" / DECISION_DECK
    if not decision.is_file():
        raise StaticError(f"{decision} does not exist")
    decision_text = decision.read_text(errors="replace")
    check_sources(decision_text, text)

    # The decision deck must read the include that the configuration names, which siksize noise writes
    read = decision_include(decision_text, decision.parent)
    if read != configured:
        raise SourceError(f"benches/{DECISION_DECK} reads {read}, but cfg/{variant}.toml [noise] names {configured}")

    # Lay out the chosen step and half of it at the same density
    # Each run gets a seed of its own. With one seed, the half step would draw the step's values again, scaled.
    runs = []
    for label, divisor in (("step", 1), ("half step", 2)):
        folder = root / "build" / variant / "noise" / "static" / label.replace(" ", "-")
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / DECK).write_text(with_seed(text, divisor))
        (folder / "cells.sp").write_text("* Written by siksize noise --check; the static noise bench has no cells\n")
        params = ()
        if divisor > 1:
            params = (("noise_step", parameters["noise_step"] / divisor),
                      ("inoise_sigma", parameters["inoise_sigma"] * math.sqrt(divisor)))
        bench = BenchRun(folder / DECK, folder / "cells.sp", folder, NOMINAL, params, expect=("points",))
        runs.append(Run(label, divisor, bench))
    return include, parameters, window_ns * 1e-9, runs


def cant_run(progress, error):
    progress(f"noise check CAN'T RUN: {error}")
    return 2


def check(root, variant, workers=2, progress=print, include=None):
    """Run the static noise bench and judge the realised noise; returns 0 on a pass, 1 on a fail, 2 when it can't run."""
    root = Path(root).resolve()

    # The branch noise belongs to the decision bench of a variant that draws its own sense latch
    try:
        name, config = load_variant(variant, root)
    except ConfigError as error:
        return cant_run(progress, error)
    if "sense_latch" not in own_cells(config):
        source = taken_cells(config).get("sense_latch")
        if source is None:
            progress(f"noise check N/A: {name} has no sense latch, so no decision bench reads a branch noise include")
        else:
            progress(f"noise check N/A: {name} takes sense_latch from {source}, unchanged, and "
                     f"siksize noise {source} --check checks the noise of its decision bench")
        return 0
    try:
        include, parameters, window, runs = plan(root, variant, include)
    except SourceError as error:
        progress(f"noise check FAIL: {error}")
        return 1
    except (StaticError, NoiseError, ConfigError, OSError) as error:
        return cant_run(progress, error)
    progress(f"noise check of {include}: step {parameters['noise_step'] * 1e9:.4g} ns and half of it, "
             f"window {window * 1e9:.4g} ns")

    # Run both steps
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        results = run_all([run.bench for run in runs], workers, progress, label="static noise runs")
    except (SpiceError, KitError, OSError) as error:
        return cant_run(progress, error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    failed = [message for _, message in results if message is not None]
    if failed:
        return cant_run(progress, failed[0])

    # Measure the realised currents
    figures = []
    try:
        for run, (printed, _) in zip(runs, results):
            probes = read_probes(run.bench.folder / DATA, printed["points"])
            label = f"step {parameters['noise_step'] / run.divisor * 1e9:.4g} ns"
            figures += run_figures(probes, label, parameters, window, flicker=run.divisor == 1)
    except StaticError as error:
        return cant_run(progress, error)
    except MeasureError as error:
        for figure in figures:
            progress(figure.line())
        progress(f"noise check FAIL: {error}")
        return 1

    for figure in figures:
        progress(figure.line())
    progress(f"noise check: {len(runs)} ngspice runs took {seconds:.1f} s of CPU")
    status, line = verdict(figures)
    progress(line)
    return status
