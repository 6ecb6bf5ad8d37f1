"""Sizing: predictions against ngspice, and the search"""

import csv
import io
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import corners, kit, lut, netlist, spice
from ..config import ConfigError, load_variant, own_cells, taken_cells
from ..draw.devices import CELLS, SizingError, devices, load_sizing
from . import equations, offset, search, verify
from .benches import BENCHES, OFFSET_DECK, slug
from .candidate import Evaluator

# A prediction that misses ngspice by more than this is listed in signoff/pending
MISS_PCT = 20.0

DECISION_ROWS = {"correct_8pct": 8.0, "correct_2pct": 2.0}
PASS_FAIL = ("correct_8pct", "correct_2pct", "held")

# Predicted spread of a mismatch row's figure, added to its nominal value for the worst of 40 samples
SPREAD = {"rise_ns": "rise_sigma_ns", "fall_ns": "fall_sigma_ns", "skew_ns": "skew_sigma_ns"}


class SizeError(Exception):
    pass


@dataclass
class Line:
    """One printed row: its limit, the predicted and simulated worst values and where they occurred."""
    row: corners.Row
    predicted: float
    predicted_where: str
    simulated: float | None
    simulated_where: str
    compared: str  # what the difference compares
    difference_pct: float | None
    miss: bool


def say(line):
    print(line, flush=True)


def resolve_config(name_or_path, root):
    """The variant's name and configuration, from the configuration's path (read from where it points) or its name."""
    root = Path(root)
    try:
        variant, config = load_variant(name_or_path, root)
    except ConfigError as error:
        raise SizeError(str(error)) from None
    if not isinstance(config.get("limits"), str):
        raise SizeError(f"the configuration of {variant} ({name_or_path}) has no limits = \"...\" path")
    return variant, config


def sized_cells(variant, config, rows):
    """The variant's own cells, which it sizes; a taken cell is sized and signed off by the variant that draws it."""
    for cell, source in taken_cells(config).items():
        if corners.rows_of(rows, cell):
            raise SizeError(f"{config['limits']} holds rows of {cell}, which {variant} takes from {source}; "
                            f"its rows are signed off in {source}")
    return own_cells(config)


# Predictions

def row_prediction(row, figures):
    """The row's predicted figure at one condition from the cell's predicted figures."""
    quantity = row.quantity
    if quantity not in figures:
        raise SizeError(f"the hand equations give no {quantity} for {row.name}")
    value = figures[quantity]
    if row.samples and quantity in SPREAD:
        value += equations.LARGEST_OF_40 * figures[SPREAD[quantity]]
    return value


def predict_all(rows, sized, tables):
    """Predicted figures of every cell at every nominal condition that its rows hold at."""
    predicted = {}
    for row in rows:
        if row.bench is None:
            continue
        for condition in row.conditions:
            key = (row.cell, condition.nominal)
            if key not in predicted:
                predicted[key] = equations.predict(row.cell, sized[row.cell], condition.nominal, tables)
    return predicted


# Tables

def lengths_to_cover(sizing, config=None):
    """(where, device, length) for the kit's minimum lengths, every group of the sizing and the config's length bounds.

    Bounds are read from [bounds.CELL.GROUP] tables as l = [low, high].
    """
    lengths = [(f"kit minimum of {device}", device, limits["min_l"]) for device, limits in kit.DEVICES.items()]

    # Collect the sized groups of every cell in the sizing
    cells = [cell for cell in sizing if cell in CELLS]
    if not cells:
        raise lut.LutError(f"the sizing holds none of the cells {', '.join(CELLS)}")
    for cell in cells:
        try:
            found = devices(cell, sizing)
        except SizingError as error:
            raise lut.LutError(str(error)) from None
        groups = {device.group: device for device in found}
        lengths += [(f"sizing {cell}.{group}", device.model, device.l) for group, device in groups.items()]

    # Collect the length bounds of the search
    bounds = (config or {}).get("bounds", {})
    if not isinstance(bounds, dict):
        raise lut.LutError("the config's bounds are not a table")
    for cell, groups in bounds.items():
        if cell not in CELLS or not isinstance(groups, dict):
            raise lut.LutError(f"bounds.{cell} names no cell; the cells are {', '.join(CELLS)}")
        for group, bound in groups.items():
            where = f"bounds.{cell}.{group}"
            if group not in CELLS[cell]["groups"] or not isinstance(bound, dict):
                raise lut.LutError(f"{where} names no group of {cell}")
            if "l" not in bound:
                continue
            pair = bound["l"]
            if not isinstance(pair, list) or len(pair) != 2:
                raise lut.LutError(f"{where}.l must be [low, high], not {pair!r}")
            low, high = (lut.finite(value, f"{where}.l") for value in pair)
            if not 0 < low <= high:
                raise lut.LutError(f"{where}.l must be [low, high] with 0 < low <= high, not {pair!r}")
            model = CELLS[cell]["groups"][group]
            lengths += [(f"{where}.l low", model, low), (f"{where}.l high", model, high)]
    return lengths


