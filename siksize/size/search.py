"""Sizing search and its settings"""

import math
import tomllib
import warnings
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners, kit, lut
from ..config import own_cells
from ..draw.devices import CELLS

# Groups whose two devices are placed as common-centroid rows, searched by k with m = 2k
MATCHED = {"sense_latch": ("pair_nfet", "pair_pfet", "precharge")}

# Guard band of each row kind, by the figure that its bench prints
GUARD_KINDS = {
    "resolve_ns": "resolve",
    "supply_ua": "supply",
    "rise_ns": "rise",
    "fall_ns": "fall",
    "skew_ns": "skew",
    "low_ua": "static",
    "high_ua": "static",
}

# Guard bands that each cell's rows use
CELL_GUARDS = {"sense_latch": ("resolve", "supply"), "level_shifter": ("rise", "fall", "skew", "static")}

SEARCH_KEYS = ("seed", "trials", "more_trials", "startup_trials", "rounds", "workers", "margin_factor",
               "margin_step", "contention_floor", "contention_sigma", "supply_um2_per_ua", "margin_um2_per_sigma",
               "start")


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    """The range of one device group: width and length in um, and the unit count or row pairs."""
    cell: str
    group: str
    model: str
    w: tuple
    l: tuple
    k: tuple | None  # common-centroid row pairs of a matched group, m = 2k
    m: int  # unit count of a group that is not matched

    @property
    def name(self):
        return f"{self.cell}.{self.group}"


@dataclass
class Settings:
    seed: int
    trials: int
    more_trials: int
    startup_trials: int
    rounds: int
    workers: int
    margin_factor: float
    margin_step: float
    contention_floor: float
    contention_sigma: float
    supply_um2_per_ua: float
    margin_um2_per_sigma: float
    start: str
    guards: dict
    guard_runs: dict
    bounds: dict = field(default_factory=dict)  # cell -> [Bound]


