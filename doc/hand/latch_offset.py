"""Systematic input offset of a sense latch netlist"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.spice import run_deck  # noqa: E402

CONDITIONS = [("tt", -40, 1.98), ("tt", 27, 1.8), ("ss", -40, 1.62), ("ff", 125, 1.98)]


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: latch_offset.py NETLIST")
    netlist = Path(argv[0]).resolve()
    print(f"offset of {netlist}, in % of the 5 uA branch current, nominal models, no noise")
    for process, temp, vdd in CONDITIONS:
        folder = ROOT / "build" / "offset" / f"{netlist.stem}_{process}_{temp}_{vdd}"
        found = run_deck(ROOT / "doc/hand/latch_offset.sp", netlist, folder, process, temp, vdd,
                         expect=("turns", "offset_pct"))

        # Refuse a sweep whose decision turned more than once
        if found["turns"] != 1:
            sys.exit(f"the decision turned {found['turns']:.0f} times at {process} {temp} C {vdd} V")
        print(f"  {process} {temp:4d} C {vdd:.2f} V: {found['offset_pct']:+.2f} %", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
