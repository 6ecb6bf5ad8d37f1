"""Level shifter hand figures"""

import itertools
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize.spice import SpiceError, run_deck  # noqa: E402

NETLIST = ROOT / "designs/encoder-5v/netlists/level_shifter.spice"
DELAY = ROOT / "benches/level_shifter_delay.sp"
STATIC = ROOT / "benches/level_shifter_static.sp"
BUILD = ROOT / "build" / "shifter_figures"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 125)
SUPPLIES = (1.62, 1.98)
IO_SUPPLIES = (4.0, 5.0)
CONDITIONS = list(itertools.product(CORNERS, TEMPERATURES, SUPPLIES, IO_SUPPLIES))

# The schematic's slowest edge over the 40 conditions, where the tests compare hand and simulation.
# main() fails when the sweep puts it elsewhere.
WORST = ("ss", 125, 1.62, 4.0)

DEVICES = ("MNC", "MPC", "MNT", "MPT", "MDX", "MDXB", "MLX", "MLXB", "MON", "MOP")
NODES = ("AB", "AT", "X", "XB", "Y")
PORTS = {"VDD": "VDD{suffix}", "VDDIO": "VDDIO{suffix}", "VSS": "0"}
LOAD_FF = 100
MIN_WIDTH = 0.42
LIMIT_NS = 15.0
SKEW_LIMIT_NS = 6.0
WINDOW_NS = 100.0
INPUT_EDGE_NS = 1.0
RATIO_LOW, RATIO_HIGH = 0.67, 1.5
CLOSE_EDGES = 0.10
MISMATCH_SAMPLES = 40
VTH_COPIES = 40
VTH_SEEDS = (1, 2)
WORKERS = 4

DEVICE_LINE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*?)\s*$")

# Threshold mismatch constants of the kit in mV um (models_global.spice of the continuous models)
MISMATCH_MV_UM = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__nfet_g5v0d10v5": 8.2,
    "sky130_fd_pr__pfet_g5v0d10v5": 12.0,
}


class HandError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, model, parameters):
        self.name, self.model, self.parameters = name, model, parameters
        self.drain, self.gate, self.source, self.bulk = nodes

    @property
    def width(self):
        return float(self.parameters["W"])

    @property
    def length(self):
        return float(self.parameters["L"])

    @property
    def units(self):
        return int(self.parameters.get("m", 1))

    def line(self, instance, drain, gate, source, bulk=None):
        size = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"X{instance} {drain} {gate} {source} {source if bulk is None else bulk} {self.model} {size}"

    def probe(self, instance, quantity):
        return f"@m.x{instance.lower()}.m{self.model}[{quantity}]"


def read_devices(netlist):
    """The devices of the level shifter subcircuit in a netlist, by name without the X."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise HandError(f"netlist {netlist} does not exist")
    found = re.search(r"(?ms)^\.subckt level_shifter A Y VDD VDDIO VSS\s*$(.*?)^\.ends", netlist.read_text())
    if not found:
        raise HandError(f"{netlist} has no subcircuit 'level_shifter A Y VDD VDDIO VSS'")
    devices = {}
    for line in found[1].splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        words = match[7].split()
        if not all("=" in word for word in words):
            raise HandError(f"{netlist}: cannot read the parameters of {line.strip()!r}")
        parameters = dict(word.split("=", 1) for word in words)
        if "W" not in parameters or "L" not in parameters:
            raise HandError(f"{netlist}: X{match[1]} has no W or L")
        devices[match[1]] = Device(match[1], match.group(2, 3, 4, 5), match[6], parameters)
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise HandError(f"{netlist} has no device {', '.join('X' + name for name in missing)}")
    return devices


def flat_copy(devices, suffix):
    """The subcircuit's devices at top level, with every net and instance named with the suffix."""
    def net(name):
        return PORTS.get(name, name + "{suffix}").format(suffix=suffix)

    return [device.line(device.name + suffix, net(device.drain), net(device.gate), net(device.source), net(device.bulk))
            for device in devices.values()]


def condition_name(condition):
    process, temp, vdd, vddio = condition
    return f"{process} {temp:4d} C {vdd:.2f} V {vddio:.1f} V"


def run(name, deck, netlist, condition, expect, seed=None, build=BUILD):
    """Run one hand figure deck with the netlist included, and return the figures that it must print."""
    process, temp, vdd, vddio = condition
    folder = Path(build) / name / "_".join(map(str, condition))
    if seed is not None:
        folder = folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(f"Level shifter hand figure {name}\n{deck}\n.end\n")
    try:
        return run_deck(path, netlist, folder / "run", process, temp, vdd, seed=seed, params={"vddio": vddio},
                        expect=expect)
    except SpiceError as error:
        raise HandError(f"{name} failed at {condition_name(condition)}: {error}") from None