def build_tables(rows, sized, sizing, config, workers, progress):
    """The gm/ID tables of the cells' devices at the rows' corners, once the grids hold every condition and length."""
    types = sorted({device.model for found in sized.values() for device in found})
    processes = sorted({condition.process for row in rows for condition in row.conditions}, key=kit.CORNERS.index)
    try:
        outside = lut.uncovered(rows, lut.GRIDS) + lut.uncovered_lengths(lengths_to_cover(sizing, config), lut.GRIDS)
    except lut.LutError as error:
        raise SizeError(f"the tables' coverage can't be checked: {error}") from None
    if outside:
        raise SizeError(f"the tables' grids leave out {len(outside)} points of the limits or sizing, the first: {outside[0]}")
    try:
        return lut.ensure(types, processes, workers, progress=progress)
    except (lut.LutError, kit.KitError, spice.SpiceError) as error:
        raise SizeError(f"the tables can't be built: {error}") from None


# Simulations

def plan_runs(rows, root, folder, netlists):
    """One bench run for each bench and condition that some row needs, shared between the rows."""
    runs = {}
    for row in rows:
        if row.bench is None:
            continue
        if row.bench not in BENCHES:
            raise SizeError(f"{row.name} needs the bench {row.bench}, which siksize does not know")
        for condition in row.conditions:
            key = (row.bench, condition)
            if key not in runs:
                runs[key] = spice.BenchRun(root / BENCHES[row.bench], netlists[row.cell],
                                           folder / "runs" / row.bench / slug(condition), condition)
    return runs


def offset_runs(rows, root, folder, netlists):
    """One bisection of the input offset for each sample of the decision rows."""
    runs = {}
    for row in rows:
        if row.bench != "decision" or row.quantity not in DECISION_ROWS:
            continue
        wanted = [condition for condition in row.conditions if condition not in runs]
        made = offset.offset_runs(netlists[row.cell], wanted, folder / "runs" / "offset", root / OFFSET_DECK)
        runs.update(zip(wanted, made))
    return runs


def drawn_area(cell, found, folder):
    """The bounding box that the layout writer draws for the cell, in um2."""
    from ..draw import layout

    if cell not in layout.DRAWERS:
        raise SizeError(f"the layout writer cannot draw {cell}")
    width, height = layout.DRAWERS[cell](found, folder / "magic" / cell, folder / "gds" / f"{cell}.gds")
    return width * height


# Comparison

def difference(predicted, simulated):
    if simulated is None or not math.isfinite(simulated):
        return None
    if simulated == 0:
        return 0.0 if predicted == 0 else math.inf
    return 100.0 * (predicted - simulated) / abs(simulated)


