"""Sense latch with weakened pair pfets"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.spice import run_deck  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
WIDTHS = ("0.42", "0.48", "0.54", "0.6", "0.66", "0.72")
PAIR_PFET = re.compile(r"(?m)^(XMP[LR] \S+ \S+ VDD VDD sky130_fd_pr__pfet_01v8) L=\S+ W=\S+ nf=1 m=\d+$")


def main():
    print("pair pfets at one unit of W/1 um, ss, -40 C, 1.62 V, nominal models")
    print("  pfet W  correct_8pct  resolve_ns  held")
    for width in WIDTHS:
        folder = ROOT / "build" / "weak_pfet" / width
        folder.mkdir(parents=True, exist_ok=True)

        # Write the copy with both pair pfets replaced
        text, count = PAIR_PFET.subn(rf"\1 L=1 W={width} nf=1 m=1", NETLIST.read_text())
        if count != 2:
            sys.exit(f"expected two pair pfets in {NETLIST}, found {count}")
        netlist = folder / "sense_latch.spice"
        netlist.write_text(text)

        # Run both benches
        decision = run_deck(ROOT / "benches/sense_latch_decision.sp", netlist, folder / "decision", "ss", -40, 1.62)
        power = run_deck(ROOT / "benches/sense_latch_power.sp", netlist, folder / "power", "ss", -40, 1.62)
        print(f"  {width:6s}  {decision['correct_8pct']:12.0f}  {decision['resolve_ns']:10.1f}  {power['held']:4.0f}",
              flush=True)


if __name__ == "__main__":
    main()