def run_bench(bench, netlist, condition, name, seed=None, build=BUILD):
    process, temp, vdd, vddio = condition
    folder = Path(build) / name / "_".join(map(str, condition))
    if seed is not None:
        folder = folder / f"seed{seed}"
    try:
        return run_deck(bench, netlist, folder, process, temp, vdd, seed=seed, params={"vddio": vddio})
    except SpiceError as error:
        raise HandError(f"{bench.name} failed at {condition_name(condition)}: {error}") from None


def parallel(function, items):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, items))


def print_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in (header, *rows):
        print("  " + "  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


# Decks

def device_deck(devices):
    """Currents, gm and threshold of each device at the bias its stage gives it, from one op run.

    A driver is at full gate drive with its drain in the middle of the half swing that it makes. A pull-down
    is at VGS = VDD, and its load at VSG = VDDIO, at VDDIO/2 and in the middle of the contended swing.
    """
    lines = ["VDD VDD 0 {vdd}", "VIO VIO 0 {vddio}"]
    figures = []

    def current(tag, device, gate, drain_voltage, source="0"):
        lines.append(f"V{tag} D{tag} 0 {{{drain_voltage}}}")
        lines.append(device.line(tag, f"D{tag}", gate, source))
        figures.append((f"{tag}_ua", f"abs(i(v{tag})) * 1e6"))
        figures.append((f"{tag}_gm", f"{device.probe(tag, 'gm')} * 1e6"))
        figures.append((f"{tag}_vth", f"abs({device.probe(tag, 'vth')})"))

    # inverters
    current("nc", devices["MNC"], "VDD", "0.75 * vdd")
    current("pc", devices["MPC"], "0", "0.25 * vdd", "VDD")
    current("nt", devices["MNT"], "VDD", "0.75 * vdd")
    current("pt", devices["MPT"], "0", "0.25 * vdd", "VDD")
    current("on", devices["MON"], "VIO", "0.75 * vddio")
    current("op", devices["MOP"], "0", "0.25 * vddio", "VIO")

    # rise side (X) and fall side (XB)
    for side, pull, load, other in (("r", "MDX", "MLX", "MLXB"), ("f", "MDXB", "MLXB", "MLX")):
        current(f"pm{side}", devices[pull], "VDD", "0.75 * vddio")
        current(f"ph{side}", devices[pull], "VDD", "0.5 * vddio")
        current(f"lc{side}", devices[load], "0", "0.75 * vddio", "VIO")
        current(f"lh{side}", devices[load], "0", "0.5 * vddio", "VIO")
        current(f"lm{side}", devices[load], "0", "0.25 * vddio", "VIO")

        # balance level of the pull-down against the fully on load
        lines.append(devices[pull].line(f"cp{side}", f"C{side}", "VDD", "0"))
        lines.append(devices[load].line(f"cl{side}", f"C{side}", "0", "VIO"))
        figures.append((f"level_{side}", f"v(c{side})"))

        # opposite load with its gate at that level, charging its node from 0 V
        lines.append(f"VF{side} F{side} 0 0")
        lines.append(devices[other].line(f"fb{side}", f"F{side}", f"C{side}", "VIO"))
        figures.append((f"feedback_{side}_ua", f"abs(i(vf{side})) * 1e6"))

        # Find the load's gate level at which the pull-down just wins at VDDIO/2
        # A VCVS closes the loop (gate = 1000 x (node - VDDIO/2)), which settles with the node at VDDIO/2.
        lines.append(f"VM{side} M{side} 0 {{0.5 * vddio}}")
        lines.append(f"EG{side} G{side} 0 Q{side} M{side} 1000")
        lines.append(devices[pull].line(f"qp{side}", f"Q{side}", "VDD", "0"))
        lines.append(devices[load].line(f"ql{side}", f"Q{side}", f"G{side}", "VIO"))
        figures.append((f"needed_{side}", f"v(g{side})"))

    control = ["op"] + [f"let {name} = {value}" for name, value in figures]
    control += [f'echo "{name} = $&{name}"' for name, _ in figures]
    return "\n".join(lines + [".control", *control, ".endc"]), tuple(name for name, _ in figures)


def two_states(devices):
    """Two flat copies of the cell, one with A held low (_L) and one with A held high (_H)."""
    lines = []
    for suffix, level in (("_L", "0"), ("_H", "{vdd}")):
        lines += [f"VDD{suffix} VDD{suffix} 0 {{vdd}}", f"VDDIO{suffix} VDDIO{suffix} 0 {{vddio}}",
                  f"VA{suffix} A{suffix} 0 {level}", f"CY{suffix} Y{suffix} 0 {LOAD_FF}f"]
        lines += flat_copy(devices, suffix)
    return lines


def capacitance_deck(devices):
    """Node capacitances from the admittance at 100 MHz in both states, one ac run a node."""
    lines = two_states(devices)
    names = [f"{node}{suffix}".lower() for suffix in ("_L", "_H") for node in NODES]
    lines += [f"I{name} 0 {name} dc 0 ac 0" for name in names]
    control = []
    for index, name in enumerate(names):
        if index:
            control.append(f"alter @i{names[index - 1]}[acmag] = 0")
        control += [f"alter @i{name}[acmag] = 1", "ac lin 1 100meg 100meg",
                    f"let c_{name} = 1e15 * imag(1 / v({name})) / (2 * pi * 100e6)", f'echo "c_{name} = $&c_{name}"']
    return "\n".join(lines + [".control", *control, ".endc"]), tuple(f"c_{name}" for name in names)


def leakage_deck(devices):
    """Supply current and the current of every device in both states."""
    control = ["op"]
    expect = []
    for suffix in ("_l", "_h"):
        control += [f"let supply{suffix} = -(i(vdd{suffix}) + i(vddio{suffix})) * 1e9",
                    f'echo "supply{suffix}_na = $&supply{suffix}"']
        expect.append(f"supply{suffix}_na")
        for name, device in devices.items():
            figure = f"{name.lower()}{suffix}_na"
            control += [f"let {figure} = abs({device.probe(name + suffix, 'id')}) * 1e9",
                        f'echo "{figure} = $&{figure}"']
            expect.append(figure)
    return "\n".join(two_states(devices) + [".control", *control, ".endc"]), tuple(expect)


def threshold_deck(devices):
    """Thresholds of many copies of the pull-down, the load and the first inverter, for mismatch runs."""
    lines = ["VDD VDD 0 {vdd}", "VIO VIO 0 {vddio}", "VH H 0 {0.5 * vdd}", "VHIO HIO 0 {0.5 * vddio}"]
    control = ["op"]
    expect = []
    for name, drain, gate, source in (("MDX", "HIO", "VDD", "0"), ("MLX", "HIO", "0", "VIO"),
                                      ("MNC", "H", "VDD", "0"), ("MPC", "H", "0", "VDD")):
        for index in range(VTH_COPIES):
            instance = f"{name.lower()}{index}"
            lines.append(devices[name].line(instance, drain, gate, source))
            control += [f"let {instance}_vth = abs({devices[name].probe(instance, 'vth')})",
                        f'echo "{instance}_vth = $&{instance}_vth"']
            expect.append(f"{instance}_vth")
    return "\n".join(lines + [".control", *control, ".endc"]), tuple(expect)


# Node crossings of the delay bench's stimulus, one stage at a time
STAGE_DECK = """
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vddio}
VA A 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
Xdut A Y VDD VDDIO 0 level_shifter
CY Y 0 100f
.control
tran 0.005n 252n 0 0.02n
let low = vdd / 2
let high = vddio / 2
meas tran a_rise when v(a) = low rise = 1
meas tran ab_fall when v(xdut.ab) = low fall = 1
meas tran at_rise when v(xdut.at) = low rise = 1
meas tran x_fall when v(xdut.x) = high fall = 1
meas tran y_rise when v(y) = high rise = 1
meas tran a_fall when v(a) = low fall = 1
meas tran ab_rise when v(xdut.ab) = low rise = 1
meas tran xb_fall when v(xdut.xb) = high fall = 1
meas tran x_rise when v(xdut.x) = high rise = 1
meas tran y_fall when v(y) = high fall = 1
let rise_ab_ns = 1e9 * (ab_fall - a_rise)
let rise_at_ns = 1e9 * (at_rise - ab_fall)
let rise_x_ns = 1e9 * (x_fall - at_rise)
let rise_y_ns = 1e9 * (y_rise - x_fall)
let fall_ab_ns = 1e9 * (ab_rise - a_fall)
let fall_xb_ns = 1e9 * (xb_fall - ab_rise)
let fall_x_ns = 1e9 * (x_rise - xb_fall)
let fall_y_ns = 1e9 * (y_fall - x_rise)
echo "rise_ab_ns = $&rise_ab_ns"
echo "rise_at_ns = $&rise_at_ns"
echo "rise_x_ns = $&rise_x_ns"
echo "rise_y_ns = $&rise_y_ns"
echo "fall_ab_ns = $&fall_ab_ns"
echo "fall_xb_ns = $&fall_xb_ns"
echo "fall_x_ns = $&fall_x_ns"
echo "fall_y_ns = $&fall_y_ns"
.endc
"""
STAGE_FIGURES = {"rise": ("rise_ab_ns", "rise_at_ns", "rise_x_ns", "rise_y_ns"),
                 "fall": ("fall_ab_ns", "fall_xb_ns", "fall_x_ns", "fall_y_ns")}


def device_figures(netlist, condition, build=BUILD):
    deck, expect = device_deck(read_devices(netlist))
    return run(f"devices_{Path(netlist).stem}", deck, netlist, condition, expect, build=build)


def node_capacitances(netlist, condition, build=BUILD):
    deck, expect = capacitance_deck(read_devices(netlist))
    found = run(f"capacitance_{Path(netlist).stem}", deck, netlist, condition, expect, build=build)
    return {node: (found[f"c_{node.lower()}_l"] + found[f"c_{node.lower()}_h"]) / 2 for node in NODES}


# Hand delay
# A stage that moves its node by half its swing takes C * swing / 2 / I. A ramp at its input adds a sixth
# of the input's transition time, taken as C * swing / I of the stage before (the whole swing at the same
# current), and 1 ns for A.

def stage(name, capacitance_ff, swing, current_ua, input_ns):
    step = capacitance_ff * swing / 2 / current_ua
    return {"stage": name, "c_ff": capacitance_ff, "i_ua": current_ua, "step_ns": step, "ramp_ns": input_ns / 6,
            "stall_ns": 0.0, "ns": step + input_ns / 6, "transition_ns": 2 * step}


def contention(name, capacitance_ff, vddio, figures, side, opposite_ff, input_ns):
    """The contended fall of X (side r) or XB (side f)."""
    pull, load = figures[f"pm{side}_ua"], figures[f"lc{side}_ua"]
    if figures[f"level_{side}"] < vddio / 2 and pull > load:
        return stage(name, capacitance_ff, vddio, pull - load, input_ns)

    # The node stops at its balance level above VDDIO/2. The opposite load, with its gate at that level, must
    # lift the opposite node to the gate level at which the pull-down wins at VDDIO/2. Its current is taken
    # at the start, where it is smallest, so the stall is overestimated.
    result = stage(name, capacitance_ff, vddio, pull, input_ns)
    feedback = figures[f"feedback_{side}_ua"]
    result["stall_ns"] = opposite_ff * max(figures[f"needed_{side}"], 0.0) / feedback if feedback > 0 else math.inf
    result["ns"] += result["stall_ns"]
    return result


def estimate(figures, capacitance, vdd, vddio):
    c = capacitance
    rise = [stage("AB falls through MNC", c["AB"], vdd, figures["nc_ua"], INPUT_EDGE_NS)]
    rise.append(stage("AT rises through MPT", c["AT"], vdd, figures["pt_ua"], rise[-1]["transition_ns"]))
    rise.append(contention("X falls through MDX against MLX", c["X"], vddio, figures, "r", c["XB"],
                           rise[-1]["transition_ns"]))
    rise.append(stage("Y rises through MOP", c["Y"], vddio, figures["op_ua"], rise[-1]["transition_ns"]))

    fall = [stage("AB rises through MPC", c["AB"], vdd, figures["pc_ua"], INPUT_EDGE_NS)]
    fall.append(contention("XB falls through MDXB against MLXB", c["XB"], vddio, figures, "f", c["X"],
                           fall[-1]["transition_ns"]))
    fall.append(stage("X rises through MLX", c["X"], vddio, figures["lmr_ua"], fall[-1]["transition_ns"]))
    fall.append(stage("Y falls through MON", c["Y"], vddio, figures["on_ua"], fall[-1]["transition_ns"]))
    return {"rise_ns": sum(part["ns"] for part in rise), "fall_ns": sum(part["ns"] for part in fall),
            "rise": rise, "fall": fall}


def hand_delays(process, temp, vdd, vddio, netlist=NETLIST, build=BUILD):
    """Hand estimate of rise_ns and fall_ns at one condition, from an op and an ac run of the netlist's devices."""
    condition = (process, temp, vdd, vddio)
    figures = device_figures(netlist, condition, build)
    capacitance = node_capacitances(netlist, condition, build)
    result = estimate(figures, capacitance, vdd, vddio)
    result.update(figures=figures, capacitance=capacitance, condition=condition)
    return result


def compare(hand, simulated):
    """Ratios of hand to simulated delay. Raises HandError when the hand figures disagree with the simulation.

    Both ratios must lie within 0.67 to 1.5, and the hand must find the same edge slower. When the simulated
    edges are within 10 % of each other, their order is left unchecked and only the ratios count.
    """
    ratios = {edge: hand[f"{edge}_ns"] / simulated[f"{edge}_ns"] for edge in ("rise", "fall")}
    problems = [f"hand {edge} is {ratio:.2f} times the simulation" for edge, ratio in ratios.items()
                if not RATIO_LOW <= ratio <= RATIO_HIGH]
    slow, fast = sorted((simulated["rise_ns"], simulated["fall_ns"]), reverse=True)
    hand_slower = "fall" if hand["fall_ns"] > hand["rise_ns"] else "rise"
    simulated_slower = "fall" if simulated["fall_ns"] > simulated["rise_ns"] else "rise"
    if slow - fast > CLOSE_EDGES * slow and hand_slower != simulated_slower:
        problems.append(f"hand has the {hand_slower} slower, the simulation the {simulated_slower}")
    if problems:
        raise HandError("; ".join(problems))
    return ratios


def check_condition(condition=WORST, netlist=NETLIST, build=BUILD):
    """Hand estimate against the delay bench at one condition. Raises HandError when they disagree."""
    hand = hand_delays(*condition, netlist=netlist, build=build)
    simulated = run_bench(DELAY, netlist, condition, f"delay_{Path(netlist).stem}", build=build)
    return hand, simulated, compare(hand, simulated)


def fault_netlist(netlist=NETLIST, width=MIN_WIDTH, build=BUILD):
    """A copy of the netlist with both pull-downs at the given width."""
    text, count = re.subn(r"(?m)^(XMDXB? \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_g5v0d10v5 L=\S+) W=\S+",
                          rf"\1 W={width:g}", Path(netlist).read_text())
    if count != 2:
        raise HandError(f"expected the two pull-downs XMDX and XMDXB in {netlist}, found {count}")
    Path(build).mkdir(parents=True, exist_ok=True)
    path = Path(build) / "level_shifter_pulldown_min_width.spice"
    path.write_text(text)
    return path


# Mismatch

def kit_sigma_mv(device):
    # The kit divides by sqrt(mult), but m on a subcircuit instance does not reach mult in ngspice, so a
    # device drawn as m units gets one draw. Every device here has m = 1.
    sigma = MISMATCH_MV_UM[device.model] / math.sqrt(device.width * device.length)

    # The kit's nfet_01v8 draws its mismatch inside swx_vth, which its delvto scales by a geometry factor
    # (4.1 at 0.42/0.15). The other three devices add their mismatch after the factor.
    if device.model == "sky130_fd_pr__nfet_01v8":
        width, length = device.width, device.length
        sigma *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return sigma


# Devices of each stage, with the figure that gives their current and the sign of their current in the stage
STAGE_DEVICES = {
    "rise": ((("MNC", "nc", 1),), (("MPT", "pt", 1),), (("MDX", "pmr", 1), ("MLX", "lcr", -1)),
             (("MOP", "op", 1),)),
    "fall": ((("MPC", "pc", 1),), (("MDXB", "pmf", 1), ("MLXB", "lcf", -1)), (("MLX", "lmr", 1),),
             (("MON", "on", 1),)),
}


def delay_spread(result, devices, edge, vdd):
    """Delay change of one edge for a 1 sigma threshold shift of each device.

    The input inverter follows the 1 ns ramp of A, which is many times slower than the stage itself, so its
    output moves when the driver's overdrive appears, and a threshold shift dV delays it by dV x 1 ns / VDD.
    Every later stage goes as 1/I, with I its net current, and moves by step x (gm / I) x dV.
    """
    figures = result["figures"]
    rows = []
    for index, (part, members) in enumerate(zip(result[edge], STAGE_DEVICES[edge])):
        net = sum(sign * figures[f"{tag}_ua"] for _, tag, sign in members)
        for name, tag, _ in members:
            sigma = kit_sigma_mv(devices[name])
            if index == 0:
                per_mv = INPUT_EDGE_NS / vdd / 1000
            else:
                per_mv = part["step_ns"] * figures[f"{tag}_gm"] / net / 1000
            rows.append((name, part["stage"], sigma, per_mv * 1000, per_mv * sigma))
    return rows


# Report

def print_devices(devices):
    print_table(("device", "model", "W", "L", "m"),
                [(name, devices[name].model, f"{devices[name].width:g}", f"{devices[name].length:g}",
                  devices[name].units) for name in DEVICES])


def print_corners(netlist):
    print("kit corners at 27 C, 1.80 V, 5.0 V: thresholds (V) and currents (uA) at the contention bias")
    conditions = [(corner, 27, 1.8, 5.0) for corner in CORNERS]
    found = parallel(lambda condition: device_figures(netlist, condition), conditions)
    print_table(("corner", "MDX Vth", "MLX |Vth|", "MNC Vth", "MPC |Vth|", "MDX uA", "MLX uA"),
                [(condition[0], f"{figures['phr_vth']:.3f}", f"{figures['lhr_vth']:.3f}",
                  f"{figures['nc_vth']:.3f}", f"{figures['pc_vth']:.3f}", f"{figures['phr_ua']:.1f}",
                  f"{figures['lhr_ua']:.1f}") for condition, figures in zip(conditions, found)])


def print_contention(netlist, label):
    print(f"contention, {label}: pull-down at VGS = VDD, VDS = VDDIO/2 against the load at VSG = VDDIO, "
          f"VSD = VDDIO/2, VDD 1.62 V")
    conditions = [condition for condition in CONDITIONS if condition[2] == 1.62]
    found = dict(zip(conditions, parallel(lambda condition: device_figures(netlist, condition), conditions)))
    print_table(("corner", "temp", "vddio", "pull-down uA", "load uA", "ratio", "balance V"),
                [(condition[0], condition[1], condition[3], f"{figures['phr_ua']:.1f}", f"{figures['lhr_ua']:.1f}",
                  f"{figures['phr_ua'] / figures['lhr_ua']:.2f}", f"{figures['level_r']:.3f}")
                 for condition, figures in found.items()])
    weakest = min(found, key=lambda condition: found[condition]["phr_ua"] / found[condition]["lhr_ua"])
    print(f"  weakest: {condition_name(weakest)}, ratio {found[weakest]['phr_ua'] / found[weakest]['lhr_ua']:.2f}")
    return weakest, found[weakest]


def print_stages(result, netlist):
    print(f"  stages at {condition_name(result['condition'])}, node capacitance the mean of both states, "
          "simulated from midswing to midswing")
    expect = STAGE_FIGURES["rise"] + STAGE_FIGURES["fall"]
    simulated = run("stages", STAGE_DECK, netlist, result["condition"], expect)
    rows = []
    for edge in ("rise", "fall"):
        rows += [(edge, part["stage"], f"{part['c_ff']:.2f}", f"{part['i_ua']:.1f}", f"{part['step_ns']:.3f}",
                  f"{part['ramp_ns']:.3f}", f"{part['stall_ns']:.3g}", f"{part['ns']:.3f}", f"{simulated[figure]:.3f}")
                 for part, figure in zip(result[edge], STAGE_FIGURES[edge])]
        total = sum(simulated[figure] for figure in STAGE_FIGURES[edge])
        rows.append((edge, "total", "", "", "", "", "", f"{result[edge + '_ns']:.3f}", f"{total:.3f}"))
    print_table(("edge", "stage", "C fF", "I uA", "step ns", "ramp ns", "stall ns", "hand ns", "sim ns"), rows)
    capacitance = result["capacitance"]
    print("  node capacitance (fF): " + ", ".join(f"{node} {value:.2f}" for node, value in capacitance.items()))


def print_leakage(netlist):
    print("static current at ff, 125 C from op runs with A held low and high (nA)")
    conditions = [("ff", 125, vdd, vddio) for vdd in SUPPLIES for vddio in IO_SUPPLIES]
    deck, expect = leakage_deck(read_devices(netlist))
    found = parallel(lambda condition: run("leakage", deck, netlist, condition, expect), conditions)
    print_table(("vdd", "vddio", "A low", "A high"),
                [(condition[2], condition[3], f"{figures['supply_l_na']:.1f}", f"{figures['supply_h_na']:.1f}")
                 for condition, figures in zip(conditions, found)])
    worst = found[-1]
    for suffix, state in (("_l", "A low"), ("_h", "A high")):
        currents = sorted(((worst[f"{name.lower()}{suffix}_na"], name) for name in DEVICES), reverse=True)
        print(f"  device currents, {state}, {condition_name(conditions[-1])}: "
              + ", ".join(f"{name} {current:.1f}" for current, name in currents))

    # Check with the static bench at every condition
    static = dict(zip(CONDITIONS, parallel(lambda condition: run_bench(STATIC, netlist, condition, "static"),
                                           CONDITIONS)))
    for condition in conditions:
        print(f"  static bench at {condition_name(condition)}: low {static[condition]['low_ua'] * 1000:.1f} nA, "
              f"high {static[condition]['high_ua'] * 1000:.1f} nA")
    for figure in ("low_ua", "high_ua"):
        condition = max(static, key=lambda condition: static[condition][figure])
        print(f"  worst {figure} over {len(CONDITIONS)} conditions: {static[condition][figure]:.4f} at "
              f"{condition_name(condition)}")



def print_mismatch(netlist, worst, hand, weakest):
    devices = read_devices(netlist)
    print("threshold mismatch from the kit's constants")
    print_table(("device", "model", "W/L", "A mV um", "sigma mV"),
                [(name, devices[name].model, f"{devices[name].width:g}/{devices[name].length:g}",
                  f"{MISMATCH_MV_UM[devices[name].model]:.3f}", f"{kit_sigma_mv(devices[name]):.1f}")
                 for name in DEVICES])

    # Measure sigma on copies
    deck, expect = threshold_deck(devices)
    samples = parallel(lambda seed: run("threshold", deck, netlist, worst, expect, seed=seed), VTH_SEEDS)
    for name in ("MDX", "MLX", "MNC", "MPC"):
        values = [found[f"{name.lower()}{index}_vth"] for found in samples for index in range(VTH_COPIES)]
        print(f"  {name} measured at {condition_name(worst)}: sigma {statistics.stdev(values) * 1000:.1f} mV "
              f"over {len(values)} copies (seeds {', '.join(map(str, VTH_SEEDS))}), kit constant "
              f"{kit_sigma_mv(devices[name]):.1f} mV")

    # Spread both edges at the slowest condition
    for edge in ("rise", "fall"):
        rows = delay_spread(hand, devices, edge, worst[2])
        total = math.sqrt(sum(row[-1] ** 2 for row in rows))
        print(f"  {edge} at {condition_name(worst)}: hand {hand[edge + '_ns']:.3f} ns, sigma {total * 1000:.1f} ps, "
              f"3 sigma {3 * total * 1000:.1f} ps")
        print_table(("device", "stage", "sigma mV", "ps/mV", "ps at 1 sigma"),
                    [(name, stage_name, f"{sigma:.1f}", f"{per_mv:.3f}", f"{shift * 1000:.2f}")
                     for name, stage_name, sigma, per_mv, shift in rows])

    # Shift the pull-down and the load by 3 sigma against each other at the weakest contention
    condition, figures = weakest
    pull = figures["phr_ua"] - 3 * kit_sigma_mv(devices["MDX"]) / 1000 * figures["phr_gm"]
    load = figures["lhr_ua"] + 3 * kit_sigma_mv(devices["MLX"]) / 1000 * figures["lhr_gm"]
    print(f"  contention at {condition_name(condition)} with a 3 sigma weak MDX and a 3 sigma strong MLX: "
          f"{pull:.1f} uA against {load:.1f} uA, ratio {pull / load:.2f} "
          f"(nominal {figures['phr_ua'] / figures['lhr_ua']:.2f})")

    # Check with the delay bench
    seeds = range(1, MISMATCH_SAMPLES + 1)
    found = parallel(lambda seed: run_bench(DELAY, netlist, worst, f"mismatch_{netlist.stem}", seed=seed), seeds)
    for edge in ("rise", "fall"):
        values = [figures[f"{edge}_ns"] for figures in found]
        print(f"  delay bench, {MISMATCH_SAMPLES} mismatch samples at {condition_name(worst)}, {edge}: "
              f"mean {statistics.mean(values):.3f} ns, sigma {statistics.stdev(values) * 1000:.1f} ps, "
              f"max {max(values):.3f} ns")


def verdict(delay_ns):
    if delay_ns >= WINDOW_NS:
        return "never"
    return "fails" if delay_ns > LIMIT_NS else "passes"


def print_fault(netlist):
    fault = fault_netlist(netlist)
    print(f"fault shifter_pulldown_min_width: {fault.relative_to(ROOT)}, both pull-downs at W = {MIN_WIDTH:g} um")
    print_corners(fault)
    weakest, _ = print_contention(fault, f"pull-downs at {MIN_WIDTH:g} um")

    # Predict from the hand figures
    predicted = dict(zip(CONDITIONS, parallel(lambda condition: hand_delays(*condition, netlist=fault), CONDITIONS)))
    capacitance = predicted[weakest]["capacitance"]
    print(f"  node capacitance at {condition_name(weakest)} (fF): "
          + ", ".join(f"{node} {value:.2f}" for node, value in capacitance.items()))
    print("  prediction from the hand figures (ns)")
    rows = []
    for condition, hand in predicted.items():
        figures = hand["figures"]
        stall = {edge: max(part["stall_ns"] for part in hand[edge]) for edge in ("rise", "fall")}
        rows.append((condition_name(condition), f"{figures['level_r']:.2f}", f"{figures['lhr_vth']:.3f}",
                     f"{figures['feedback_r_ua']:.3g}", f"{figures['needed_r']:.2f}", f"{stall['rise']:.3g}",
                     f"{stall['fall']:.3g}", f"{hand['rise_ns']:.3g}", f"{hand['fall_ns']:.3g}",
                     verdict(hand["rise_ns"]), verdict(hand["fall_ns"])))
    print_table(("condition", "balance V", "load |Vth|", "feedback uA", "needed V", "rise stall", "fall stall",
                 "rise", "fall", "rise row", "fall row"), rows)
    for edge in ("rise", "fall"):
        failing = [condition for condition, hand in predicted.items() if hand[f"{edge}_ns"] > LIMIT_NS]
        never = [condition for condition in failing if predicted[condition][f"{edge}_ns"] >= WINDOW_NS]
        print(f"  predicted {edge} failures: {len(failing)} of {len(CONDITIONS)}, {len(never)} never arriving")
    passing = [(LIMIT_NS - max(hand["rise_ns"], hand["fall_ns"]), condition) for condition, hand in predicted.items()
               if max(hand["rise_ns"], hand["fall_ns"]) <= LIMIT_NS]
    margin, closest = min(passing)
    print(f"  closest predicted pass: {condition_name(closest)}, {margin:.2f} ns inside the limit")

    # Check with the delay bench
    simulated = dict(zip(CONDITIONS, parallel(
        lambda condition: run_bench(DELAY, fault, condition, f"delay_{fault.stem}"), CONDITIONS)))
    print("  delay bench on the fault copy (ns)")
    rows = []
    row_misses = arrival_misses = 0
    for condition, found in simulated.items():
        hand = predicted[condition]
        rows_agree = all((hand[f"{edge}_ns"] > LIMIT_NS) == (found[f"{edge}_ns"] > LIMIT_NS)
                         for edge in ("rise", "fall"))
        arrivals_agree = all((hand[f"{edge}_ns"] >= WINDOW_NS) == (found[f"{edge}_ns"] >= WINDOW_NS)
                             for edge in ("rise", "fall"))
        row_misses += not rows_agree
        arrival_misses += not arrivals_agree
        note = "" if rows_agree and arrivals_agree else ("arrival missed" if rows_agree else "row missed")
        rows.append((condition_name(condition), f"{found['rise_ns']:.3f}", f"{found['fall_ns']:.3f}",
                     f"{found['skew_ns']:.2f}", verdict(found["rise_ns"]), verdict(found["fall_ns"]), note))
    print_table(("condition", "rise", "fall", "skew", "rise row", "fall row", "prediction"), rows)
    for edge in ("rise", "fall", "skew"):
        limit = SKEW_LIMIT_NS if edge == "skew" else LIMIT_NS
        failing = [condition for condition, found in simulated.items() if found[f"{edge}_ns"] > limit]
        print(f"  simulated {edge} failures: {len(failing)} of {len(CONDITIONS)}: "
              + ", ".join(condition_name(condition) for condition in failing))
    print(f"  the prediction missed the pass or fail of a row at {row_misses} conditions, "
          f"and whether an edge arrives at {arrival_misses}")


def main():
    print(f"netlist {NETLIST.relative_to(ROOT)}")
    print_devices(read_devices(NETLIST))
    print_corners(NETLIST)
    weakest = print_contention(NETLIST, "committed sizing")

    # Hand and bench at every condition
    print(f"hand delays and delay bench at all {len(CONDITIONS)} conditions, {LOAD_FF} fF")

    def both(condition):
        return hand_delays(*condition), run_bench(DELAY, NETLIST, condition, "delay_level_shifter")

    results = dict(zip(CONDITIONS, parallel(both, CONDITIONS)))
    print_table(("condition", "hand rise", "hand fall", "sim rise", "sim fall", "rise ratio", "fall ratio"),
                [(condition_name(condition), f"{hand['rise_ns']:.3f}", f"{hand['fall_ns']:.3f}",
                  f"{simulated['rise_ns']:.3f}", f"{simulated['fall_ns']:.3f}",
                  f"{hand['rise_ns'] / simulated['rise_ns']:.2f}", f"{hand['fall_ns'] / simulated['fall_ns']:.2f}")
                 for condition, (hand, simulated) in results.items()])
    for figure in ("rise_ns", "fall_ns", "skew_ns"):
        condition = max(results, key=lambda condition: results[condition][1][figure])
        print(f"  worst simulated {figure}: {results[condition][1][figure]:.3f} at {condition_name(condition)}")

    # Compare at the schematic's slowest edge
    worst = max(results, key=lambda condition: max(results[condition][1]["rise_ns"], results[condition][1]["fall_ns"]))
    hand, simulated = results[worst]
    print_stages(hand, NETLIST)
    print(f"comparison at the schematic's slowest edge, {condition_name(worst)}")
    for edge in ("rise", "fall"):
        print(f"  {edge}: hand {hand[edge + '_ns']:.3f} ns, simulated {simulated[edge + '_ns']:.3f} ns, "
              f"ratio {hand[edge + '_ns'] / simulated[edge + '_ns']:.2f}")
    failures = []
    try:
        compare(hand, simulated)
        print(f"  agrees: both ratios within {RATIO_LOW} to {RATIO_HIGH}, and the same edge is slower")
    except HandError as error:
        print(f"  disagrees: {error}")
        failures.append(f"comparison at {condition_name(worst)}: {error}")
    if worst != WORST:
        failures.append(f"the slowest edge is now at {condition_name(worst)}, not at {condition_name(WORST)}, "
                        "where the tests compare")

    print_leakage(NETLIST)
    print_mismatch(NETLIST, worst, hand, weakest)
    print_fault(NETLIST)
    if failures:
        sys.exit("\n".join(failures))


if __name__ == "__main__":
    try:
        main()
    except HandError as error:
        sys.exit(str(error))
