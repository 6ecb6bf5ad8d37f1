"""Offset of the half-width nfet fault"""

import multiprocessing
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.spice import SpiceError, run_deck  # noqa: E402

CONDITIONS = [("tt", -40, 1.98), ("tt", 27, 1.8), ("ss", -40, 1.62), ("ff", 125, 1.98)]
EXTRACTED_CONDITIONS = [("tt", -40, 1.62), ("tt", -40, 1.98), ("tt", 125, 1.62), ("tt", 125, 1.98),
                        ("ss", -40, 1.62), ("ff", 125, 1.98)]
NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
BUILD = ROOT / "build" / "half_width_fault"
MNL = "XMNL LEFT RIGHT FOOT VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=2"
BRANCH = 5e-6
INPUT_PCT = 8.0
CLOCK_EDGE = 40.5e-9


def fault_netlist():
    text = NETLIST.read_text()
    if text.count(MNL) != 1:
        sys.exit(f"{NETLIST} does not hold exactly one line '{MNL}'")
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "sense_latch_half_width.spice"
    path.write_text(text.replace(MNL, MNL.replace("W=1", "W=0.5")))
    return path


def run(deck, netlist, folder, condition, **options):
    try:
        return run_deck(ROOT / "doc/hand" / deck, netlist, BUILD / folder, *condition, **options)
    except SpiceError as error:
        sys.exit(f"run failed at {' '.join(map(str, condition))}: {error}")


def model_terms(condition):
    found = run("half_width_fall.sp", NETLIST, f"fall_{'_'.join(map(str, condition))}", condition,
                expect=("node_ff", "foot_peak"))
    data = np.loadtxt(BUILD / f"fall_{'_'.join(map(str, condition))}" / "fall.txt")
    data = data[data[:, 0] >= CLOCK_EDGE]
    time = data[:, 0]
    drain, gm_n, charge, cgg, gds_n, gm_p = (data[:, 2 * k + 1] for k in range(6))

    # Weight the injected charge by the regeneration still ahead of it
    # The pair's own gate capacitance joins the node as the pair turns on, so the
    # precharge figure is corrected by the change of cgg from its value at the edge.
    capacitance = found["node_ff"] * 1e-15 + cgg - cgg[0]
    rate = (gm_n + gm_p - gds_n) / capacitance
    gain = np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    weight = capacitance[0] / capacitance * np.exp(-gain)
    window = np.trapezoid(weight, time)

    # Split the missing half of MNL into its current and its gate charge
    def percent(source):
        return 100 * np.trapezoid(source * weight, time) / window / BRANCH

    slope = np.gradient(charge, time)
    terms = {
        "current": percent(drain / 2),
        "turn_on": -percent(np.clip(slope, 0, None) / 2),
        "fall": -percent(np.clip(slope, None, 0) / 2),
    }
    peak = np.argmax(drain)
    print(f"  {condition_name(condition)}: node {found['node_ff']:.1f} fF at precharge, "
          f"{capacitance[peak] * 1e15:.1f} fF at the pair's peak, FOOT peak {found['foot_peak']:.2f} V, "
          f"pair {drain[peak] * 1e6:.2f} uA per device at gm/ID {gm_n[peak] / drain[peak]:.1f} /V, "
          f"turn-on charge {(charge.max() - charge[0]) * 1e15:.2f} fC, window {window * 1e9:.2f} ns", flush=True)
    return window, terms


def simulated_offset(netlist, condition, high=0.2):
    folder = f"offset_{netlist.stem}_{'_'.join(map(str, condition))}"
    found = run("latch_offset.sp", netlist, folder, condition,
                params={"low": -0.12, "high": high, "step": 0.0025}, expect=("turns",), timeout_s=900)
    if "offset_pct" not in found:
        sys.exit(f"the decision of {netlist.stem} did not turn at {condition_name(condition)}")
    if found["turns"] != 1:
        sys.exit(f"the decision of {netlist.stem} turned {found['turns']:.0f} times at {condition_name(condition)}")
    print(f"  {netlist.stem}, {condition_name(condition)}: {found['offset_pct']:+.3f} %", flush=True)
    return found["offset_pct"]


def condition_name(condition):
    process, temp, vdd = condition
    return f"{process} {temp:4d} C {vdd:.2f} V"


