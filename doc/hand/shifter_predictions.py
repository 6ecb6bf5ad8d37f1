"""Level shifter predictions against the schematic"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import lut  # noqa: E402
from siksize.corners import Condition  # noqa: E402
from siksize.draw.devices import devices, load_sizing  # noqa: E402
from siksize.size import equations  # noqa: E402

PREDICTIONS = ROOT / "designs/encoder-5v/predictions.csv"
SIZING = ROOT / "designs/encoder-5v/sizing.toml"
MODELS = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
FIGURES = {"rise": "rise_ns", "fall": "fall_ns", "skew": "skew_ns", "static_low": "low_ua", "static_high": "high_ua"}
CONDITIONS = 40


def read_simulated(path):
    """The simulated figure of every nominal shifter row, keyed by condition and then by row."""
    if not path.is_file():
        sys.exit(f"{path} does not exist; run siksize size cfg/encoder-5v.toml --check first")
    found = {}
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        name = row["row"].removeprefix("shifter_")
        if name not in FIGURES or row["where"] == "worst" or row.get("compared") != "nominal":
            continue
        try:
            found.setdefault(row["where"], {})[name] = float(row["simulated"])
        except ValueError:
            sys.exit(f"{path}: {row['row']} at {row['where']} has no number: {row['simulated']!r}")
    if len(found) != CONDITIONS or any(len(rows) != len(FIGURES) for rows in found.values()):
        sys.exit(f"{path}: expected {len(FIGURES)} shifter rows at {CONDITIONS} conditions, found {len(found)} conditions")
    return found


def condition(where):
    """A Condition from signoff's spelling, e.g. "ss temp=125 vdd=1.62 vddio=4.0"."""
    process, *pairs = where.split()
    values = {name: float(value) for name, value in (pair.split("=") for pair in pairs)}
    return Condition(process, values["temp"], values["vdd"], (("vddio", values["vddio"]),), None)


def main():
    # Read the simulated figures and the tables
    print(f"reading {PREDICTIONS.relative_to(ROOT)}")
    simulated = read_simulated(PREDICTIONS)
    tables = lut.ensure(MODELS)
    shifter = devices("level_shifter", load_sizing(SIZING))

    # Predict each condition
    print(f"predicting {len(simulated)} nominal conditions")
    rows = []
    for where, bench in sorted(simulated.items()):
        predicted = equations.predict("level_shifter", shifter, condition(where), tables)
        rows.append((where, {name: (predicted[key], bench[name]) for name, key in FIGURES.items()}))

    # Print predicted, simulated and their ratio
    header = f"{'condition':34s}" + "".join(f"{name:>26s}" for name in FIGURES)
    print(header)
    for where, figures in rows:
        cells = "".join(f"{p:9.4g} {s:8.4g} {p / s:6.2f}  " for p, s in figures.values())
        print(f"{where:34s}{cells}")

    # Summarize each row
    print("worst values and the range of predicted over simulated")
    for name in FIGURES:
        predicted = max(rows, key=lambda item: item[1][name][0])
        bench = max(rows, key=lambda item: item[1][name][1])
        ratios = [figures[name][0] / figures[name][1] for _, figures in rows]
        worst_p, worst_s = predicted[1][name][0], bench[1][name][1]
        print(f"  shifter_{name}: predicted {worst_p:.4g} at {predicted[0]}, simulated {worst_s:.4g} at {bench[0]}, "
              f"{100 * (worst_p / worst_s - 1):+.1f} %, ratios {min(ratios):.2f} to {max(ratios):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (equations.EquationError, lut.LutError) as error:
        sys.exit(str(error))