def _number(value, where, low=None, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{where} must be a number, not {value!r}")
    if whole and not isinstance(value, int):
        raise SearchError(f"{where} must be a whole number, not {value!r}")
    if low is not None and value < low:
        raise SearchError(f"{where} must be at least {low:g}, not {value!r}")
    return value


def _pair(table, key, where):
    pair = table.get(key)
    if not isinstance(pair, list) or len(pair) != 2:
        raise SearchError(f"{where}.{key} must be [low, high]")
    low, high = (_number(value, f"{where}.{key}") for value in pair)
    if low > high:
        raise SearchError(f"{where}.{key} = [{low:g}, {high:g}] has its low end above its high end")
    return low, high


def read_bound(cell, group, table, grids=None):
    """One group's bound, refused when it leaves the kit's range or the tables' grid."""
    where = f"bounds.{cell}.{group}"
    if not isinstance(table, dict):
        raise SearchError(f"{where} must be a table with w, l and k or m")
    model = CELLS[cell]["groups"][group]
    limits = kit.DEVICES[model]
    least_w = max(limits["min_w"], CELLS[cell].get("min_w", {}).get(group, 0))
    w = _pair(table, "w", where)
    l = _pair(table, "l", where)
    if w[0] < least_w - 1e-9 or w[1] > limits["max_w"] + 1e-9:
        raise SearchError(f"{where}.w = [{w[0]:g}, {w[1]:g}] um leaves {least_w:g} to {limits['max_w']:g} um, "
                          f"the range of {model} in this cell")
    if l[0] < limits["min_l"] - 1e-9 or l[1] > limits["max_l"] + 1e-9:
        raise SearchError(f"{where}.l = [{l[0]:g}, {l[1]:g}] um leaves {limits['min_l']:g} to {limits['max_l']:g} um, "
                          f"the range of {model}")
    grid = lut.grid_of(model, grids)
    if l[0] < grid.lengths[0] - 1e-9 or l[1] > grid.lengths[-1] + 1e-9:
        raise SearchError(f"{where}.l = [{l[0]:g}, {l[1]:g}] um leaves the tables' lengths, "
                          f"{grid.lengths[0]:g} to {grid.lengths[-1]:g} um")

    # Matched groups take k, the others a fixed m
    if group in MATCHED.get(cell, ()):
        if "m" in table:
            raise SearchError(f"{where} is a matched group, so it takes k = [low, high] (m = 2k), not m")
        k = _pair(table, "k", where)
        if not all(float(value).is_integer() and value >= 1 for value in k):
            raise SearchError(f"{where}.k must be whole numbers of at least 1, not {list(k)}")
        return Bound(cell, group, model, w, l, (int(k[0]), int(k[1])), 0)
    if "k" in table:
        raise SearchError(f"{where} is not a matched group, so it takes m, not k")
    m = _number(table.get("m", 1), f"{where}.m", low=1, whole=True)
    unknown = sorted(set(table) - {"w", "l", "m"})
    if unknown:
        raise SearchError(f"{where} has unknown keys: {', '.join(unknown)}")
    return Bound(cell, group, model, w, l, None, m)


def read_settings(config, grids=None):
    """The search settings of a variant's configuration, each checked."""
    search = config.get("search")
    if not isinstance(search, dict):
        raise SearchError("the configuration has no [search] table")
    missing = [key for key in SEARCH_KEYS if key not in search]
    if missing:
        raise SearchError(f"[search] lacks {', '.join(missing)}")
    unknown = sorted(set(search) - set(SEARCH_KEYS))
    if unknown:
        raise SearchError(f"[search] has unknown keys: {', '.join(unknown)}")
    whole = {key: _number(search[key], f"search.{key}", low=low, whole=True)
             for key, low in (("seed", 0), ("trials", 1), ("more_trials", 0), ("startup_trials", 1), ("rounds", 1),
                              ("workers", 1))}
    real = {key: _number(search[key], f"search.{key}", low=low)
            for key, low in (("margin_factor", 1), ("margin_step", 0), ("contention_floor", 1),
                             ("contention_sigma", 0), ("supply_um2_per_ua", 0), ("margin_um2_per_sigma", 0))}
    if not isinstance(search["start"], str) or not search["start"]:
        raise SearchError("search.start must name the sizing file of the hand-equation start")

    # Guard bands of the variant's own cells, each with the sign-off runs that it came from
    guard = config.get("guard")
    if not isinstance(guard, dict):
        raise SearchError("the configuration has no [guard] table")
    cells = own_cells(config) if isinstance(config.get("cells"), list) else []
    guards, runs = {}, {}
    for kind in sorted({kind for cell in cells for kind in CELL_GUARDS.get(cell, ())}):
        entry = guard.get(kind)
        if not isinstance(entry, dict) or "ratio" not in entry or not isinstance(entry.get("runs"), str):
            raise SearchError(f"guard.{kind} needs ratio = N and runs = \"the sign-off runs that it came from\"")
        guards[kind] = float(_number(entry["ratio"], f"guard.{kind}.ratio", low=1))
        runs[kind] = entry["runs"]
    unknown = sorted(set(guard) - set(guards))
    if unknown:
        raise SearchError(f"[guard] has kinds that no own cell's rows use: {', '.join(unknown)}")

    settings = Settings(**whole, **real, start=search["start"], guards=guards, guard_runs=runs)

    # Bounds of every group of every cell
    bounds = config.get("bounds")
    if not isinstance(bounds, dict):
        raise SearchError("the configuration has no [bounds] table")
    for cell in cells:
        groups = bounds.get(cell)
        if not isinstance(groups, dict):
            raise SearchError(f"the configuration has no [bounds.{cell}] tables")
        missing = [group for group in CELLS[cell]["groups"] if group not in groups]
        if missing:
            raise SearchError(f"bounds.{cell} lacks the groups {', '.join(missing)}")
        unknown = sorted(set(groups) - set(CELLS[cell]["groups"]))
        if unknown:
            raise SearchError(f"bounds.{cell} has unknown groups: {', '.join(unknown)}")
        settings.bounds[cell] = [read_bound(cell, group, groups[group], grids) for group in CELLS[cell]["groups"]]
    return settings


# Parameter space

def space(bounds):
    """Optuna distributions of a cell's free parameters; a bound with one value is not searched."""
    import optuna

    found = {}
    for bound in bounds:
        if bound.w[1] > bound.w[0]:
            found[f"{bound.group}.w"] = optuna.distributions.FloatDistribution(bound.w[0], bound.w[1], step=0.01)
        if bound.l[1] > bound.l[0]:
            found[f"{bound.group}.l"] = optuna.distributions.FloatDistribution(bound.l[0], bound.l[1], step=0.01)
        if bound.k is not None and bound.k[1] > bound.k[0]:
            found[f"{bound.group}.k"] = optuna.distributions.IntDistribution(bound.k[0], bound.k[1])
    return found


def _snap(low, high, value):
    steps = round((value - low) / 0.01)
    return round(min(high, low + 0.01 * steps), 2)


def params_of(bounds, sizing):
    """The parameters that give a cell's sizing, refused where the sizing leaves a bound."""
    params = {}
    for bound in bounds:
        table = sizing.get(bound.group)
        if not isinstance(table, dict):
            raise SearchError(f"the sizing has no {bound.name}")
        w, l, m = table.get("w"), table.get("l"), table.get("m", 1)
        if not isinstance(w, (int, float)) or not bound.w[0] - 1e-9 <= w <= bound.w[1] + 1e-9:
            raise SearchError(f"{bound.name}.w = {w!r} lies outside its bound {list(bound.w)}")
        if not isinstance(l, (int, float)) or not bound.l[0] - 1e-9 <= l <= bound.l[1] + 1e-9:
            raise SearchError(f"{bound.name}.l = {l!r} lies outside its bound {list(bound.l)}")
        for key, value, low in (("w", w, bound.w[0]), ("l", l, bound.l[0])):
            if abs(_snap(low, math.inf, value) - value) > 1e-6:
                raise SearchError(f"{bound.name}.{key} = {value!r} is off the search's 0.01 um steps from {low:g}")
        if bound.w[1] > bound.w[0]:
            params[f"{bound.group}.w"] = round(w, 2)
        if bound.l[1] > bound.l[0]:
            params[f"{bound.group}.l"] = round(l, 2)
        if bound.k is not None:
            if m % 2 or not bound.k[0] <= m // 2 <= bound.k[1]:
                raise SearchError(f"{bound.name}.m = {m!r} is not 2k with k in {list(bound.k)}")
            if bound.k[1] > bound.k[0]:
                params[f"{bound.group}.k"] = m // 2
        elif m != bound.m:
            raise SearchError(f"{bound.name}.m = {m!r}, but its bound fixes m = {bound.m}")
    return params


def sizing_of(bounds, params):
    """A cell's sizing from its parameters, with each fixed group at its one value."""
    sizing = {}
    for bound in bounds:
        w = _snap(*bound.w, params.get(f"{bound.group}.w", bound.w[0]))
        l = _snap(*bound.l, params.get(f"{bound.group}.l", bound.l[0]))
        if bound.k is not None:
            m = 2 * params.get(f"{bound.group}.k", bound.k[0])
        else:
            m = bound.m
        sizing[bound.group] = {"w": w, "l": l, "m": m}
    return sizing


def corner_sizings(bounds, start):
    """The hand start, then each group at its lower and at its upper bound with the others at the start."""
    found = [("hand start", start)]
    for bound in bounds:
        for end, index in (("lower", 0), ("upper", 1)):
            sizing = {group: dict(table) for group, table in start.items()}
            table = sizing[bound.group]
            table["w"] = bound.w[index]
            table["l"] = bound.l[index]
            if bound.k is not None:
                table["m"] = 2 * bound.k[index]
            found.append((f"{bound.name} at its {end} bound", sizing))
    return found


def load_start(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"the hand start {path} does not exist")
    try:
        sizing = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"the hand start {path} can't be read: {error}") from None
    if not isinstance(sizing.get(cell), dict):
        raise SearchError(f"the hand start {path} has no [{cell}] tables")
    return sizing[cell]


