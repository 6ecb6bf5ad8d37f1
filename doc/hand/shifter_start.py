"""Level shifter hand start of a variant, from the hand equations at the variant's own VDDIO

Usage: .venv/bin/python doc/hand/shifter_start.py cfg/VARIANT.toml [--write]

Reads the level shifter rows of the variant's limits, looks up the gm/ID tables at their corners (building any
that the cache lacks) and chooses the hand start by three rules, each taken from the level shifter hand
calculation of encoder-5v:

1. The input inverters keep the kit's minimum widths at the shortest length, and the loads keep the minimum
   width at twice the shortest 5 V length, as in encoder-5v. The equations show them far from any limit.
2. The pull-downs take the shortest 5 V length and the smallest width, on a 0.01 um grid, whose current at
   VGS = VDD and VDS = VDDIO/2 is at least RATIO times the load's at VSG = VDDIO and VSD = VDDIO/2 at every
   condition. RATIO is the encoder-5v hand start's smallest ratio, 1.61, which lets a pull-down lose 38 % of
   its current before X stops above VDDIO/2.
3. The output nfet keeps the encoder-5v hand start's 1.0/0.5 um, and the output pfet takes the width, on the
   same grid, that gives it the nfet's current at the condition where the output stage is slowest (the
   largest time that the nfet takes to move 100 fF by VDDIO/2 at VGS = VDDIO and VDS = VDDIO/2).

It prints the figures behind each choice and the equations' worst rows at the start. With --write it writes
designs/VARIANT/hand-start.toml, whose first line names this script.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import corners, lut  # noqa: E402
from siksize.config import load_variant  # noqa: E402
from siksize.draw.devices import CELLS, devices  # noqa: E402
from siksize.size import equations  # noqa: E402

CELL = "level_shifter"
RATIO = 1.61
GRID_UM = 0.01
PULLDOWN_L = 0.5
PULLDOWN_W_MAX = 4.0
OUTPUT_NFET = (1.0, 0.5)
FIXED = {
    "complement_nfet": (0.42, 0.15),
    "complement_pfet": (0.84, 0.15),
    "true_nfet": (0.42, 0.15),
    "true_pfet": (0.84, 0.15),
    "load": (0.42, 1.0),
}


class StartError(Exception):
    pass


def sizing_of(pulldown_w, output_pfet_w):
    groups = {group: {"w": w, "l": l, "m": 1} for group, (w, l) in FIXED.items()}
    groups["pulldown"] = {"w": pulldown_w, "l": PULLDOWN_L, "m": 1}
    groups["output_nfet"] = {"w": OUTPUT_NFET[0], "l": OUTPUT_NFET[1], "m": 1}
    groups["output_pfet"] = {"w": output_pfet_w, "l": OUTPUT_NFET[1], "m": 1}
    return {CELL: {group: groups[group] for group in CELLS[CELL]["groups"]}}


def on_grid(value):
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 2)


def smallest_ratio(sizing, conditions, tables):
    """The smallest pull-down over load current ratio at VDDIO/2, and where."""
    found = devices(CELL, sizing)
    pairs = [(equations.contention(found, condition, tables)["ratio"], condition) for condition in conditions]
    return min(pairs, key=lambda pair: pair[0])


def pulldown_width(conditions, tables):
    """The smallest pull-down width on the grid whose ratio is at least RATIO at every condition."""
    low, high = FIXED["complement_nfet"][0], PULLDOWN_W_MAX
    if smallest_ratio(sizing_of(high, 1.0), conditions, tables)[0] < RATIO:
        raise StartError(f"even a {high} um pull-down stays below the ratio {RATIO}")
    if smallest_ratio(sizing_of(low, 1.0), conditions, tables)[0] >= RATIO:
        return low

    # The ratio rises with the width, so bisect on the grid
    low_step, high_step = round(low / GRID_UM), round(high / GRID_UM)
    while high_step - low_step > 1:
        middle = (low_step + high_step) // 2
        if smallest_ratio(sizing_of(middle * GRID_UM, 1.0), conditions, tables)[0] >= RATIO:
            high_step = middle
        else:
            low_step = middle
    return round(high_step * GRID_UM, 2)


def output_pfet_width(pulldown_w, conditions, tables):
    """The output pfet width that matches the output nfet's current where that nfet is slowest, and the figures."""
    found = devices(CELL, sizing_of(pulldown_w, OUTPUT_NFET[0]))
    times = []
    for condition in conditions:
        bias = equations.ShifterBias(found, condition, tables)
        current = bias.current("MON", bias.vddio, bias.vddio / 2)
        times.append((equations.SHIFTER_LOAD_F * bias.vddio / 2 / current * 1e9, current, condition))
    slowest_ns, nfet_a, slowest = max(times, key=lambda item: item[0])
    bias = equations.ShifterBias(found, slowest, tables)
    per_um = bias.current("MOP", bias.vddio, bias.vddio / 2) / bias.devices["MOP"].w
    return on_grid(nfet_a / per_um), slowest, slowest_ns, nfet_a


