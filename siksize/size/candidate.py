"""Trials of the sizing search on the schematic"""

import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from .. import corners, lut, netlist, spice
from ..draw.devices import SizingError, devices
from . import equations
from .benches import BENCHES, slug
from .search import Candidate, binding_rows

DECISION_DECK = BENCHES["decision"]
SCREEN_FIGURES = ("correct_8pct", "resolve_ns")
FRACTIONS = re.compile(r"^foreach fraction .*$", re.MULTILINE)
EXTRACT_MINUTES = 5


class CandidateError(Exception):
    pass


# The tables reach the pool's workers through fork, so that no task carries them
SHARED = {}


def predict_latch(item):
    found, condition = item
    return equations.latch(found, condition, SHARED["tables"])


def predict_in_pool(found, conditions, tables, workers):
    """The latch's predicted figures at each condition, computed side by side in the process pool."""
    SHARED["tables"] = tables
    results, errors = [None] * len(conditions), []

    def finished(index, result, error):
        results[index] = result
        if error is not None:
            errors.append(error)

    spice.pool(predict_latch, [(found, condition) for condition in conditions], workers, finished)
    if errors:
        raise errors[0]
    return dict(zip(conditions, results))


def screen_deck(deck, fraction, path):
    """The decision bench with only the two 8 % evaluations, each reduced to fraction of the branch current."""
    deck = Path(deck)
    text = deck.read_text()
    if len(FRACTIONS.findall(text)) != 1:
        raise CandidateError(f"{deck} has no single 'foreach fraction' line to reduce")
    lines = text.replace(FRACTIONS.findall(text)[0], f"foreach fraction {fraction:.6f} {-fraction:.6f}").splitlines()
    body = [spice.absolute_includes(line, deck.parent) for line in lines[1:]]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"Sense latch decision screen at dI = {100 * fraction:.3f} %, written by siksize size",
                               *body]) + "\n")
    return path


def screen_worst(cell, name, sense, pairs):
    """The worst of a screen's figures over its conditions, through the same worst-value function as the rows."""
    row = corners.Row(name, cell, f"screen.{name}", "", 0.0 if sense == "min" else None,
                      0.0 if sense == "max" else None, False, 0, tuple(condition for condition, _ in pairs))
    return corners.worst(row, pairs)[0]


def nominal_conditions(rows, bench):
    found = []
    for row in rows:
        if row.bench == bench:
            found += [condition.nominal for condition in row.conditions]
    return list(dict.fromkeys(found))


def wire_capacitance(text, net):
    """The extracted wiring capacitance on a net in F, from the Cw lines of an extracted netlist.

    With wire resistance a net is split into pieces named NET__*, and a capacitor between two pieces of the
    same net loads nothing, so it is left out.
    """
    def on_net(node):
        node = node.lower()
        return node == net.lower() or node.startswith(net.lower() + "__")

    total, found = 0.0, False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw"):
            ends = [on_net(words[1]), on_net(words[2])]
            if any(ends) and not all(ends):
                try:
                    total += float(words[3])
                except ValueError:
                    raise CandidateError(f"the extracted netlist has an unreadable capacitor: {line.strip()}") from None
                found = True
    if not found:
        raise CandidateError(f"the extracted netlist has no wiring capacitance on {net}")
    return total