def without_junctions(netlist):
    """A copy of an extracted netlist with the drain and source areas and perimeters left out."""
    text, count = re.subn(r" (ad|as|pd|ps)=\S+", "", netlist.read_text())
    if count == 0:
        sys.exit(f"{netlist} gives no drain or source area or perimeter")
    path = BUILD / f"{netlist.stem}_no_junctions.spice"
    path.write_text(text)
    return path


def with_wiring(netlist, extracted_netlist, name, keep=lambda first, second: True):
    """A copy of a schematic netlist with the wiring capacitors of an extracted one that keep() accepts."""
    wires = [line for line in extracted_netlist.read_text().splitlines()
             if line.startswith("Cw") and keep(*line.split()[1:3])]
    text = netlist.read_text()
    if text.count(".ends") != 1:
        sys.exit(f"{netlist} does not hold exactly one .ends")
    if not wires:
        sys.exit(f"{extracted_netlist} has no wiring capacitors to add")

    # Refuse a capacitor on a net that the schematic does not have
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            nets.update(word.lower() for word in words[2:])
        elif line[:1] in ("X", "x"):
            nets.update(word.lower() for word in words[1:5])
    strays = {net for line in wires for net in line.split()[1:3] if net.lower() not in nets}
    if strays:
        sys.exit(f"{netlist} has no nets {', '.join(sorted(strays))} for the wiring of {extracted_netlist}")
    path = BUILD / f"{netlist.stem}_{name}.spice"
    path.write_text(text.replace(".ends", "\n".join(wires) + "\n.ends"))
    return path


def offsets_of(netlist):
    return [simulated_offset(netlist, condition, high=0.3) for condition in EXTRACTED_CONDITIONS]


def extracted(fault, clean):
    """Offsets of the fault before and after extraction, without the junctions, and of the latch it came from."""
    BUILD.mkdir(parents=True, exist_ok=True)
    schematic = fault_netlist()
    columns = {"schematic fault": schematic, "extracted fault": fault,
               "fault, no junctions": without_junctions(fault),
               "schematic + wiring": with_wiring(schematic, fault, "wiring"),
               "wiring, no LEFT-RIGHT": with_wiring(schematic, fault, "wiring_to_others",
                                                    lambda first, second: {first, second} != {"LEFT", "RIGHT"}),
               "extracted latch": clean}
    print("offsets, 0.25 % steps from -12 % to +30 %, nominal models, no noise, one worker a netlist")
    with multiprocessing.Pool(len(columns)) as pool:
        found = dict(zip(columns, pool.map(offsets_of, columns.values())))

    # Print the table in % of the 5 uA branch current
    print()
    print(f"{'condition':18s}" + "".join(f" {name:>21s}" for name in columns))
    for index, condition in enumerate(EXTRACTED_CONDITIONS):
        print(f"{condition_name(condition):18s}" + "".join(f" {found[name][index]:+21.2f}" for name in columns))


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--extracted":
        extracted(Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve())
        return
    if len(sys.argv) != 1:
        sys.exit("usage: half_width_fault.py [--extracted FAULT_NETLIST LATCH_NETLIST]")
    netlist = fault_netlist()
    print(f"fault netlist {netlist.relative_to(ROOT)}")

    print("model figures from the unfaulted latch with no input")
    models = {condition: model_terms(condition) for condition in CONDITIONS}

    print("fault offset, 0.25 % steps from -12 % to +20 %, nominal models, no noise")
    offsets = {condition: simulated_offset(netlist, condition) for condition in CONDITIONS}

    # Print the table in % of the 5 uA branch current
    print()
    print(f"{'condition':18s} {'window':>7s} {'current':>8s} {'turn-on':>8s} {'fall':>7s} "
          f"{'model':>7s} {'sim':>7s} {'margin model':>13s} {'margin sim':>11s}")
    for condition in CONDITIONS:
        window, terms = models[condition]
        predicted = sum(terms.values())
        simulated = offsets[condition]
        print(f"{condition_name(condition):18s} {window * 1e9:5.2f}ns {terms['current']:+8.2f} "
              f"{terms['turn_on']:+8.2f} {terms['fall']:+7.2f} {predicted:+7.2f} {simulated:+7.2f} "
              f"{INPUT_PCT - predicted:+13.2f} {INPUT_PCT - simulated:+11.2f}")


if __name__ == "__main__":
    main()