def quiet_optuna():
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)


def guard_kind(row):
    return GUARD_KINDS.get(row.quantity)


def worst_of(row, results):
    """The row's worst value over its nominal conditions, through the one worst-value function."""
    wanted = []
    for condition in dict.fromkeys(condition.nominal for condition in row.conditions):
        wanted.append((condition, results.get(condition, {}).get(row.quantity)))
    return corners.worst(row, wanted)


# Candidates

@dataclass
class Candidate:
    """One trial's sizing of a cell and all that was found on it."""
    cell: str
    number: int
    params: dict
    sizing: dict  # the cell's groups
    area: float | None = None
    refused: str | None = None  # why the sizing or the drawing was refused
    crashed: str | None = None  # why a prediction or a run failed
    screen: dict = field(default_factory=dict)  # hand-equation figures of the screens
    results: dict = field(default_factory=dict)  # bench -> {nominal condition: figures}
    factor: float | None = None  # margin factor at which the decision screen ran
    seconds: float = 0.0

    @property
    def simulated(self):
        return bool(self.results)


def screen_names(cell):
    return {"sense_latch": ("offset",), "level_shifter": ("contention",)}.get(cell, ())


def binding_rows(rows, cell):
    return [row for row in corners.rows_of(rows, cell) if not row.stretch and row.bench is not None]


def row_constraint(row, candidate, settings):
    """How far a row's guarded worst value lies past its limit, as a fraction; zero or less is met."""
    bench = candidate.results.get(row.bench)
    if not bench:
        return 1.0
    if row.quantity == "correct_8pct" and (candidate.factor is None or candidate.factor < settings.margin_factor - 1e-9):
        return 1.0
    value, _ = worst_of(row, bench)
    if row.maximum is None:
        return row.minimum - value
    return value * settings.guards.get(guard_kind(row), 1.0) / row.maximum - 1.0