def compare(rows, predicted, simulated, offsets, sized, areas):
    """One Line for each row: the worst predicted and simulated values, and how far they differ."""
    lines = []
    for row in rows:
        if row.bench is None:
            value = equations.area(row.cell, sized[row.cell])
            found = areas.get(row.cell)
            change = difference(value, found)
            lines.append(Line(row, value, "layout", found, "layout", "area", change,
                              change is None or abs(change) > MISS_PCT))
            continue

        # Worst predicted and simulated values over the row's conditions
        wanted = [(condition, row_prediction(row, predicted[(row.cell, condition.nominal)])) for condition in row.conditions]
        by_nominal = {}
        for condition, value in wanted:
            by_nominal.setdefault(condition.nominal, value)
        best_guess, guess_where = corners.worst(row, list(by_nominal.items()))
        results = [(condition, simulated.get((row.bench, condition), {}).get(row.quantity)) for condition in row.conditions]
        value, where = corners.worst(row, results)

        if row.quantity in DECISION_ROWS:
            line = decision_line(row, best_guess, guess_where, value, where, predicted, offsets)
        elif row.quantity in PASS_FAIL:
            line = Line(row, best_guess, guess_where.where, value, where.where, "pass or fail", None, best_guess != value)
        else:
            change = difference(best_guess, value)
            line = Line(row, best_guess, guess_where.where, value, where.where, "worst value", change,
                        abs(change) > MISS_PCT)
        lines.append(line)
    return lines


def decision_line(row, best_guess, guess_where, value, where, predicted, offsets):
    """A decision row compares the predicted offset sigma with that of the bisected offsets, at each condition."""
    if not offsets:
        raise SizeError(f"{row.name}: no bisected offsets to compare its prediction with")
    worst_change, worst_where = 0.0, None
    for nominal, samples in offsets.items():
        if len(samples) < 2:
            raise SizeError(f"{row.name}: {len(samples)} bisected offsets at {nominal.where}, too few for a sigma")
        sigma = offset.spread(samples)
        guess = predicted[(row.cell, nominal)]["offset_sigma_pct"]
        change = difference(guess, sigma)
        if worst_where is None or abs(change) > abs(worst_change):
            worst_change, worst_where = change, nominal
    return Line(row, best_guess, guess_where.where, value, where.where,
                f"offset sigma, largest difference at {worst_where.where}", worst_change,
                abs(worst_change) > MISS_PCT or best_guess != value)


# Output

def number(value):
    if value is None:
        return "none"
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e6:
        return f"{value:.0f}" if abs(value) < 10 else f"{value:.1f}"
    return f"{value:.4g}"


def table(lines, shifter_area):
    head = ("row", "limit", "predicted", "where", "simulated", "where", "simulated row", "difference", "compared")
    body = []
    for line in lines:
        row = line.row
        limit = f"{'<=' if row.sense == 'max' else '>='} {number(row.limit)} {row.unit}".strip()
        change = "n/a" if line.difference_pct is None else f"{line.difference_pct:+.1f} %"
        mark = " MISS" if line.miss else ""
        verdict = "met" if row.meets(line.simulated) else "missed"
        body.append((row.name + (" (stretch)" if row.stretch else ""), limit, number(line.predicted), line.predicted_where,
                     number(line.simulated), line.simulated_where, verdict, change + mark, line.compared))
    if shifter_area is not None:
        predicted, drawn = shifter_area
        change = difference(predicted, drawn)
        body.append(("level_shifter area (no row)", "none", number(predicted), "layout", number(drawn), "layout", "",
                     f"{change:+.1f} %", "area"))
    widths = [max(len(str(item)) for item in column) for column in zip(head, *body)]
    text = [" | ".join(str(item).ljust(width) for item, width in zip(head, widths))]
    text.append("-+-".join("-" * width for width in widths))
    text += [" | ".join(str(item).ljust(width) for item, width in zip(line, widths)) for line in body]
    return "\n".join(text)


