"""Device figures for the sense latch hand calculation"""

import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.spice import SpiceError, run_deck  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/sense_latch.spice"
SIZING = ROOT / "designs/encoder-5v/sizing.toml"
BUILD = ROOT / "build" / "hand_figures"

SENSOR = """
XSB SG SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
XSL DL SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
IBIAS 0 SG 5u
VDL DL 0 {vdd}
XSB2 SG2 SG2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
IBIAS2 0 SG2 5.05u
"""

# sensor half at its bias: gate voltage, and gm from a second diode fed 1 % more current
SENSOR_DECK = """
.control
op
let vgs = v(sg)
let ihalf = -i(vdl) * 1e6
let gm = 0.05e-6 / (v(sg2) - v(sg))
echo "sensor_vgs = $&vgs"
echo "sensor_ua = $&ihalf"
echo "sensor_gm = $&gm"
.endc
"""

# foot current with both latch nodes at the supply and the clock high
FOOT = """
VDD VDD 0 {vdd}
VCLK CLK 0 {vdd}
VL LEFT 0 {vdd}
VR RIGHT 0 {vdd}
Xdut CLK LEFT RIGHT Q QB VDD 0 sense_latch
.control
op
let foot = -(i(vl) + i(vr)) * 1e6
echo "foot_ua = $&foot"
.endc
"""

# pair pfet holding the losing node at 90 % of VDD against one sensor half at full drain voltage
HOLD = """
VS S 0 {vdd}
VD D 0 {0.9 * vdd}
XP D 0 S S sky130_fd_pr__pfet_01v8 W={pfet_w} L={pfet_l} m={pfet_m}
XSB SG SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
IBIAS 0 SG 5u
XSH DH SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
VDH DH 0 {vdd}
.control
op
let pfet = i(vd) * 1e6
let sensor = -i(vdh) * 1e6
echo "pfet_ua = $&pfet"
echo "sensor_ua = $&sensor"
.endc
"""

# latch node capacitance from the admittance at 100 MHz during precharge
CAPACITANCE = """
VDD VDD 0 {vdd}
VCLK CLK 0 0
Xdut CLK LEFT RIGHT Q QB VDD 0 sense_latch
XSL LEFT SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
XSR RIGHT SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
XSB SG SG 0 0 sky130_fd_pr__nfet_01v8 W=10 L=20
IBIAS 0 SG 5u
CWL LEFT 0 10f
CWR RIGHT 0 10f
CQ Q 0 10f
CQB QB 0 10f
IAC 0 LEFT dc 0 ac 1
.control
ac lin 1 100meg 100meg
let node_ff = 1e15 * imag(1 / v(left)) / (2 * pi * 100e6)
print node_ff
.endc
"""


def run(name, deck, corner, temperature, supply, expect):
    """Run one deck with the latch netlist included, and return the figures that it must print."""
    folder = BUILD / f"{name}_{corner}_{temperature}_{supply}"
    folder.mkdir(parents=True, exist_ok=True)
    text = deck
    for key, value in pair_pfet().items():
        text = text.replace("{pfet_" + key + "}", str(value))
    path = folder / "deck.sp"
    path.write_text(f"Hand figure {name}\n{text}\n.end\n")
    try:
        return run_deck(path, NETLIST, folder / "run", corner, temperature, supply, expect=expect)
    except SpiceError as error:
        sys.exit(f"{name} failed at {corner} {temperature} C {supply} V: {error}")


def pair_pfet():
    sizing = tomllib.loads(SIZING.read_text())["sense_latch"]["pair_pfet"]
    return {"w": sizing["w"], "l": sizing["l"], "m": sizing["m"]}


def main():
    print("sensor half at 27 C, tt")
    sensor = run("sensor", SENSOR + SENSOR_DECK, "tt", 27, 1.8, ("sensor_vgs", "sensor_ua", "sensor_gm"))
    print(f"  VGS {sensor['sensor_vgs']:.3f} V, drain {sensor['sensor_ua']:.2f} uA, gm {sensor['sensor_gm'] * 1e6:.1f} uS")

    # white current noise of a half, sampled every 0.3 ns
    boltzmann, kelvin, gamma, step = 1.380649e-23, 300.15, 2 / 3, 0.3e-9
    density = 4 * boltzmann * kelvin * gamma * sensor["sensor_gm"]
    sigma = math.sqrt(density / (2 * step))
    print(f"  4kT*gamma*gm {density:.3g} A2/Hz, sigma at a 0.3 ns step {sigma * 1e9:.1f} nA")

    print("foot current with LEFT = RIGHT = VDD, clock high")
    print("  corner  temp  vdd   foot uA")
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for temperature in (-40, 27, 125):
            for supply in (1.62, 1.8, 1.98):
                if temperature == 27 and supply != 1.8 or temperature != 27 and supply == 1.8:
                    continue
                foot = run("foot", FOOT, corner, temperature, supply, ("foot_ua",))["foot_ua"]
                print(f"  {corner:6s} {temperature:5d} {supply:5.2f} {foot:8.2f}")

    print("pair pfet at 10 % drop and gate at 0 V, against a sensor half, 1.62 V")
    print("  corner  temp  pfet uA  sensor uA")
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for temperature in (-40, 125):
            hold = run("hold", HOLD, corner, temperature, 1.62, ("pfet_ua", "sensor_ua"))
            print(f"  {corner:6s} {temperature:5d} {hold['pfet_ua']:8.2f} {hold['sensor_ua']:9.2f}")

    print("latch node capacitance during precharge, 100 MHz")
    for corner in ("tt", "ss", "ff"):
        node = run("capacitance", CAPACITANCE, corner, 27, 1.8, ("node_ff",))["node_ff"]
        print(f"  {corner}: {node:.1f} fF")


if __name__ == "__main__":
    main()