def start_text(config, sizing, script):
    lines = [f"# Written by {script} {config} --write, the hand-equation start of the level shifter at the "
             f"variant's own VDDIO; siksize size begins its search here",
             "# Each group gives one unit's width and length in um and the number of units (m) of each device.", ""]
    for group, table in sizing[CELL].items():
        lines += [f"[{CELL}.{group}]", f"w = {float(table['w'])!r}", f"l = {float(table['l'])!r}",
                  f"m = {table['m']}", ""]
    return "\n".join(lines).rstrip() + "\n"


def hand_start(config_path, progress=print):
    """(variant, sizing, notes) of the variant's level shifter hand start."""
    variant, config = load_variant(config_path, ROOT)
    rows = corners.rows_of(corners.read_limits(ROOT / config["limits"]), CELL)
    if not rows:
        raise StartError(f"{config['limits']} holds no level shifter rows")
    conditions = list(dict.fromkeys(condition.nominal for row in rows for condition in row.conditions))
    processes = sorted({condition.process for condition in conditions})
    tables = lut.ensure(sorted({device.model for device in devices(CELL, sizing_of(1.0, 1.0))}), processes)

    pulldown = pulldown_width(conditions, tables)
    ratio, where = smallest_ratio(sizing_of(pulldown, 1.0), conditions, tables)
    progress(f"pull-down {pulldown:g}/{PULLDOWN_L:g} um: smallest ratio {ratio:.3f} at {where.where} "
             f"(at least {RATIO} asked)")
    below = round(pulldown - GRID_UM, 2)
    if below >= FIXED["complement_nfet"][0]:
        ratio_below, where_below = smallest_ratio(sizing_of(below, 1.0), conditions, tables)
        progress(f"  one grid step narrower, {below:g} um, gives {ratio_below:.3f} at {where_below.where}")
    pfet, slowest, slowest_ns, nfet_a = output_pfet_width(pulldown, conditions, tables)
    progress(f"output stage slowest at {slowest.where}: the nfet moves 100 fF by VDDIO/2 in {slowest_ns:.3f} ns "
             f"with {nfet_a * 1e6:.1f} uA, and a {pfet:g}/{OUTPUT_NFET[1]:g} um pfet gives the same current there")
    sizing = sizing_of(pulldown, pfet)

    # The equations' worst value of each row at the start
    found = devices(CELL, sizing)
    for row in rows:
        pairs = []
        for condition in dict.fromkeys(condition.nominal for condition in row.conditions):
            figures = equations.predict(CELL, found, condition, tables)
            value = figures[row.quantity]
            if row.samples:
                value += equations.LARGEST_OF_40 * figures[row.quantity.replace("_ns", "_sigma_ns")]
            pairs.append((condition, value))
        value, where = corners.worst(row, pairs)
        progress(f"{row.name}: {value:.4g} {row.unit} at {where.where}, limit {row.limit:g}")
    return variant, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="the variant's configuration, cfg/VARIANT.toml")
    parser.add_argument("--write", action="store_true", help="write designs/VARIANT/hand-start.toml")
    args = parser.parse_args(argv)
    try:
        variant, sizing = hand_start(args.config)
    except (StartError, equations.EquationError, lut.LutError, corners.LimitsError) as error:
        print(f"shifter_start: {error}", file=sys.stderr)
        return 1
    text = start_text(args.config, sizing, "doc/hand/shifter_start.py")
    if args.write:
        path = ROOT / "designs" / variant / "hand-start.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")
    else:
        print(text, end="")
    tomllib.loads(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