class Evaluator:
    """Draws, predicts and simulates a candidate of either cell."""

    def __init__(self, root, variant, rows, settings, tables, folder, workers, progress=print, includes=()):
        self.root = Path(root)
        self.includes = tuple(includes)  # files under root that the benches read, such as the branch noise
        self.variant = variant
        self.rows = rows
        self.settings = settings
        self.tables = tables
        self.folder = Path(folder)
        self.workers = workers
        self.progress = progress

    def __call__(self, cell, number, params, sizing):
        started = time.monotonic()
        candidate = Candidate(cell, number, params, sizing)
        here = self.folder / "trials" / cell / f"{number:03d}"
        if here.exists():
            shutil.rmtree(here)
        try:
            found = devices(cell, {cell: sizing})
        except SizingError as error:
            candidate.refused = str(error)
            return candidate

        # Draw it first, so that a refused drawing costs no simulation
        from ..draw import layout
        from ..draw.place import PlacementError

        gds = here / "gds" / f"{cell}.gds"
        try:
            width, height = layout.DRAWERS[cell](found, here / "magic", gds)
            candidate.area = width * height
        except PlacementError as error:
            candidate.refused = f"the layout writer refused it: {spice.one_line(error)}"
            return candidate
        except Exception as error:
            # A missing tool or a fault of the writer fails this trial alone, and is reported as it goes
            candidate.crashed = f"the layout could not be drawn: {spice.one_line(error)}"
            return candidate

        try:
            if cell == "sense_latch":
                self.latch(candidate, found, here)
            else:
                self.shifter(candidate, found, here, gds)
        except (CandidateError, equations.EquationError, lut.LutError, spice.SpiceError, corners.FigureError,
                OSError) as error:
            candidate.crashed = spice.one_line(error)
        candidate.seconds = time.monotonic() - started
        return candidate

    def run(self, runs, cell):
        results = spice.run_all(list(runs.values()), self.workers, progress=lambda line: None, label=cell)
        failed = [(key, message) for key, (figures, message) in zip(runs, results) if message]
        if failed:
            raise CandidateError(f"{len(failed)} of {len(runs)} runs failed, the first at {failed[0][0][1].where}: "
                                 f"{failed[0][1]}")
        found = {}
        for (bench, condition), (figures, _) in zip(runs, results):
            found.setdefault(bench, {})[condition] = figures
        return found

    # Sense latch

    def latch(self, candidate, found, here):
        rows = binding_rows(self.rows, "sense_latch")
        decisions = nominal_conditions(rows, "decision")
        predicted = predict_in_pool(found, decisions, self.tables, self.workers)
        largest = equations.LARGEST_ABS_OF_40
        candidate.screen = {
            "offset_pct": {condition: largest * figures["offset_sigma_pct"] for condition, figures in predicted.items()},
            "total_pct": screen_worst("sense_latch", "total_pct", "max",
                                      [(condition, largest * figures["sigma_pct"]) for condition, figures in predicted.items()]),
            "margin_2pct_sigma": screen_worst("sense_latch", "margin_2pct_sigma", "min",
                                              [(condition, figures["margin_2pct_sigma"]) for condition, figures in predicted.items()]),
        }

        # Screen by the hand equations alone where the offset does not fit
        if self.settings.margin_factor * candidate.screen["total_pct"] >= 8.0:
            return
        path = netlist.write("sense_latch", {"sense_latch": candidate.sizing}, here / "sense_latch.spice")
        runs = self.decision_runs(candidate, path, here)
        for condition in nominal_conditions(rows, "power"):
            runs[("power", condition)] = spice.BenchRun(self.root / BENCHES["power"], path,
                                                        here / "runs" / "power" / slug(condition), condition)
        candidate.results = self.run(runs, "sense_latch")
        candidate.factor = self.settings.margin_factor

    def decision_runs(self, candidate, path, here):
        """The decision screen at each condition, with dI reduced by the factored offset predicted there."""
        runs = {}
        factor = self.settings.margin_factor
        for condition, offset_pct in candidate.screen["offset_pct"].items():
            fraction = (8.0 - factor * offset_pct) / 100
            if fraction <= 0:
                raise CandidateError(f"the factored offset {factor * offset_pct:.2f} % leaves no input at {condition.where}")
            folder = here / "runs" / f"decision_{factor:g}" / slug(condition)
            deck = screen_deck(self.root / DECISION_DECK, fraction, folder / "screen.sp")
            runs[("decision", condition)] = spice.BenchRun(deck, path, folder / "run", condition, expect=SCREEN_FIGURES)
        return runs

    def rescreen(self, candidate):
        """Run the decision screen again at the present margin factor, as a new round asks."""
        here = self.folder / "trials" / candidate.cell / f"{candidate.number:03d}"
        if self.settings.margin_factor * candidate.screen["total_pct"] >= 8.0:
            candidate.results.pop("decision", None)
            candidate.factor = self.settings.margin_factor
            return candidate
        try:
            runs = self.decision_runs(candidate, here / "sense_latch.spice", here)
            candidate.results.update(self.run(runs, "sense_latch"))
            candidate.factor = self.settings.margin_factor
        except (CandidateError, spice.SpiceError, OSError) as error:
            candidate.crashed = spice.one_line(error)
        return candidate

    # Level shifter

    def shifter(self, candidate, found, here, gds):
        rows = binding_rows(self.rows, "level_shifter")
        conditions = list(dict.fromkeys(nominal_conditions(rows, "delay") + nominal_conditions(rows, "static")))

        # Contention at the trip point with the extracted capacitance of X and a threshold shift against it
        wiring = wire_capacitance(self.extract(gds, here, candidate.sizing), "x")
        ratios, stalls = [], []
        for condition in conditions:
            bias = equations.ShifterBias(found, condition, self.tables)
            x_cap = bias.node_capacitances()["X"] + wiring
            figures = equations.contention(found, condition, self.tables, x_cap_f=x_cap,
                                           sigma_shift=self.settings.contention_sigma)
            ratios.append((condition, figures["trip_ratio"]))
            stalls.append((condition, figures["stall_ns"]))
        candidate.screen = {"trip_ratio": screen_worst("level_shifter", "trip_ratio", "min", ratios),
                            "stall_ns": screen_worst("level_shifter", "stall_ns", "max", stalls),
                            "x_wiring_ff": wiring * 1e15}
        if candidate.screen["trip_ratio"] < self.settings.contention_floor:
            return

        path = netlist.write("level_shifter", {"level_shifter": candidate.sizing}, here / "level_shifter.spice")
        runs = {}
        for bench in ("delay", "static"):
            for condition in nominal_conditions(rows, bench):
                runs[(bench, condition)] = spice.BenchRun(self.root / BENCHES[bench], path,
                                                          here / "runs" / bench / slug(condition), condition)
        candidate.results = self.run(runs, "level_shifter")

    def limits(self):
        """The files that the variant's sign-off configuration includes."""
        path = self.root / "signoff" / f"{self.variant}.toml"
        try:
            found = tomllib.loads(path.read_text()).get("include", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CandidateError(f"{path} can't be read: {error}") from None
        found = [found] if isinstance(found, str) else found
        if not isinstance(found, list) or not all(isinstance(name, str) for name in found):
            raise CandidateError(f"{path}: include must be a path or a list of paths")
        return found

    def extract(self, gds, here, candidate_sizing):
        """The candidate's extracted netlist from signoff extract, in a project of its own in the trial folder."""
        project = here / "extract"
        for name in (f"signoff/{self.variant}.toml", *self.limits()):
            (project / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(self.root / name, project / name)
        if not (project / "benches").exists():
            (project / "benches").symlink_to(self.root / "benches")

        # Compare the layout with the candidate's own schematic netlist
        designs = project / "designs" / self.variant
        designs.mkdir(parents=True, exist_ok=True)
        for name in self.includes:
            (project / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(self.root / name, project / name)
        netlist.write(gds.stem, {gds.stem: candidate_sizing}, designs / "netlists" / f"{gds.stem}.spice")
        target = project / "build" / self.variant / "gds" / gds.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(gds, target)
        command = ["signoff", "extract", f"signoff/{self.variant}.toml", gds.stem, "--out", "log", "--to", "out", "-j", "1"]
        try:
            done = subprocess.run(command, cwd=project, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                  timeout=EXTRACT_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise CandidateError(f"signoff extract took more than {EXTRACT_MINUTES} minutes in {project}") from None
        (project / "extract.log").write_text(done.stdout + done.stderr)
        extracted = project / "out" / f"{gds.stem}.spice"
        if done.returncode != 0 or not extracted.is_file():
            raise CandidateError(f"signoff extract failed (exit {done.returncode}); see {project / 'extract.log'}")
        return extracted.read_text()
