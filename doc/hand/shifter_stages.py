"""Level shifter stages, equations against simulation"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc/hand"))

import shifter_figures as figures  # noqa: E402
from siksize import lut  # noqa: E402
from siksize.corners import Condition  # noqa: E402
from siksize.draw.devices import devices, load_sizing  # noqa: E402
from siksize.size import equations  # noqa: E402

BUILD = ROOT / "build" / "shifter_stages"
SLOWEST = ("ss", 125, 1.62, 4.0)
MODELS = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Node levels and currents around the rise of X in the fall edge
PROBE_DECK = """
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vddio}
VA A 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
Xdut A Y VDD VDDIO 0 level_shifter
CY Y 0 100f
.control
save all @m.xdut.xmlx.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmdx.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmlxb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmdxb.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.005n 153n 0 0.005n
let high = vddio / 2
meas tran xb_fall when v(xdut.xb) = high fall = 1 from = 140n
meas tran x_rise when v(xdut.x) = high rise = 1 from = 140n
meas tran x_start when v(xdut.x) = 0.05 rise = 1 from = 140n
meas tran xb_at_x find v(xdut.xb) at = x_rise
meas tran xb_at_xbm find v(xdut.xb) at = xb_fall
meas tran x_at_xbm find v(xdut.x) at = xb_fall
meas tran y_at_x find v(y) at = x_rise
let ilx = abs(@m.xdut.xmlx.msky130_fd_pr__pfet_g5v0d10v5[id])
let imdx = abs(@m.xdut.xmdx.msky130_fd_pr__nfet_g5v0d10v5[id])
let ilxb = abs(@m.xdut.xmlxb.msky130_fd_pr__pfet_g5v0d10v5[id])
let imdxb = abs(@m.xdut.xmdxb.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran ilx_at_x find ilx at = x_rise
meas tran ilx_max max ilx from = 150n to = 152n
meas tran q_lx integ ilx from = x_start to = x_rise
meas tran q_dx integ imdx from = x_start to = x_rise
meas tran x_at_start find v(xdut.x) at = x_start
meas tran ixbnet_at find imdxb at = xb_fall
meas tran ilxb_at find ilxb at = xb_fall
let ilx_ua = ilx_at_x * 1e6
let ilxmax_ua = ilx_max * 1e6
let t_ns = (x_rise - x_start) * 1e9
let stage_ns = (x_rise - xb_fall) * 1e9
let pd = ixbnet_at * 1e6
let ld = ilxb_at * 1e6
echo "ilx_ua = $&ilx_ua"
echo "ilxmax_ua = $&ilxmax_ua"
echo "xb_at_x = $&xb_at_x"
echo "x_at_xbm = $&x_at_xbm"
echo "y_at_x = $&y_at_x"
echo "t_ns = $&t_ns"
echo "stage_ns = $&stage_ns"
echo "pd_ua = $&pd"
echo "ld_ua = $&ld"
.endc
"""
PROBE_FIGURES = ("x_at_xbm", "t_ns", "stage_ns", "pd_ua", "ld_ua", "q_lx", "q_dx")

# Device, gate drive, drain bias as a share of VDD or VDDIO, and the op figure of shifter_figures
BIASES = (("MNC", "vdd", 0.75, "vdd", "nc"), ("MPC", "vdd", 0.75, "vdd", "pc"), ("MPT", "vdd", 0.75, "vdd", "pt"),
          ("MON", "vddio", 0.75, "vddio", "on"), ("MOP", "vddio", 0.75, "vddio", "op"),
          ("MDX", "vdd", 0.75, "vddio", "pmr"), ("MLX", "vddio", 0.25, "vddio", "lcr"),
          ("MLX", "vddio", 0.75, "vddio", "lmr"))


def main():
    process, temp, vdd, vddio = SLOWEST
    supplies = {"vdd": vdd, "vddio": vddio}
    condition = Condition(process, float(temp), vdd, (("vddio", vddio),), None)
    print(f"equations, op and ac runs at the drawn widths, and one transient at {figures.condition_name(SLOWEST)}")

    # Look up the equations' currents and capacitances
    tables = lut.ensure(MODELS)
    bias = equations.ShifterBias(devices("level_shifter", load_sizing(ROOT / "designs/encoder-5v/sizing.toml")),
                                 condition, tables)
    capacitance = bias.node_capacitances()
    edges = equations.shifter_edges(bias, capacitance)

    # Run the op, ac and transient decks
    print("running the op and ac decks of shifter_figures")
    hand = figures.hand_delays(*SLOWEST, build=BUILD)
    print("running the stage transient")
    expect = figures.STAGE_FIGURES["rise"] + figures.STAGE_FIGURES["fall"]
    simulated = figures.run("stages", figures.STAGE_DECK, figures.NETLIST, SLOWEST, expect, build=BUILD)

    print("drain currents (uA), table at 5 um scaled to the drawn width against an op run at the drawn width")
    rows = []
    for name, gate, share, supply, tag in BIASES:
        table = bias.current(name, supplies[gate], share * supplies[supply]) * 1e6
        rows.append((name, f"{supplies[gate]:.2f}", f"{share * supplies[supply]:.2f}", f"{table:.1f}",
                     f"{hand['figures'][tag + '_ua']:.1f}", f"{table / hand['figures'][tag + '_ua']:.2f}"))
    figures.print_table(("device", "|VGS|", "|VDS|", "table", "op", "ratio"), rows)

    print("node capacitance (fF), tables and overlaps against the ac run")
    figures.print_table(("node", "equations", "ac"), [(node, f"{value * 1e15:.2f}", f"{hand['capacitance'][node]:.2f}")
                                                    for node, value in capacitance.items()])

    print("stage times (ns), midswing to midswing")
    rows = []
    for edge in ("rise", "fall"):
        for part, figure in zip(edges[edge], figures.STAGE_FIGURES[edge]):
            rows.append((edge, part["stage"], f"{part['c_f'] * 1e15:.2f}", f"{part['i_a'] * 1e6:.1f}",
                         f"{part['ns']:.3f}", f"{part['transition_ns']:.3f}", f"{simulated[figure]:.3f}"))
        total = sum(simulated[figure] for figure in figures.STAGE_FIGURES[edge])
        rows.append((edge, "total", "", "", f"{sum(part['ns'] for part in edges[edge]):.3f}", "", f"{total:.3f}"))
    figures.print_table(("edge", "stage", "C fF", "I uA", "equations", "transition", "simulated"), rows)
    print(f"charge that MDX pushes onto X as AT falls: {bias.feedthrough('MDX', vdd) * 1e15:.2f} fC")

    # Probe the fall edge around XB and X
    print("running the probe transient of the fall edge")
    probe = figures.run("probe", PROBE_DECK, figures.NETLIST, SLOWEST,
                        PROBE_FIGURES, build=BUILD)
    print(f"  when XB crosses VDDIO/2: X at {probe['x_at_xbm']:.3f} V, MDXB {probe['pd_ua']:.1f} uA, "
          f"MLXB {probe['ld_ua']:.1f} uA")
    print(f"  X from 0.05 V to VDDIO/2 in {probe['t_ns']:.3f} ns of the stage's {probe['stage_ns']:.3f} ns, "
          f"charged as {(probe['q_lx'] - probe['q_dx']) / (vddio / 2 - 0.05) * 1e15:.2f} fF")


if __name__ == "__main__":
    try:
        main()
    except (figures.HandError, equations.EquationError, lut.LutError) as error:
        sys.exit(str(error))
