"""Sense latch supply current by device"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.corners import Condition  # noqa: E402
from siksize.spice import BenchRun, run_all, run_deck  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
POWER = ROOT / "benches/sense_latch_power.sp"
BUILD = ROOT / "build" / "latch_supply_parts"
DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\w+) (.*)$")
GROUPS = {
    "clock buffer": ("MCP1", "MCP2", "MCN1", "MCN2"),
    "precharge": ("MPCL", "MPCR"),
    "pair pfets": ("MPL", "MPR"),
    "output inverters": ("MOPQ", "MOPQB", "MONQ", "MONQB"),
    "foot": ("MF",),
}
CONDITIONS = [Condition(process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs")
              for temp in (-40, 125) for vdd in (1.62, 1.98)]
# The clock rises at k + 0.5 us and falls at k + 1 us, and the last four cycles are counted
CYCLES = (1, 2, 3, 4)
EDGE_WINDOW_US = 0.1


def probed_netlist(folder):
    """A copy of the latch with a 0 V source in every source and body lead at a supply."""
    lines, names = [], []
    for line in NETLIST.read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        device = name[1:]
        rail = "VDD" if "pfet" in model else "VSS"
        leads = []
        for lead, node in (("S", source), ("B", body)):
            if node != rail:
                leads.append(node)
                continue
            probe = f"{lead}_{device}"
            leads.append(probe)
            pair = (rail, probe) if rail == "VDD" else (probe, rail)
            lines.append(f"V{probe} {pair[0]} {pair[1]} 0")
            names.append(probe)
        lines.append(f"{name} {drain} {gate} {leads[0]} {leads[1]} {model} {rest}")
    path = folder / "sense_latch_probed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, names


def probed_deck(folder, probes):
    """The power bench with its control block replaced by one that writes every probe current."""
    text = POWER.read_text()
    head = text[:text.index(".control")]
    vectors = " ".join(["v(clk)", "v(left)", "v(right)", "i(vdd)", "i(vml)", "i(vmr)"]
                       + [f"i(v.xdut.v{name.lower()})" for name in probes])
    control = (".control\ntran 1n 5u\n"
               "meas tran supply_mean avg i(VDD) from=1u to=5u\n"
               "meas tran left_mean avg i(VML) from=1u to=5u\n"
               "meas tran right_mean avg i(VMR) from=1u to=5u\n"
               "let latch = -supply_mean - left_mean - right_mean\n"
               "let supply_ua = 1e6 * latch\n"
               'echo "supply_ua = $&supply_ua"\n'
               f"wrdata probes.txt {vectors}\n"
               ".endc\n.end\n")
    path = folder / "power_probed.sp"
    path.write_text(head.replace("../designs/", f"{ROOT}/designs/").replace(
        ".include sensor_model.sp", f".include {ROOT}/benches/sensor_model.sp") + control)
    return path


def mean(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def parts(folder, probes):
    """Mean current of each probe in uA, split into its static part and the charge drawn at the edges."""
    data = np.loadtxt(folder / "probes.txt")
    time = data[:, 0]
    names = ["clk", "left", "right", "vdd", "vml", "vmr"] + probes
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    found = {}
    for name in ["vdd", "vml", "vmr"] + probes:
        current = columns[name] * (-1 if name == "vdd" else 1) * 1e6
        total = mean(time, current, 1e-6, 5e-6)

        # Take the static level over the last 0.1 us of each phase
        precharge = np.mean([mean(time, current, (k + 0.4) * 1e-6, (k + 0.499) * 1e-6) for k in CYCLES])
        evaluate = np.mean([mean(time, current, (k + 0.9) * 1e-6, (k + 0.999) * 1e-6) for k in CYCLES])
        static = (precharge + evaluate) / 2
        found[name] = {"total": total, "precharge": precharge, "evaluate": evaluate, "static": static,
                       "edges": total - static}
    return found


def report(condition, found, probes, printed):
    sensor = {key: found["vml"][key] + found["vmr"][key] for key in found["vml"]}
    supply = {key: found["vdd"][key] - sensor[key] for key in sensor}
    print(f"{condition.where}: supply_ua {printed:.4g} printed, {supply['total']:.4g} from the probes")
    print(f"  {'lead':18s} {'mean':>8s} {'precharge':>10s} {'evaluate':>9s} {'edges':>8s}  (uA)")
    for name in probes:
        part = found[name]
        if abs(part["total"]) < 1e-4 and abs(part["static"]) < 1e-4:
            continue
        print(f"  {name:18s} {part['total']:8.4f} {part['precharge']:10.4f} {part['evaluate']:9.4f} "
              f"{part['edges']:8.4f}")
    print(f"  {'sensor halves':18s} {sensor['total']:8.4f} {sensor['precharge']:10.4f} {sensor['evaluate']:9.4f}")
    print(f"  {'latch from VDD':18s} {supply['total']:8.4f} {supply['precharge']:10.4f} {supply['evaluate']:9.4f} "
          f"{supply['edges']:8.4f}")

    # Sum the VSS leads of each group, where the static current leaves the latch
    for group, members in GROUPS.items():
        leads = [name for name in probes if name.split("_", 1)[1] in members and not name.startswith("B")]
        ground = [name for name in leads if name.split("_", 1)[1].startswith(("MN", "MF", "MCN"))]
        static = sum(found[name]["static"] for name in ground)
        print(f"  {group:18s} static to VSS {static:8.4f}")
    body = sum(found[name]["total"] for name in probes if name.startswith("B"))
    print(f"  {'bodies':18s} {body:8.4f}")
    outputs = sum(found[name]["edges"] for name in probes if name in ("S_MOPQ", "S_MOPQB"))
    return supply, outputs, found["S_MF"]["edges"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--all", action="store_true", help="run all 20 latch conditions, not only two")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    conditions = CONDITIONS if arguments.all else [Condition("ff", 125, 1.98), Condition("tt", -40, 1.62)]

    BUILD.mkdir(parents=True, exist_ok=True)
    netlist, probes = probed_netlist(BUILD)
    deck = probed_deck(BUILD, probes)
    runs = [BenchRun(deck, netlist, BUILD / f"{c.process}_t{c.temp:g}_v{c.vdd:g}", c, expect=("supply_ua",))
            for c in conditions]
    print(f"run: probed power bench at {len(runs)} conditions on {arguments.workers} workers", flush=True)
    results = run_all(runs, arguments.workers, label="supply parts")
    summary = []
    for run, (figures, message) in zip(runs, results):
        if figures is None:
            sys.exit(f"{run.condition.where}: {message}")
        summary.append((run.condition, *report(run.condition, parts(run.folder, probes), probes, figures["supply_ua"])))

    # Summarise the static and edge parts, in uA or fC per 1 us cycle
    print("summary: supply, static level in each phase, charge at the edges and the output pfets' and foot's share of it")
    print(f"  {'condition':24s} {'supply':>7s} {'static':>7s} {'static':>7s} {'edges':>7s} {'outputs':>7s} {'foot':>7s}")
    print(f"  {'':24s} {'uA':>7s} {'pre uA':>7s} {'eval uA':>7s} {'fC':>7s} {'fC':>7s} {'fC':>7s}")
    for condition, supply, outputs, foot in summary:
        print(f"  {condition.where:24s} {supply['total']:7.3f} {supply['precharge']:7.3f} {supply['evaluate']:7.3f} "
              f"{1e3 * supply['edges']:7.0f} {1e3 * outputs:7.0f} {1e3 * foot:7.0f}")


if __name__ == "__main__":
    main()