def predictions_csv(command_line, lines, predicted, simulated, offsets, rows, shifter_area):
    """The predictions file: each row's worst values, and its prediction and simulation at every condition."""
    out = io.StringIO()
    out.write(f"# Written by {command_line}; edits are overwritten\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(("row", "where", "predicted", "simulated", "difference_pct", "compared"))
    for line in lines:
        change = "" if line.difference_pct is None else f"{line.difference_pct:.1f}"
        writer.writerow((line.row.name, "worst", f"{line.predicted:.6g}", number(line.simulated), change,
                         f"{line.compared}; predicted at {line.predicted_where}; simulated at {line.simulated_where}"))
    if shifter_area is not None:
        writer.writerow(("level_shifter.area_um2", "worst", f"{shifter_area[0]:.6g}", f"{shifter_area[1]:.6g}",
                         f"{difference(*shifter_area):.1f}", "area; no row"))
    for row in rows:
        if row.bench is None:
            continue
        nominal = {}
        for condition in row.conditions:
            value = simulated.get((row.bench, condition), {}).get(row.quantity)
            nominal.setdefault(condition.nominal, []).append(value)
        for condition, values in nominal.items():
            guess = row_prediction(row, predicted[(row.cell, condition)])
            found, _ = corners.worst(row, [(condition, value) for value in values])
            change = difference(guess, found) if row.quantity not in PASS_FAIL + tuple(DECISION_ROWS) else None
            writer.writerow((row.name, condition.where, f"{guess:.6g}", number(found),
                             "" if change is None else f"{change:.1f}",
                             "worst of 40 samples" if row.samples else "nominal"))
    for condition, samples in offsets.items():
        guess = predicted[("sense_latch", condition)]["offset_sigma_pct"]
        sigma = offset.spread(samples)
        writer.writerow(("offset_sigma_pct", condition.where, f"{guess:.6g}", f"{sigma:.6g}",
                         f"{difference(guess, sigma):.1f}", f"sigma of {len(samples)} bisected offsets"))
    return out.getvalue()


def offsets_csv(command_line, bisections, found):
    """Each sample's bisected input offset, in the order of the bisection runs."""
    if len(bisections) != len(found):
        raise SizeError(f"{len(found)} offsets for {len(bisections)} bisections")
    out = io.StringIO()
    out.write(f"# Written by {command_line}; edits are overwritten\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(("where", "sample", "offset_pct"))
    for condition, value in zip(bisections, found):
        writer.writerow((condition.nominal.where, condition.sample, f"{value:.6g}"))
    return out.getvalue()


# Command

def check(name_or_path, root=None, workers=None, progress=say, command_line=None):
    """siksize size --check: predict every row, simulate it on the schematic, print both and write predictions.csv.

    Returns the exit status: 0 when every row was predicted and simulated, 1 when a run or a prediction failed.
    """
    root = Path(root or Path.cwd()).resolve()
    started = time.monotonic()
    variant, config = resolve_config(name_or_path, root)
    command_line = command_line or f"siksize size {name_or_path} --check"
    workers = workers or len(os.sched_getaffinity(0))

    # Read the limits and the sizing
    try:
        rows = corners.read_limits(root / config["limits"])
        own = sized_cells(variant, config, rows)
        sizing = load_sizing(root / config["sizing"])
        cells = [cell for cell in own if corners.rows_of(rows, cell)]
        sized = {cell: devices(cell, sizing) for cell in own}
    except (corners.LimitsError, SizingError) as error:
        raise SizeError(str(error)) from None
    progress(f"siksize size: {len(rows)} rows of {config['limits']} for {', '.join(cells)}")

    tables = build_tables(rows, sized, sizing, config, workers, progress)

    # Predict every row at every condition
    try:
        predicted = predict_all(rows, sized, tables)
    except equations.EquationError as error:
        raise SizeError(f"a hand equation failed: {error}") from None
    progress(f"siksize size: predicted {len(predicted)} cell conditions")

    # Write the candidate netlists and simulate every row
    folder = root / "build" / "size" / variant
    netlists = {cell: netlist.write(cell, sizing, folder / "netlists" / f"{cell}.spice") for cell in own}
    runs = plan_runs(rows, root, folder, netlists)
    bisections = offset_runs(rows, root, folder, netlists)
    everything = list(runs.values()) + list(bisections.values())
    progress(f"siksize size: {len(runs)} bench runs and {len(bisections)} offset bisections on {workers} workers")
    results = spice.run_all(everything, workers, progress, label="siksize size")
    failures = [(run, message) for run, (found, message) in zip(everything, results) if message]
    if failures:
        for run, message in failures[:10]:
            progress(f"siksize size: run failed at {run.condition.where}: {message}")
        raise SizeError(f"{len(failures)} of {len(everything)} runs failed, so no worst value is taken")
    simulated = {key: result[0] for key, result in zip(runs, results)}
    try:
        found = offset.offsets(results[len(runs):], list(bisections)) if bisections else []
    except offset.OffsetError as error:
        raise SizeError(f"an offset bisection failed: {error}") from None
    offsets = {}
    for condition, value in zip(bisections, found):
        offsets.setdefault(condition.nominal, []).append(value)

    # Draw the layouts for the area
    areas = {}
    for cell in own:
        try:
            areas[cell] = drawn_area(cell, sized[cell], folder / "layout")
        except Exception as error:
            raise SizeError(f"the layout of {cell} can't be drawn: {spice.one_line(error)}") from None
    shifter_area = None
    if "level_shifter" in sized:
        shifter_area = (equations.area("level_shifter", sized["level_shifter"]), areas["level_shifter"])

    # Compare and report
    try:
        lines = compare(rows, predicted, simulated, offsets, sized, areas)
    except corners.FigureError as error:
        raise SizeError(str(error)) from None
    progress(table(lines, shifter_area))
    path = root / "designs" / variant / "predictions.csv"
    path.write_text(predictions_csv(command_line, lines, predicted, simulated, offsets, rows, shifter_area))
    if bisections:
        offsets_path = root / "designs" / variant / "offsets.csv"
        offsets_path.write_text(offsets_csv(command_line, list(bisections), found))
        progress(f"siksize size: wrote {offsets_path.relative_to(root)}")
    misses = [line.row.name for line in lines if line.miss]
    progress(f"siksize size: wrote {path.relative_to(root)}; predictions that miss by more than {MISS_PCT:g} %: "
             f"{', '.join(misses) or 'none'}; {time.monotonic() - started:.0f} s")
    return 0


# Search

def merged_sizing(sizings, committed):
    """The searched cells' sizings, and every other cell as committed."""
    merged = {cell: sizings.get(cell, groups) for cell, groups in committed.items()}
    for cell, groups in sizings.items():
        merged.setdefault(cell, groups)
    return merged


def write_sizing(path, header, sizings, committed):
    path.write_text(verify.sizing_text(header, merged_sizing(sizings, committed)))
    return path


def describe(candidate, rows, settings):
    """One line of a candidate's area, objective and each constraint."""
    value, constraints = search.judge(candidate, rows, settings)
    parts = [f"{name} {amount:+.3f}" for name, amount in constraints.items()]
    return f"{candidate.cell} trial {candidate.number}: area {candidate.area or 0:.1f} um2, objective {value:.1f}; " + ", ".join(parts)


def trials_csv(path, candidates, rows, settings):
    """Every trial of every cell with its sizing, area, objective and constraints, as last judged."""
    out = io.StringIO()
    out.write("# Written by siksize size; trials of the last search\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(("cell", "trial", "state", "area_um2", "objective", "seconds", "sizing", "constraints"))
    for cell, found in candidates.items():
        for candidate in found:
            state = "crashed" if candidate.crashed else "refused" if candidate.refused else (
                "feasible" if search.feasible(candidate, rows, settings) else "infeasible")
            value, constraints = (None, {}) if candidate.crashed else search.judge(candidate, rows, settings)
            sizing = " ".join(f"{group}={table['w']:g}/{table['l']:g}x{table['m']}" for group, table in candidate.sizing.items())
            writer.writerow((cell, candidate.number, state, f"{candidate.area or 0:.2f}",
                             "" if value is None else f"{value:.2f}", f"{candidate.seconds:.1f}", sizing,
                             " ".join(f"{name}={amount:.3f}" for name, amount in constraints.items())))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(out.getvalue())


def raise_guards(verdict, candidates, rows, settings, progress):
    """Raise the margin factor for a missed decision row, and a missed row's guard to the ratio on its candidate."""
    for name in verdict.missed:
        row = next(row for row in rows if row.name == name)
        if row.quantity == "correct_8pct":
            settings.margin_factor += settings.margin_step
            progress(f"siksize size: {name} missed after extraction, so the margin factor rises to {settings.margin_factor:g}")
            continue
        kind = search.guard_kind(row)
        candidate = candidates.get(row.cell)
        if kind is None or candidate is None or row.bench not in candidate.results:
            progress(f"siksize size: {name} missed after extraction, and no guard band of the search bears on it")
            continue
        schematic, _ = search.worst_of(row, candidate.results[row.bench])
        if schematic <= 0:
            progress(f"siksize size: {name} missed after extraction, and its schematic worst of {schematic:g} "
                     f"gives no ratio to raise the {kind} guard band to")
            continue
        ratio = math.ceil(1000 * verdict.figures[name] / schematic) / 1000
        settings.guards[kind] = max(settings.guards[kind], ratio)
        progress(f"siksize size: {name} missed after extraction ({verdict.figures[name]:.4g} against "
                 f"{schematic:.4g} on the schematic), so the {kind} guard band rises to {settings.guards[kind]:g}")


def run_search(name_or_path, root=None, workers=None, progress=say, command_line=None, cells=None, trials=None,
               verify_rounds=True, evaluate=None):
    """siksize size: search each cell's sizing, verify the best through sign-off and write the sizing.

    Returns the exit status: 0 once a candidate of every cell is written, 1 when the rounds run out.
    """
    root = Path(root or Path.cwd()).resolve()
    started = time.monotonic()
    variant, config = resolve_config(name_or_path, root)
    command_line = command_line or f"siksize size {name_or_path}"
    try:
        settings = search.read_settings(config)
        rows = corners.read_limits(root / config["limits"])
        committed = load_sizing(root / config["sizing"])
        own = sized_cells(variant, config, rows)
        taken = [cell for cell in cells or [] if cell in taken_cells(config)]
        if taken:
            source = taken_cells(config)[taken[0]]
            raise SizeError(f"{', '.join(taken)} is taken from {source}, which sizes it (siksize size {source})")
        cells = cells or [cell for cell in own if corners.rows_of(rows, cell)]
        unknown = [cell for cell in cells if cell not in own]
        if unknown:
            raise SizeError(f"{', '.join(unknown)} is not a cell of {variant}; its cells are {', '.join(own)}")
        starts = {cell: search.load_start(root / settings.start, cell) for cell in cells}
        for cell in cells:
            search.params_of(settings.bounds[cell], starts[cell])
    except (search.SearchError, corners.LimitsError, SizingError) as error:
        raise SizeError(str(error)) from None
    workers = workers or settings.workers
    trials = trials or settings.trials
    progress(f"siksize size: searching {', '.join(cells)} of {variant} with seed {settings.seed}, {trials} trials "
             f"and {settings.more_trials} more in each further round, on {workers} workers")

    # Build the tables that the searched cells need
    if evaluate is None:
        sized = {cell: devices(cell, {cell: starts[cell]}) for cell in cells}
        tables = build_tables([row for row in rows if row.cell in cells], sized, starts, config, workers, progress)
        noise = config.get("noise", {}).get("include") if isinstance(config.get("noise"), dict) else None
        evaluate = Evaluator(root, variant, rows, settings, tables, root / "build" / "size" / variant / "search",
                             workers, progress, includes=[noise] if noise else [])
    else:
        tables = None

    candidates = {cell: [] for cell in cells}
    rounds = settings.rounds if verify_rounds else 1
    for round_number in range(rounds):
        # Search each cell, going on from the trials that it has
        for cell in cells:
            if round_number and cell == "sense_latch" and hasattr(evaluate, "rescreen"):
                for candidate in candidates[cell]:
                    if candidate.simulated and candidate.factor < settings.margin_factor - 1e-9:
                        evaluate.rescreen(candidate)
            count = trials if round_number == 0 else settings.more_trials
            candidates[cell] = search.search_cell(cell, rows, settings, evaluate, starts[cell], count, candidates[cell],
                                                  round_number, progress)
        leaders = {cell: search.best(candidates[cell], rows, settings) for cell in cells}
        trials_csv(root / "build" / "size" / variant / "trials.csv", candidates, rows, settings)
        for cell, leader in leaders.items():
            if leader:
                progress(f"siksize size: best {describe(leader, rows, settings)}")
        lacking = [cell for cell, leader in leaders.items() if leader is None]
        if lacking:
            progress(f"siksize size: round {round_number + 1} found no feasible candidate of {', '.join(lacking)}")
            continue

        header = (f"# Written by {command_line} with seed {settings.seed} and {trials} trials of each cell "
                  f"({settings.more_trials} more in each further round), round {round_number + 1}; edits are overwritten")
        sizings = {cell: leader.sizing for cell, leader in leaders.items()}
        if not verify_rounds:
            path = write_sizing(root / config["sizing"], header, sizings, committed)
            progress(f"siksize size: wrote {path.relative_to(root)} without Verify; {time.monotonic() - started:.0f} s")
            return 0

        # Verify the best candidates through sign-off
        try:
            # A cell that is not searched is drawn and signed off as committed
            verdict = verify.verify(root, variant, config, rows, merged_sizing(sizings, committed), header,
                                    root / "build" / "size" / variant / f"verify-{round_number + 1}", workers, tables,
                                    progress)
        except (verify.VerifyError, offset.OffsetError, spice.SpiceError, equations.EquationError) as error:
            raise SizeError(f"Verify failed: {error}") from None
        for row in rows:
            if row.name in verdict.figures:
                mark = "missed" if row.name in verdict.missed else ("stretch" if row.stretch else "met")
                progress(f"siksize size: Verify {row.name}: {verdict.texts[row.name] or verdict.figures[row.name]} ({mark})")
        if verdict.offset:
            value, where = verdict.offset
            progress(f"siksize size: Verify: the worst bisected offset is {value:+.2f} % at {where.where}, "
                     f"against the 8 % input")
        if verdict.passed:
            path = write_sizing(root / config["sizing"], header, sizings, committed)
            progress(f"siksize size: Verify passed in round {round_number + 1}; wrote {path.relative_to(root)}; "
                     f"margin factor {settings.margin_factor:g}, guard bands "
                     + ", ".join(f"{kind} {value:g}" for kind, value in settings.guards.items())
                     + f"; {time.monotonic() - started:.0f} s")
            return 0
        if verdict.failed_checks:
            progress(f"siksize size: Verify: the checks {', '.join(verdict.failed_checks)} failed; see {verdict.folder}")
        raise_guards(verdict, leaders, rows, settings, progress)

    # Out of rounds
    for cell in cells:
        leader = search.best(candidates[cell], rows, settings)
        if leader is None:
            leader = min((candidate for candidate in candidates[cell] if not candidate.crashed and not candidate.refused),
                         key=lambda candidate: sum(max(0.0, amount) for amount in search.judge(candidate, rows, settings)[1].values()),
                         default=None)
        if leader:
            progress(f"siksize size: best of {cell}: {describe(leader, rows, settings)}")
    raise SizeError(f"the search ran out of its {rounds} rounds without a candidate that Verify passes")


def main(args):
    if args.workers is not None and args.workers < 1:
        print(f"siksize size: --workers must be at least 1, not {args.workers}", file=sys.stderr)
        return 2
    if args.trials is not None and args.trials < 1:
        print(f"siksize size: --trials must be at least 1, not {args.trials}", file=sys.stderr)
        return 2
    command_line = " ".join(["siksize size", *args.argv])
    try:
        if args.check:
            return check(args.config, workers=args.workers, command_line=command_line)
        status = run_search(args.config, workers=args.workers, command_line=command_line, cells=args.cell,
                            trials=args.trials, verify_rounds=not args.no_verify)
        if status == 0 and not args.no_verify and args.cell is None:
            return check(args.config, workers=args.workers, command_line=command_line)
        return status
    except SizeError as error:
        print(f"siksize size: {error}", file=sys.stderr)
        return 1
