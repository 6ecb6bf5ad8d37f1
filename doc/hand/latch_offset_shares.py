"""Sense latch offset per threshold shift of each pair"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import lut  # noqa: E402
from siksize.corners import Condition  # noqa: E402
from siksize.draw import devices as cells  # noqa: E402
from siksize.spice import run_all  # noqa: E402
from siksize.size import equations, offset  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
SIZING = ROOT / "designs/encoder-5v/sizing.toml"
PREDICTIONS = ROOT / "designs/encoder-5v/predictions.csv"
BUILD = ROOT / "build" / "latch_offset_shares"
CONDITIONS = [Condition(process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs")
              for temp in (-40, 125) for vdd in (1.62, 1.98)]
SHIFT_V = 0.01
# Each copy raises the threshold magnitude of one device by SHIFT_V with a source in series with its gate
SHIFTED = {
    "none": None,
    "pair_nfet": ("XMNL", "VSHIFT RIGHT GATE {shift}"),
    "pair_pfet": ("XMPL", "VSHIFT GATE RIGHT {shift}"),
}


def copy_with_shift(name, folder):
    text = NETLIST.read_text()
    if SHIFTED[name] is not None:
        device, source = SHIFTED[name]
        pattern = re.compile(rf"(?m)^({device} \S+) RIGHT ")
        text, count = pattern.subn(r"\1 GATE ", text)
        if count != 1:
            sys.exit(f"expected one {device} with its gate on RIGHT in {NETLIST}, found {count}")
        text = text.replace(".ends", source.format(shift=SHIFT_V) + "\n.ends")
    path = folder / f"sense_latch_{name}.spice"
    path.write_text(text)
    return path


def simulated_sigma():
    with open(PREDICTIONS, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {row["where"]: float(row["simulated"]) for row in csv.DictReader(lines) if row["row"] == "offset_sigma_pct"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)

    # Bisect the offset of each copy at every condition, without mismatch
    runs, keys = [], []
    for name in SHIFTED:
        netlist = copy_with_shift(name, BUILD)
        runs += offset.offset_runs(netlist, CONDITIONS, BUILD / name)
        keys += [(name, condition.where) for condition in CONDITIONS]
    print(f"run: {len(runs)} offset bisections without mismatch on {arguments.workers} workers", flush=True)
    results = run_all(runs, arguments.workers, label="offsets")
    # The unshifted latch is balanced at dI = 0 and may hang there, which still marks its turning point
    values = {}
    for key, result in zip(keys, results):
        found, message = result
        if key[0] == "none" and found is not None and found["bracketed"] == 1:
            values[key] = found["offset_pct"]
        else:
            values[key] = offset.offsets([result])[0]

    # Compare the sensitivities with the equations' shares, and their root sum with the Monte Carlo sigma
    devices = cells.devices("sense_latch", cells.load_sizing(SIZING))
    tables = lut.ensure(["nfet_01v8", "pfet_01v8"], workers=arguments.workers)
    sigma = simulated_sigma()
    print("offset in % of the branch current per 10 mV on MNL and MPL, the share of the equations' gm that it is,")
    print("and the sigma that these sensitivities give with the sensor and precharge terms against the Monte Carlo")
    print(f"  {'condition':24s} {'nfet':>6s} {'pfet':>6s} {'share n':>7s} {'share p':>7s} {'sigma':>6s} {'MC':>6s} {'diff':>6s}")
    for condition in CONDITIONS:
        figures = equations.latch(devices, condition, tables)
        base = values[("none", condition.where)]
        nfet = values[("pair_nfet", condition.where)] - base
        pfet = values[("pair_pfet", condition.where)] - base
        share_n = abs(nfet) / 100 * equations.BRANCH_A / SHIFT_V / (figures["gm_nfet_us"] * 1e-6)
        share_p = abs(pfet) / 100 * equations.BRANCH_A / SHIFT_V / (figures["gm_pfet_us"] * 1e-6)
        scale_n = figures["offset_nfet_pct"] / (equations.PAIR_NFET_SHARE * figures["gm_nfet_us"] * 1e-6)
        scale_p = figures["offset_pfet_pct"] / (equations.PAIR_PFET_SHARE * figures["gm_pfet_us"] * 1e-6)
        implied = math.sqrt((share_n * figures["gm_nfet_us"] * 1e-6 * scale_n) ** 2
                            + (share_p * figures["gm_pfet_us"] * 1e-6 * scale_p) ** 2
                            + figures["offset_sensor_pct"] ** 2 + figures["offset_precharge_pct"] ** 2)
        measured = sigma[condition.where]
        print(f"  {condition.where:24s} {nfet:+6.2f} {pfet:+6.2f} {share_n:7.3f} {share_p:7.3f} {implied:6.3f} "
              f"{measured:6.3f} {100 * (implied / measured - 1):+5.0f}%", flush=True)


if __name__ == "__main__":
    main()