def judge(candidate, rows, settings):
    """The objective and the named constraints of a candidate under the present settings."""
    names = ["draw", *screen_names(candidate.cell), *(row.name for row in binding_rows(rows, candidate.cell))]
    if candidate.refused:
        return REFUSED_AREA, {name: 1.0 for name in names}
    constraints = {"draw": 0.0}
    screen = candidate.screen
    if candidate.cell == "sense_latch":
        constraints["offset"] = settings.margin_factor * screen["total_pct"] / 8.0 - 1.0
    elif candidate.cell == "level_shifter":
        constraints["contention"] = 1.0 - screen["trip_ratio"] / settings.contention_floor
    for row in binding_rows(rows, candidate.cell):
        constraints[row.name] = row_constraint(row, candidate, settings)
    return objective(candidate, rows, settings), constraints


# A refused candidate has no area; this stands in, far above any drawn cell
REFUSED_AREA = 1e6


def objective(candidate, rows, settings):
    """Drawn area, plus the supply current and less the 2 % margin, each weighted into um2."""
    value = candidate.area
    supply = [row for row in corners.rows_of(rows, candidate.cell)
              if row.quantity in ("supply_ua", "low_ua", "high_ua") and row.bench in candidate.results]
    if supply:
        value += settings.supply_um2_per_ua * max(worst_of(row, candidate.results[row.bench])[0] for row in supply)
    if "margin_2pct_sigma" in candidate.screen:
        from .equations import LARGEST_ABS_OF_40

        value -= settings.margin_um2_per_sigma * min(candidate.screen["margin_2pct_sigma"], LARGEST_ABS_OF_40)
    return value


def feasible(candidate, rows, settings):
    if candidate.crashed or candidate.refused:
        return False
    _, constraints = judge(candidate, rows, settings)
    return all(value <= 0 for value in constraints.values())


def best(candidates, rows, settings):
    """The feasible candidate with the least objective, the earlier one on a tie, or None."""
    found = [candidate for candidate in candidates if feasible(candidate, rows, settings)]
    if not found:
        return None
    return min(found, key=lambda candidate: (judge(candidate, rows, settings)[0], candidate.number))


# Study

def sampler(settings, round_number):
    import optuna

    return optuna.samplers.TPESampler(seed=settings.seed + round_number, n_startup_trials=settings.startup_trials,
                                      multivariate=True)


def record(study, candidate, rows, settings, distributions):
    """Add a finished candidate to a study, as a failed trial when it crashed."""
    import optuna

    if candidate.crashed:
        study.add_trial(optuna.trial.create_trial(state=optuna.trial.TrialState.FAIL, params=candidate.params,
                                                  distributions=distributions))
        return
    value, constraints = judge(candidate, rows, settings)
    study.add_trial(optuna.trial.create_trial(value=value, params=candidate.params, distributions=distributions,
                                              constraints=constraints))


def search_cell(cell, rows, settings, evaluate, start, count, earlier=(), round_number=0, progress=print):
    """Run count more trials of one cell after the earlier candidates; returns every candidate.

    evaluate(cell, number, params, sizing) returns a Candidate. The first trial of a new search is the start.
    """
    import optuna

    quiet_optuna()
    bounds = settings.bounds[cell]
    distributions = space(bounds)
    study = optuna.create_study(direction="minimize", sampler=sampler(settings, round_number))
    candidates = list(earlier)
    for candidate in candidates:
        record(study, candidate, rows, settings, distributions)
    if not candidates:
        study.enqueue_trial(params_of(bounds, start))

    for _ in range(count):
        trial = study.ask(distributions)
        number = len(candidates)
        candidate = evaluate(cell, number, dict(trial.params), sizing_of(bounds, trial.params))
        candidates.append(candidate)
        if candidate.crashed:
            study.tell(trial, state=optuna.trial.TrialState.FAIL)
            progress(f"siksize size: {cell} trial {number} failed: {candidate.crashed}")
        else:
            value, constraints = judge(candidate, rows, settings)
            for name, amount in constraints.items():
                trial.set_constraint(name, amount)
            study.tell(trial, value)
            if candidate.refused:
                progress(f"siksize size: {cell} trial {number} refused: {candidate.refused}")

        # Report the trials done and left and the best area so far
        leader = best(candidates, rows, settings)
        area = f"{leader.area:.1f} um2 (trial {leader.number})" if leader else "none feasible yet"
        progress(f"siksize size: {cell} round {round_number + 1}, trial {number + 1 - len(earlier)} of {count} done, "
                 f"{count - (number + 1 - len(earlier))} left, best area {area}")
    return candidates
