"""Threshold of the 1.8 V devices at their drawn width"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import lut  # noqa: E402
from siksize.draw.devices import Device  # noqa: E402
from siksize.spice import run_deck  # noqa: E402
from siksize.size import equations  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
BUILD = ROOT / "build" / "threshold_by_width"
MODELS = ("nfet_01v8", "pfet_01v8")
WIDTHS = (0.42, 0.55, 0.64, 0.84, 1.0, 1.65, 2.0, 3.0, 5.0)
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
TABLE_WIDTH = 5.0
BIAS_V = 0.9
# Off currents are read at 125 C, because at 27 C the long devices leak less than ngspice's gmin passes
OFF_TEMP = 125.0


def name(model, width, length):
    return f"{model[0]}_{width:g}_{length:g}".replace(".", "p")


def deck(folder):
    """Every width and length as a diode at the same gate voltage, printing the kit's vth of each."""
    lines = ["Threshold at the drawn width", "VDD VDD 0 1.8", f"VN GN 0 {BIAS_V}", f"VP GP 0 {1.8 - BIAS_V}"]
    report = []
    for model in MODELS:
        for width in WIDTHS:
            for length in LENGTHS:
                label = name(model, width, length)
                if model.startswith("n"):
                    lines.append(f"X{label} GN GN 0 0 sky130_fd_pr__{model} W={width:g} L={length:g} nf=1 m=1")
                else:
                    lines.append(f"X{label} GP GP VDD VDD sky130_fd_pr__{model} W={width:g} L={length:g} nf=1 m=1")
                report.append(f"let {label} = 1000 * abs(@m.x{label}.msky130_fd_pr__{model}[vth])")
                report.append(f'echo "{label} = $&{label}"')
    lines += [".control", "op", *report, ".endc", ".end"]
    path = folder / "threshold.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def off_deck(folder):
    """Every width and length with its gate on its source and 1.8 V across it, printing its drain current."""
    lines = ["Off current at the drawn width"]
    report = []
    for model in MODELS:
        for width in WIDTHS:
            for length in LENGTHS:
                label = name(model, width, length)
                if model.startswith("n"):
                    lines.append(f"V{label} D{label} 0 1.8")
                    lines.append(f"X{label} D{label} 0 0 0 sky130_fd_pr__{model} W={width:g} L={length:g} nf=1 m=1")
                else:
                    lines.append(f"V{label} 0 D{label} 1.8")
                    lines.append(f"X{label} D{label} 0 0 0 sky130_fd_pr__{model} W={width:g} L={length:g} nf=1 m=1")
                report.append(f"let {label} = abs(i(v{label}))")
                report.append(f'echo "{label} = $&{label}"')
    lines += [".control", "op", *report, ".endc", ".end"]
    path = folder / "off.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    print(f"run: op of {len(MODELS) * len(WIDTHS) * len(LENGTHS)} diodes at tt, 27 C, |VGS| = |VDS| = {BIAS_V} V",
          flush=True)
    found = run_deck(deck(BUILD), NETLIST, BUILD / "run", "tt", 27, 1.8, expect=())

    # Print the shift of each width from the table's width, in mV
    print("threshold magnitude at W minus the one at 5 um, mV; rows are widths, columns lengths")
    for model in MODELS:
        print(f"{model}:")
        print("  W \\ L  " + " ".join(f"{length:7g}" for length in LENGTHS))
        for width in WIDTHS:
            shifts = [found[name(model, width, length)] - found[name(model, TABLE_WIDTH, length)] for length in LENGTHS]
            print(f"  {width:6g} " + " ".join(f"{shift:7.1f}" for shift in shifts))

    # Express each off current as the threshold shift that gives it on the table's subthreshold slope
    print(f"run: op of the same devices off with 1.8 V across them at tt, {OFF_TEMP:g} C", flush=True)
    off = run_deck(off_deck(BUILD), NETLIST, BUILD / "off", "tt", OFF_TEMP, 1.8, expect=())
    tables = lut.ensure(list(MODELS), corners=("tt",), workers=1)
    print(f"off-state threshold shift from the table, mV, at tt, {OFF_TEMP:g} C; rows are widths, columns lengths")
    for model in MODELS:
        lookup = tables[(model, "tt")]
        print(f"{model}:")
        print("  W \\ L  " + " ".join(f"{length:7g}" for length in LENGTHS))
        for width in WIDTHS:
            shifts = []
            for length in LENGTHS:
                device = Device("X", "unit", model, "D", "G", "S", "B", width, length, 1)
                table_a = lookup.at("id_w", OFF_TEMP, length, 1.8, vgs=0.0) * equations.width_um(device)
                slope = lookup.at("gm_id", OFF_TEMP, length, 1.8, vgs=0.0)
                shifts.append(1e3 * math.log(table_a / off[name(model, width, length)]) / slope)
            print(f"  {width:6g} " + " ".join(f"{shift:7.1f}" for shift in shifts))


if __name__ == "__main__":
    main()
