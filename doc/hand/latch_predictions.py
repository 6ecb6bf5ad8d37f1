"""Sense latch predictions against the schematic"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import lut  # noqa: E402
from siksize.corners import Condition  # noqa: E402
from siksize.draw import devices as cells  # noqa: E402
from siksize.size import equations  # noqa: E402

PREDICTIONS = ROOT / "designs/encoder-5v/predictions.csv"
SIZING = ROOT / "designs/encoder-5v/sizing.toml"
CONDITIONS = [Condition(process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs")
              for temp in (-40, 125) for vdd in (1.62, 1.98)]
ROWS = {"latch_supply": "supply_ua", "offset_sigma_pct": "offset_sigma_pct"}


def simulated(path):
    """The simulated supply current and offset sigma of every condition, refusing a missing or garbled one."""
    found = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["row"] in ROWS and row["where"] != "worst":
            try:
                found[(row["row"], row["where"])] = float(row["simulated"])
            except (TypeError, ValueError):
                sys.exit(f"{path}: {row['row']} at {row['where']} has no simulated number ({row['simulated']!r})")
    missing = [f"{name} at {c.where}" for name in ROWS for c in CONDITIONS if (name, c.where) not in found]
    if missing:
        sys.exit(f"{path} lacks {len(missing)} simulated figures, first {missing[0]}")
    return found


def main():
    print(f"read: {PREDICTIONS.relative_to(ROOT)}", flush=True)
    found = simulated(PREDICTIONS)
    devices = cells.devices("sense_latch", cells.load_sizing(SIZING))
    tables = lut.ensure(["nfet_01v8", "pfet_01v8"], workers=4)

    # Predict each condition and compare
    print(f"{'condition':24s} {'supply uA':>9s} {'simulated':>9s} {'diff':>6s}   {'sigma %':>7s} {'simulated':>9s} {'diff':>6s}")
    worst = {name: (0.0, "") for name in ROWS}
    for condition in CONDITIONS:
        figures = equations.latch(devices, condition, tables)
        cells_text = []
        for name, key in ROWS.items():
            predicted, measured = figures[key], found[(name, condition.where)]
            difference = 100 * (predicted / measured - 1)
            if abs(difference) > abs(worst[name][0]):
                worst[name] = (difference, condition.where)
            cells_text.append(f"{predicted:9.3f} {measured:9.3f} {difference:+5.0f}%")
        print(f"{condition.where:24s} " + "   ".join(cells_text), flush=True)
    for name, (difference, where) in worst.items():
        print(f"largest difference of {name}: {difference:+.1f} % at {where}")


if __name__ == "__main__":
    main()
