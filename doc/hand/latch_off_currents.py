"""Sense latch off currents against the tables"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import lut  # noqa: E402
from siksize.corners import Condition  # noqa: E402
from siksize.draw import devices as cells  # noqa: E402
from siksize.spice import BenchRun, run_all  # noqa: E402
from siksize.size import equations  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
SIZING = ROOT / "designs/encoder-5v/sizing.toml"
BUILD = ROOT / "build" / "latch_off_currents"
GROUPS = ("foot", "pair_nfet", "pair_pfet", "precharge", "clock_nfet", "clock_pfet", "output_nfet", "output_pfet")
CONDITIONS = [Condition(process, temp, vdd) for process in ("tt", "ss", "ff", "sf", "fs")
              for temp in (-40, 125) for vdd in (1.62, 1.98)]


def deck(folder, devices):
    """One off device of each group with its gate on its source and the supply across it."""
    lines = ["Off currents of the sense latch devices", "VDD VDD 0 {vdd}"]
    names = []
    for name in GROUPS:
        device = equations.group(devices, name)
        if device.model.startswith("nfet"):
            lines.append(f"V{name} D{name} 0 {{vdd}}")
            lines.append(f"X{name} D{name} 0 0 0 sky130_fd_pr__{device.model} W={device.w:g} L={device.l:g} "
                         f"nf=1 m={device.m}")
        else:
            lines.append(f"V{name} VDD D{name} {{vdd}}")
            lines.append(f"X{name} D{name} VDD VDD VDD sky130_fd_pr__{device.model} W={device.w:g} "
                         f"L={device.l:g} nf=1 m={device.m}")
        names.append(name)
    lines += [".control", "op"]
    for name in names:
        lines.append(f"let {name} = 1e9 * abs(i(v{name}))")
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    path = folder / "off_currents.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    devices = cells.devices("sense_latch", cells.load_sizing(SIZING))
    tables = lut.ensure(["nfet_01v8", "pfet_01v8"], workers=4)
    path = deck(BUILD, devices)
    runs = [BenchRun(path, NETLIST, BUILD / f"{c.process}_t{c.temp:g}_v{c.vdd:g}", c, expect=GROUPS)
            for c in CONDITIONS]
    print(f"run: off currents at {len(runs)} conditions on 4 workers", flush=True)
    results = run_all(runs, 4, label="off currents")

    # Compare each device with the table at its own width
    print("off current in nA: simulated, the 5 um table scaled to W, and the equations with the off-state shift")
    print(f"  {'condition':24s} " + " ".join(f"{name:>23s}" for name in GROUPS))
    for run, (found, message) in zip(runs, results):
        if found is None:
            sys.exit(f"{run.condition.where}: {message}")
        condition = run.condition
        cells_text = []
        for name in GROUPS:
            device = equations.group(devices, name)
            table = equations.table(tables, device.model, condition)
            vds = min(condition.vdd, float(table.axes["vds"][-1]))
            scaled = 1e9 * table.at("id_w", float(condition.temp), device.l, vds, vgs=0.0) * equations.width_um(device)
            predicted = 1e9 * equations.off_current(table, float(condition.temp), device, vds)
            cells_text.append(f"{found[name]:7.3g}/{scaled:<7.3g}/{predicted:<7.3g}")
        print(f"  {condition.where:24s} " + " ".join(cells_text), flush=True)


if __name__ == "__main__":
    main()
