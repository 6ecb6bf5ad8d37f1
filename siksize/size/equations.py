"""Hand equations"""

import bisect
import functools
import math
from pathlib import Path

from .. import kit
from ..lut import LutError
from ..noise.include import NoiseError, read_include
from ..spice import INCLUDE


class EquationError(Exception):
    pass


# Expected largest of 40 standard normal draws, for the worst sample of a 40-sample row
LARGEST_OF_40 = 2.25


def table(tables, device, condition):
    """The gm/ID table of a device type at the condition's process corner."""
    try:
        return tables[(device, condition.process)]
    except KeyError:
        raise EquationError(f"no table of {device} at {condition.process}; build it with siksize lut") from None


@functools.cache
def bench_noise():
    """The branch noise that the decision bench includes."""
    try:
        for line in DECISION_DECK.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line.strip())
            if match and Path(match[3]).name == "noise.sp":
                return read_include(DECISION_DECK.parent / match[3])
    except (OSError, NoiseError) as error:
        raise EquationError(f"the decision bench's noise can't be read: {error}") from None
    raise EquationError(f"{DECISION_DECK} includes no noise.sp")


def group(devices, name):
    """The first device of a group, which carries the group's size."""
    for device in devices:
        if device.group == name:
            return device
    raise EquationError(f"the cell has no device of group {name}")


# Sense latch

BRANCH_A = 5e-6
SENSOR_W, SENSOR_L = 10.0, 20.0
WIRING_F = 10e-15
OUTPUT_LOAD_F = 10e-15
CLOCK_HZ = 1e6
DECISION_DECK = Path(__file__).resolve().parents[2] / "benches" / "sense_latch_decision.sp"
# The power bench draws the same density in 5 ns steps
POWER_NOISE_STEP_S = 5e-9
# A sensor half at full drain voltage, which the pair pfet must hold
SENSOR_HALF_A = 5.06e-6

# Expected largest |x| of 40 standard normal draws (2.43 by numerical integration). A decision row
# needs both signs of dI, so the worst of its 40 samples is the largest offset magnitude.
LARGEST_ABS_OF_40 = 2.43

# Kit mismatch coefficients (V um), from models_global.spice
MISMATCH_V_UM = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}

# Share of each pair's transconductance that acts on the decision. The pair nfets conduct only at the
# start of the common fall and the pair pfets only near its end, while dI acts over the whole window.
# Measured at tt, 27 C, 1.8 V as the offset of the bisection bench per 10 mV in series with one gate
# (8.4 and 3.3 uS), divided by the gm that these equations give there with the drawn thresholds.
PAIR_NFET_SHARE = 0.148
PAIR_PFET_SHARE = 0.092

# Offset per volt of threshold shift on one precharge pfet, from 20 mV in series with its gate on the same
# bench at tt, 27 C, 1.8 V (-0.12 % of the branch current). The release race with the foot sets its sign.
PRECHARGE_A_PER_V = 0.3e-6

# Threshold shift with source-body voltage, fitted to op runs of nfet_01v8 1/2 um at VSB 0 to 1 V,
# because the tables hold VSB = 0 and the pair sources sit on FOOT.
BODY_GAMMA = 0.43
BODY_PHI = 0.7

# The tables are drawn 5 um wide. An nfet_01v8 0.42 um wide carries 14 % less current per um than the
# table (op run at tt, 27 C), which an effective width loss of 0.065 um reproduces.
NFET_WIDTH_LOSS_UM = 0.065

# The kit bins its models in W and L, so a narrow device has another threshold than the 5 um table. These
# are the threshold magnitudes at W minus those at 5 um in mV (rows W, columns L), from op runs of diodes at
# |VGS| = |VDS| = 0.9 V at tt, 27 C (doc/hand/threshold_by_width.py). They move the nodes' hover level and
# the output inverters' crowbar. A device wider than 5 um is taken at the table's threshold.
THRESHOLD_SHIFT_WIDTHS = (0.42, 0.55, 0.64, 0.84, 1.0, 1.65, 2.0, 3.0, 5.0)
THRESHOLD_SHIFT_LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
THRESHOLD_SHIFT_MV = {
    "nfet_01v8": (
        (66.8, -32.8, -16.2, -12.8, -3.3, 3.7, 0.6, -13.5),
        (60.1, -32.5, -3.6, 5.2, -1.1, 12.9, 12.3, 12.4),
        (56.7, -5.4, 0.6, 11.8, 8.2, 12.7, 12.7, 12.8),
        (58.3, 28.5, 6.6, 21.1, 21.3, 12.3, 13.2, 13.4),
        (61.6, 44.1, 9.6, 25.8, 27.8, 12.1, 13.5, 13.6),
        (37.9, 19.1, 5.4, 18.0, 12.6, 7.6, 7.7, 7.8),
        (32.0, 13.5, 4.3, 16.0, 8.6, 6.4, 6.2, 6.2),
        (22.7, 5.2, 2.6, 12.8, 2.4, 4.6, 3.8, 3.8),
        (0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
    ),
    "pfet_01v8": (
        (-6.5, -108.1, -101.8, -102.2, -129.4, -143.5, -152.9, -161.3),
        (-50.7, -75.0, -97.3, -105.7, -88.9, -123.1, -103.7, -103.7),
        (-62.4, -67.4, -86.1, -91.8, -81.9, -107.9, -95.9, -95.9),
        (-70.1, -62.7, -70.1, -72.0, -71.8, -86.0, -84.6, -84.6),
        (-70.3, -61.7, -61.9, -61.9, -66.6, -74.9, -78.9, -78.9),
        (-42.2, -33.5, -34.1, -38.2, -35.4, -39.3, -40.7, -40.7),
        (-34.3, -25.9, -26.7, -31.8, -27.1, -29.8, -30.5, -30.5),
        (-22.0, -14.1, -15.1, -22.0, -14.0, -14.9, -14.5, -14.5),
        (0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
    ),
}

# The off currents do not follow the shifts above, because the bins differ in DIBL and subthreshold slope
# as well. These are the shifts that give each device's own off current (VGS = 0, |VDS| = 1.8 V) on the
# table's subthreshold slope, from op runs at tt, 125 C by the same script. At 125 C a long device leaks
# little more than ngspice's gmin passes, so the entries at L of 0.5 um and above are near zero or noisy,
# and such devices leak picoamperes.
OFF_SHIFT_MV = {
    "nfet_01v8": (
        (82.5, -76.8, -53.3, -57.5, -50.7, -41.3, -49.1, -69.7),
        (68.4, -67.9, -21.2, -28.1, -31.7, -24.4, -30.7, -50.3),
        (63.7, -29.3, -18.9, -16.3, -19.4, -19.7, -26.1, -44.5),
        (63.5, 14.7, -15.6, 2.4, -0.0, -12.3, -18.9, -35.1),
        (66.0, 32.2, -13.9, 12.9, 10.7, -8.2, -14.9, -29.7),
        (38.6, 18.2, -5.0, 14.0, 5.3, -4.6, -7.3, -18.0),
        (31.7, 14.6, -2.5, 14.3, 3.9, -3.6, -5.1, -14.4),
        (21.1, 10.1, 1.4, 14.7, 1.6, -2.0, -1.6, -8.3),
        (-0.2, -0.9, -1.2, -1.5, -1.4, -2.7, -4.5, -8.4),
    ),
    "pfet_01v8": (
        (54.0, -213.2, -10.2, -2.0, -0.5, -0.2, -0.1, -0.1),
        (-9.0, -216.9, -9.3, -1.8, -0.5, -0.2, -0.1, -0.1),
        (-32.9, -168.7, -9.0, -1.8, -0.5, -0.2, -0.1, -0.1),
        (-56.1, -99.9, -8.5, -1.7, -0.5, -0.2, -0.1, -0.1),
        (-63.6, -70.6, -8.3, -1.6, -0.4, -0.2, -0.1, -0.1),
        (-47.6, -43.4, -7.3, -1.5, -0.4, -0.2, -0.1, -0.1),
        (-42.8, -36.5, -7.0, -1.4, -0.4, -0.2, -0.1, -0.1),
        (-34.9, -25.6, -6.3, -1.3, -0.4, -0.2, -0.1, -0.0),
        (-0.0, -5.4, -4.7, -1.2, -0.3, -0.2, -0.1, -0.0),
    ),
}

# Sensor drain junction and overlap, and the latch's own drain junctions per um of width, from the
# node capacitance estimate in the hand calculation
SENSOR_DRAIN_F = 6.5e-15
DRAIN_F_PER_UM = 0.7e-15

# Overhead of each cell's bounding box over the summed gate areas W*L*m, measured on the GDS that
# siksize draw wrote of the first variant's hand-start sizing (245.32 and 74.56 um2)
OVERHEAD = {"sense_latch": 16.70, "level_shifter": 15.80}


def area(cell, devices, overhead=None):
    """Predicted bounding box of a cell in um2."""
    if overhead is None:
        if cell not in OVERHEAD:
            raise EquationError(f"no measured overhead factor for {cell}")
        overhead = OVERHEAD[cell]
    devices = list(devices)
    if not devices:
        raise EquationError(f"{cell} has no devices")
    return overhead * sum(device.w * device.l * device.m for device in devices)


def width_um(device):
    """Electrical width of all units of a device, in the table's per-um terms."""
    loss = NFET_WIDTH_LOSS_UM if device.model.startswith("nfet") else 0.0
    return device.m * (device.w - loss) * 5.0 / (5.0 - loss)


def threshold_shift(device, shifts=None):
    """Threshold magnitude of a device at its drawn size minus the table's, in V."""
    shifts = THRESHOLD_SHIFT_MV if shifts is None else shifts
    if device.model not in shifts:
        return 0.0
    widths, lengths = THRESHOLD_SHIFT_WIDTHS, THRESHOLD_SHIFT_LENGTHS
    if not (widths[0] <= device.w and lengths[0] <= device.l <= lengths[-1]):
        raise EquationError(f"{device.name} at {device.w:g}/{device.l:g} um is outside the measured threshold shifts")
    if device.w >= widths[-1]:
        return 0.0

    # Interpolate in 1/W and log L, the way the kit's bins scale their parameters
    def bracket(axis, value):
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, index + 1

    low_w, high_w = bracket(widths, device.w)
    low_l, high_l = bracket(lengths, device.l)
    share_w = (1 / device.w - 1 / widths[low_w]) / (1 / widths[high_w] - 1 / widths[low_w])
    share_l = math.log(device.l / lengths[low_l]) / math.log(lengths[high_l] / lengths[low_l])
    rows = shifts[device.model]
    near = rows[low_w][low_l] + share_l * (rows[low_w][high_l] - rows[low_w][low_l])
    far = rows[high_w][low_l] + share_l * (rows[high_w][high_l] - rows[high_w][low_l])
    return 1e-3 * (near + share_w * (far - near))


def quantity_at(lookup, quantity, temp, device, vgs, vds):
    """A per-width or ratio quantity of the table at a device's own threshold, held at the table's VGS ends."""
    axis = lookup.axes["vgs"]
    vgs = min(max(vgs - threshold_shift(device), float(axis[0])), float(axis[-1]))
    return lookup.at(quantity, temp, device.l, max(vds, float(lookup.axes["vds"][0])), vgs=vgs)


def current(lookup, temp, device, vgs, vds):
    """Drain current of all units of a device in A, at its own threshold."""
    vgs -= threshold_shift(device)
    lowest_vgs, highest_vgs = float(lookup.axes["vgs"][0]), float(lookup.axes["vgs"][-1])
    lowest_vds = float(lookup.axes["vds"][0])

    # Scale the current linearly below the table's lowest VDS, where the device is in deep triode
    scale = min(max(vds, 0.0) / lowest_vds, 1.0)
    vds = max(vds, lowest_vds)
    inside = min(max(vgs, lowest_vgs), highest_vgs)
    density = lookup.at("id_w", temp, device.l, vds, vgs=inside)

    # Carry a shifted VGS past the table's ends, exponentially below at the subthreshold slope and linearly
    # above at the gm there. Only the threshold shift of a drawn size takes it out, by at most 0.22 V.
    if vgs != inside:
        gm_id = lookup.at("gm_id", temp, device.l, vds, vgs=inside)
        density *= math.exp((vgs - inside) * gm_id) if vgs < inside else 1 + (vgs - inside) * gm_id
    return scale * density * width_um(device)


def off_current(lookup, temp, device, vds):
    """Drain current of an off device (VGS = 0) in A, at its own off-state threshold."""
    shift = threshold_shift(device, OFF_SHIFT_MV) - threshold_shift(device)
    return current(lookup, temp, device, -shift, vds)


def vgs_for(lookup, temp, length, vds, id_w):
    """The VGS at which a device carries id_w per um, by bisection on the table."""
    low, high = lookup.axes["vgs"][0], lookup.axes["vgs"][-1]
    if not lookup.at("id_w", temp, length, vds, vgs=low) <= id_w <= lookup.at("id_w", temp, length, vds, vgs=high):
        raise EquationError(f"{id_w:.3g} A/um at L = {length:g} um is outside the table {lookup.path.name}")
    for _ in range(40):
        middle = (low + high) / 2
        if lookup.at("id_w", temp, length, vds, vgs=middle) < id_w:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def body_shift(vsb):
    return BODY_GAMMA * (math.sqrt(BODY_PHI + vsb) - math.sqrt(BODY_PHI))


def foot_current(nfet, temp, vdd, node, foot, pair):
    """The foot current with both nodes at one voltage, where the foot and the pair carry the same current."""
    low = nfet.axes["vds"][0]
    high = node - low
    if high <= low:
        return 0.0

    # Find FOOT where the foot sinks what the two pair nfets pass
    for _ in range(40):
        middle = (low + high) / 2
        sink = current(nfet, temp, foot, vdd, middle)
        gate = max(node - middle - body_shift(middle), 0.0)
        if sink > 2 * current(nfet, temp, pair, gate, node - middle):
            high = middle
        else:
            low = middle
    return current(nfet, temp, foot, vdd, (low + high) / 2)


def hover_level(nfet, pfet, temp, vdd, foot, pair_n, pair_p):
    """The level where both nodes balance, the pair pfets feeding the branch current and half the foot current."""
    low_vds = float(pfet.axes["vds"][0])
    low, high = low_vds, vdd - low_vds
    for _ in range(40):
        middle = (low + high) / 2
        feed = current(pfet, temp, pair_p, vdd - middle, vdd - middle)
        if feed > BRANCH_A + foot_current(nfet, temp, vdd, middle, foot, pair_n) / 2:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pair_gm(nfet, temp, pair, current_a, vds):
    """Transconductance of one pair nfet at a current, taken at the table's lowest VGS below it."""
    lowest = float(nfet.axes["vgs"][0])
    density = current_a / width_um(pair)
    if density <= nfet.at("id_w", temp, pair.l, vds, vgs=lowest):
        vgs = lowest
    else:
        vgs = vgs_for(nfet, temp, pair.l, vds, density)
    return nfet.at("gm_id", temp, pair.l, vds, vgs=vgs) * current_a


def inverter_current(nfet, pfet, temp, vdd, node, nfet_device, pfet_device):
    """The current through an inverter with its input at node and its output where both devices agree."""
    low, high = 0.0, vdd
    for _ in range(40):
        middle = (low + high) / 2
        if current(nfet, temp, nfet_device, node, middle) > current(pfet, temp, pfet_device, vdd - node, vdd - middle):
            high = middle
        else:
            low = middle
    return current(nfet, temp, nfet_device, node, (low + high) / 2)


def gate_capacitance(lookup, temp, device, vgs, vds):
    return quantity_at(lookup, "cgg_w", temp, device, vgs, vds) * device.w * device.m


def latch(devices, condition, tables):
    """Predicted figures of the sense latch at one condition."""
    temp, vdd = float(condition.temp), float(condition.vdd)
    nfet = table(tables, "nfet_01v8", condition)
    pfet = table(tables, "pfet_01v8", condition)
    pair_n, pair_p = group(devices, "pair_nfet"), group(devices, "pair_pfet")
    precharge, foot = group(devices, "precharge"), group(devices, "foot")
    clock_n, clock_p = group(devices, "clock_nfet"), group(devices, "clock_pfet")
    output_n, output_p = group(devices, "output_nfet"), group(devices, "output_pfet")
    low_vds = nfet.axes["vds"][0]

    # Sensor half at its diode bias
    sensor_id_w = BRANCH_A / SENSOR_W
    sensor_vgs = 0.8
    for _ in range(4):
        sensor_vgs = vgs_for(nfet, temp, SENSOR_L, sensor_vgs, sensor_id_w)
    sensor_gm = nfet.at("gm_id", temp, SENSOR_L, min(vdd, nfet.axes["vds"][-1]), vgs=sensor_vgs) * BRANCH_A

    # Foot current with both nodes at VDD
    foot_a = foot_current(nfet, temp, vdd, vdd, foot, pair_n)
    threshold_n = quantity_at(nfet, "vth", temp, pair_n, vdd / 2, vdd / 2) + threshold_shift(pair_n)
    threshold_p = quantity_at(pfet, "vth", temp, pair_p, vdd / 2, vdd / 2) + threshold_shift(pair_p)

    # Pair transconductances at the start of the fall and at the split
    foot_node = vdd
    low, high = low_vds, vdd - low_vds
    for _ in range(40):
        foot_node = (low + high) / 2
        if current(nfet, temp, foot, vdd, foot_node) > foot_a:
            high = foot_node
        else:
            low = foot_node
    pair_vds = vdd - foot_node
    pair_vgs = vgs_for(nfet, temp, pair_n.l, pair_vds, foot_a / 2 / width_um(pair_n)) + threshold_shift(pair_n)
    gm_n = quantity_at(nfet, "gm_id", temp, pair_n, pair_vgs, pair_vds) * foot_a / 2
    pfet_vgs = vgs_for(pfet, temp, pair_p.l, vdd / 2, BRANCH_A / width_um(pair_p)) + threshold_shift(pair_p)
    gm_p = quantity_at(pfet, "gm_id", temp, pair_p, pfet_vgs, vdd / 2) * BRANCH_A

    # Node capacitance while the nodes fall
    node_f = WIRING_F + SENSOR_DRAIN_F
    node_f += DRAIN_F_PER_UM * sum(device.w * device.m for device in (pair_n, pair_p, precharge))
    # FOOT follows the nodes down, so the opposite pair nfet's gate-source part is bootstrapped away
    node_f += gate_capacitance(nfet, temp, pair_n, pair_vgs, pair_vds)
    node_f -= quantity_at(nfet, "cgs_w", temp, pair_n, pair_vgs, pair_vds) * pair_n.w * pair_n.m
    node_f += gate_capacitance(pfet, temp, pair_p, vdd / 2, vdd / 2)
    node_f += gate_capacitance(nfet, temp, output_n, vdd / 2, vdd / 2)
    node_f += gate_capacitance(pfet, temp, output_p, vdd / 2, vdd / 2)

    # Mismatch of the sensor halves and the two pairs, each one instance of m units with a single draw
    def sigma_vth(device, factor=1.0):
        return factor * MISMATCH_V_UM[device.model] / math.sqrt(device.w * device.l)

    def nfet_geometry(w, l):
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)

    sensor_dvth = math.sqrt(2) * MISMATCH_V_UM["nfet_01v8"] / math.sqrt(SENSOR_W * SENSOR_L) * nfet_geometry(SENSOR_W, SENSOR_L)
    nfet_dvth = math.sqrt(2) * sigma_vth(pair_n, nfet_geometry(pair_n.w, pair_n.l))
    pfet_dvth = math.sqrt(2) * sigma_vth(pair_p)
    offsets = {
        "sensor": sensor_gm * sensor_dvth,
        "pair_nfet": PAIR_NFET_SHARE * gm_n * nfet_dvth,
        "pair_pfet": PAIR_PFET_SHARE * gm_p * pfet_dvth,
        "precharge": PRECHARGE_A_PER_V * math.sqrt(2) * sigma_vth(precharge),
    }
    offset_a = math.sqrt(sum(value ** 2 for value in offsets.values()))

    # Common fall until the pair nfets reach their threshold and the pair pfets have turned on
    split = min(threshold_n, vdd - threshold_p)
    if split >= vdd:
        raise EquationError(f"the pair threshold {split:.3g} V is not below VDD")
    points = 24
    fall_s = 0.0
    for index in range(points):
        node = split + (vdd - split) * (index + 0.5) / points
        sink = BRANCH_A + foot_current(nfet, temp, vdd, node, foot, pair_n) / 2
        fall_s += node_f * (vdd - split) / points / sink

    # Regeneration from the input charged during the fall up to half the supply
    input_a = 0.08 * BRANCH_A
    start_v = input_a * fall_s / node_f
    gm_split = (quantity_at(pfet, "gm_id", temp, pair_p, vdd - split, vdd - split)
                * current(pfet, temp, pair_p, vdd - split, vdd - split))
    gm_split += (quantity_at(nfet, "gm_id", temp, pair_n, split, max(split, low_vds))
                 * current(nfet, temp, pair_n, split, max(split, low_vds)))
    tau_s = node_f / gm_split
    regenerate_s = tau_s * math.log(max(vdd / 2 / start_v, 1.0))

    # Losing node back above VDD/2 through its pfet
    return_s = 0.0
    if split < vdd / 2:
        for index in range(8):
            node = split + (vdd / 2 - split) * (index + 0.5) / 8
            lift = current(pfet, temp, pair_p, vdd, max(vdd - node, low_vds)) - BRANCH_A
            if lift <= 0:
                raise EquationError(f"the pair pfet can't lift the losing node past {node:.2f} V")
            return_s += node_f * (vdd / 2 - split) / 8 / lift

    # Clock buffer and output inverter delays
    clkn_f = gate_capacitance(nfet, temp, clock_n, vdd, vdd / 2) + gate_capacitance(pfet, temp, clock_p, vdd, vdd / 2)
    clkb_f = gate_capacitance(nfet, temp, foot, vdd, vdd / 2) + 2 * gate_capacitance(pfet, temp, precharge, vdd, vdd / 2)
    clkn_f += DRAIN_F_PER_UM * (clock_n.w + clock_p.w)
    clkb_f += DRAIN_F_PER_UM * (clock_n.w + clock_p.w)
    clock_s = clkn_f * vdd / 2 / current(nfet, temp, clock_n, vdd, vdd / 2)
    clock_s += clkb_f * vdd / 2 / current(pfet, temp, clock_p, vdd, vdd / 2)
    output_f = OUTPUT_LOAD_F + DRAIN_F_PER_UM * (output_n.w + output_p.w)
    output_s = output_f * vdd / 2 / current(nfet, temp, output_n, vdd, vdd / 2)
    resolve_s = clock_s + fall_s + regenerate_s + return_s + output_s

    # Branch noise averaged over the decision window, on both branches
    density = bench_noise()["inoise_density"]
    window_s = fall_s + regenerate_s
    noise_a = math.sqrt(density / window_s)
    sigma_a = math.sqrt(offset_a ** 2 + noise_a ** 2)

    # Charge per cycle
    both_outputs = 2 if split < vdd / 2 else 1
    charge = (clkn_f + clkb_f) * vdd
    charge += both_outputs * output_f * vdd
    charge += max(node_f * vdd - BRANCH_A * fall_s, 0.0)
    charge += node_f * (vdd - split)
    charge += gate_capacitance(nfet, temp, pair_n, vdd, low_vds) * (vdd - threshold_n)

    # Hover of both nodes in the power bench, which has no input and decides on the branch noise
    hover = hover_level(nfet, pfet, temp, vdd, foot, pair_n, pair_p)
    hover_foot_a = foot_current(nfet, temp, vdd, hover, foot, pair_n)
    feed_a = current(pfet, temp, pair_p, vdd - hover, vdd - hover)
    hover_gm = quantity_at(pfet, "gm_id", temp, pair_p, vdd - hover, vdd - hover) * feed_a
    hover_gm += pair_gm(nfet, temp, pair_n, hover_foot_a / 2, max(hover / 2, low_vds))
    noise_v = math.sqrt(2) * math.sqrt(density / (2 * POWER_NOISE_STEP_S)) * fall_s / node_f
    hover_s = node_f / hover_gm * math.log(max(vdd / 2 / noise_v, 1.0))

    # Crowbar of both output inverters while the nodes fall to the hover level and sit there
    crowbar = 2 * inverter_current(nfet, pfet, temp, vdd, hover, output_n, output_p) * hover_s
    for index in range(points):
        node = hover + (vdd - hover) * (index + 0.5) / points
        sink = BRANCH_A + foot_current(nfet, temp, vdd, node, foot, pair_n) / 2
        sink -= current(pfet, temp, pair_p, vdd - node, vdd - node)
        if sink > 0:
            step_s = node_f * (vdd - hover) / points / sink
            crowbar += 2 * inverter_current(nfet, pfet, temp, vdd, node, output_n, output_p) * step_s

    # Crowbar of the pairs, through the pfets and the foot while the nodes hover
    crowbar += hover_foot_a * hover_s
    charge += crowbar

    # Off currents with a full supply across them, each for half a cycle
    def off(lookup, device):
        return off_current(lookup, temp, device, min(vdd, lookup.axes["vds"][-1]))

    leak_a = (off(nfet, pair_n) + off(pfet, pair_p) + off(nfet, output_n) + off(pfet, output_p)) / 2
    leak_a += (off(nfet, foot) + off(pfet, output_p) * 2) / 2
    leak_a += off(nfet, clock_n) + off(pfet, clock_p) + off(pfet, precharge) / 2
    supply_a = charge * CLOCK_HZ + leak_a

    # Pair pfet with its gate at 0 V and 10 % of VDD across it, against the branch current
    hold_a = current(pfet, temp, pair_p, vdd, max(0.1 * vdd, pfet.axes["vds"][0]))
    hold_ratio = hold_a / SENSOR_HALF_A

    figures = {
        "offset_sigma_pct": 100 * offset_a / BRANCH_A,
        "offset_sensor_pct": 100 * offsets["sensor"] / BRANCH_A,
        "offset_nfet_pct": 100 * offsets["pair_nfet"] / BRANCH_A,
        "offset_pfet_pct": 100 * offsets["pair_pfet"] / BRANCH_A,
        "offset_precharge_pct": 100 * offsets["precharge"] / BRANCH_A,
        "noise_sigma_pct": 100 * noise_a / BRANCH_A,
        "sigma_pct": 100 * sigma_a / BRANCH_A,
        "margin_8pct_sigma": 0.08 * BRANCH_A / sigma_a,
        "margin_2pct_sigma": 0.02 * BRANCH_A / sigma_a,
        "resolve_ns": 1e9 * resolve_s,
        "fall_ns": 1e9 * fall_s,
        "regenerate_ns": 1e9 * regenerate_s,
        "supply_ua": 1e6 * supply_a,
        "leak_ua": 1e6 * leak_a,
        "crowbar_ua": 1e6 * crowbar * CLOCK_HZ,
        "hover_v": hover,
        "hover_ns": 1e9 * hover_s,
        "hold_ua": 1e6 * hold_a,
        "hold_ratio": hold_ratio,
        "foot_ua": 1e6 * foot_a,
        "node_ff": 1e15 * node_f,
        "gm_nfet_us": 1e6 * gm_n,
        "gm_pfet_us": 1e6 * gm_p,
        "sensor_gm_us": 1e6 * sensor_gm,
    }
    figures["correct_8pct"] = decided(figures["margin_8pct_sigma"])
    figures["correct_2pct"] = decided(figures["margin_2pct_sigma"])
    figures["held"] = 1.0 if hold_ratio > 1 else 0.0
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise EquationError(f"sense latch at {condition.where}: {', '.join(bad)} not finite")
    return figures


def decided(margin):
    """1.0 when the input clears the largest offset expected among 40 samples."""
    return 1.0 if margin > LARGEST_ABS_OF_40 else 0.0


# Level shifter

SHIFTER_DEVICES = ("MNC", "MPC", "MNT", "MPT", "MDX", "MDXB", "MLX", "MLXB", "MON", "MOP")
SHIFTER_LOAD_F = 100e-15
SHIFTER_INPUT_EDGE_NS = 1.0
# An edge that has not arrived by the end of the delay bench's half period prints this
SHIFTER_WINDOW_NS = 100.0
SHIFTER_RAMP_STEPS = 100

# Threshold mismatch coefficients of the kit in V um (models_global.spice of the continuous models)
SHIFTER_PELGROM_V_UM = {
    "nfet_01v8": 3.356e-3,
    "pfet_01v8": 5.856e-3,
    "nfet_g5v0d10v5": 8.2e-3,
    "pfet_g5v0d10v5": 12.0e-3,
}

# The tables hold the intrinsic gate capacitances only (their cgd is zero in saturation), so the overlap of
# each gate edge is added in F per um of width: cgdo + cgdl + cf of the kit's model cards, equal in every bin.
SHIFTER_OVERLAP_F_UM = {
    "nfet_01v8": 2.463e-16,
    "pfet_01v8": 0.740e-16,
    "nfet_g5v0d10v5": 3.204e-16,
    "pfet_g5v0d10v5": 2.160e-16,
}


def shifter_levels(vdd, vddio):
    """Node voltages of the two static states, A low and A high."""
    supplies = {"VDD": vdd, "VDDIO": vddio, "VSS": 0.0}
    low = {"A": 0.0, "AB": vdd, "AT": 0.0, "X": vddio, "XB": 0.0, "Y": 0.0}
    high = {"A": vdd, "AB": 0.0, "AT": vdd, "X": 0.0, "XB": vddio, "Y": vddio}
    return {"low": supplies | low, "high": supplies | high}


def shifter_sigma_v(device):
    """The threshold deviation of one device from the kit's mismatch coefficient."""
    sigma = SHIFTER_PELGROM_V_UM[device.model] / math.sqrt(device.w * device.l)

    # The kit draws nfet_01v8 mismatch inside swx_vth, which delvto then scales by its geometry factor
    if device.model == "nfet_01v8":
        w, l = device.w, device.l
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


class ShifterBias:
    """Currents and capacitances of the shifter's devices at one condition, looked up in the tables."""

    def __init__(self, devices, condition, tables):
        if condition.vddio is None:
            raise EquationError(f"the level shifter needs a vddio, and {condition.where} has none")
        by_name = {device.name: device for device in devices}
        missing = [name for name in SHIFTER_DEVICES if name not in by_name]
        if missing:
            raise EquationError(f"the level shifter has no device {', '.join(missing)}")
        self.devices = by_name
        self.temp, self.vdd, self.vddio = float(condition.temp), float(condition.vdd), float(condition.vddio)
        self.tables = {name: table(tables, device.model, condition) for name, device in by_name.items()
                       if name in SHIFTER_DEVICES}
        self.curves = {}

    def clamp_vds(self, name, vds):
        # Take a device in deep triode at the lowest VDS of its table, because the sweep starts above 0 V
        axis = self.tables[name].axes["vds"]
        return max(vds, float(axis[0]))

    def current(self, name, vgs, vds):
        """Drain current in A, interpolated in log(ID) between the VGS nodes of the table."""
        device, lookup = self.devices[name], self.tables[name]
        vds = self.clamp_vds(name, vds)
        nodes = [float(node) for node in lookup.axes["vgs"]]
        index = bisect.bisect_left(nodes, vgs)
        if index < len(nodes) and abs(nodes[index] - vgs) < 1e-9:
            density = lookup.at("id_w", self.temp, device.l, vds, vgs=nodes[index])
        elif 0 < index < len(nodes):
            below, above = nodes[index - 1], nodes[index]
            low = lookup.at("id_w", self.temp, device.l, vds, vgs=below)
            high = lookup.at("id_w", self.temp, device.l, vds, vgs=above)
            share = (vgs - below) / (above - below)
            density = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
        else:
            # Let the table refuse the point and name its range
            density = lookup.at("id_w", self.temp, device.l, vds, vgs=vgs)
        return density * device.w * device.m

    def curve(self, name, vds):
        """Log drain current in A at every VGS node of the table, at one VDS, in one interpolator call."""
        key = (name, round(vds, 9))
        if key not in self.curves:
            device, lookup = self.devices[name], self.tables[name]
            vds = self.clamp_vds(name, vds)
            nodes = [float(node) for node in lookup.axes["vgs"]]

            # Let the table refuse a point outside it, then read the whole VGS axis in one call, because a
            # single look-up costs about 1 ms
            lookup.at("id_w", self.temp, device.l, vds, vgs=nodes[0])
            points = [(self.temp, math.log(device.l), vds, node) for node in nodes]
            densities = lookup._interpolator("id_w")(points)
            logs = [math.log(max(float(density) * device.w * device.m, 1e-30)) for density in densities]
            self.curves[key] = (nodes, logs)
        return self.curves[key]

    def swept(self, name, vgs, vds):
        """Drain current in A at any VGS on the table, interpolated in log(ID) like current()."""
        nodes, logs = self.curve(name, vds)
        if not nodes[0] <= vgs <= nodes[-1] + 1e-9:
            return self.current(name, vgs, vds)
        index = min(max(bisect.bisect_left(nodes, vgs), 1), len(nodes) - 1)
        share = (vgs - nodes[index - 1]) / (nodes[index] - nodes[index - 1])
        return math.exp(logs[index - 1] + share * (logs[index] - logs[index - 1]))

    def feedthrough(self, name, vgs):
        """Charge in C that a device in triode pushes out of its drain as its gate falls from vgs to 0.

        Half the channel leaves through the drain, which the table's cgd_w at its lowest VDS holds, and the
        overlap adds its own share.
        """
        device, lookup = self.devices[name], self.tables[name]
        vds = float(lookup.axes["vds"][0])
        nodes = [0.0] + [float(node) for node in lookup.axes["vgs"] if 0.0 < node < vgs] + [vgs]
        values = [lookup.at("cgd_w", self.temp, device.l, vds, vgs=node) for node in nodes]
        channel = sum((values[i] + values[i + 1]) / 2 * (nodes[i + 1] - nodes[i]) for i in range(len(nodes) - 1))
        return (channel + SHIFTER_OVERLAP_F_UM[device.model] * vgs) * device.w * device.m

    def overlap(self, *names):
        return sum(SHIFTER_OVERLAP_F_UM[self.devices[name].model] * self.devices[name].w * self.devices[name].m
                   for name in names)

    def gm(self, name, vgs, vds):
        device, lookup = self.devices[name], self.tables[name]
        return lookup.at("gm_id", self.temp, device.l, self.clamp_vds(name, vds), vgs=vgs) * self.current(name, vgs, vds)

    def capacitance(self, name, quantity, vgs, vds):
        device, lookup = self.devices[name], self.tables[name]
        return lookup.at(quantity, self.temp, device.l, self.clamp_vds(name, vds), vgs=vgs) * device.w * device.m

    def node_capacitances(self):
        """Gate and overlap capacitance of every internal node in F, the mean of the two static states.

        The schematic carries no drain or source areas, so no junction is counted.
        """
        totals = {node: 0.0 for node in ("AB", "AT", "X", "XB", "Y")}
        states = shifter_levels(self.vdd, self.vddio)
        for levels in states.values():
            for name in SHIFTER_DEVICES:
                device = self.devices[name]
                vgs = abs(levels[device.gate] - levels[device.source])
                vds = abs(levels[device.drain] - levels[device.source])
                if device.gate in totals:
                    totals[device.gate] += self.capacitance(name, "cgg_w", vgs, vds) / len(states)
                if device.drain in totals:
                    totals[device.drain] += self.capacitance(name, "cgd_w", vgs, vds) / len(states)

        # Add the overlaps, both edges for a gate and one for a drain
        for name in SHIFTER_DEVICES:
            device = self.devices[name]
            overlap = SHIFTER_OVERLAP_F_UM[device.model] * device.w * device.m
            if device.gate in totals:
                totals[device.gate] += 2 * overlap
            if device.drain in totals:
                totals[device.drain] += overlap
        totals["Y"] += SHIFTER_LOAD_F
        return totals

    def off_currents(self, state):
        """Current in A of every device that is off with a supply across it, in one static state."""
        levels = shifter_levels(self.vdd, self.vddio)[state]
        found = {}
        for name in SHIFTER_DEVICES:
            device = self.devices[name]
            vgs = abs(levels[device.gate] - levels[device.source])
            vds = abs(levels[device.drain] - levels[device.source])
            if vgs == 0.0 and vds > 0.0:
                found[name] = self.current(name, 0.0, vds)
        return found

    def balance(self, pull, load, pull_vgs, load_vgs):
        """The level at which the pull-down and the fully on load carry the same current."""
        def surplus(level):
            return self.current(pull, pull_vgs, level) - self.current(load, load_vgs, self.vddio - level)

        # Search the span of both tables; a balance outside it is reported at its edge
        low = float(self.tables[pull].axes["vds"][0])
        high = self.vddio - float(self.tables[load].axes["vds"][0])
        if surplus(low) >= 0:
            return low
        if surplus(high) <= 0:
            return high
        for _ in range(40):
            middle = (low + high) / 2
            if surplus(middle) > 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def needed_gate(self, pull, load, pull_vgs):
        """The load's gate level at which the pull-down just wins at VDDIO/2."""
        half = self.vddio / 2
        target = self.current(pull, pull_vgs, half)
        if self.current(load, self.vddio, half) <= target:
            return 0.0
        low, high = 0.0, self.vddio
        for _ in range(40):
            middle = (low + high) / 2
            if self.current(load, self.vddio - middle, half) > target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def shifter_stage(name, capacitance_f, swing, current_a, input_ns):
    """A node moving by half its swing at the driver's current, plus a sixth of the input's transition."""
    if not current_a > 0:
        raise EquationError(f"{name}: the driver gives no current ({current_a:.3g} A)")
    step = capacitance_f * swing / 2 / current_a * 1e9
    return {"stage": name, "c_f": capacitance_f, "i_a": current_a, "step_ns": step, "ramp_ns": input_ns / 6,
            "stall_ns": 0.0, "ns": step + input_ns / 6, "transition_ns": 2 * step}


def shifter_ramp(bias, name, node_f, swing, input_ns, input_swing, driver, opposer=None, opposer_vgs=None,
                 charge_c=0.0, steps=SHIFTER_RAMP_STEPS):
    """A node driven by a device whose gate follows a linear ramp, from input midswing to output midswing.

    The driver's gate drive rises from 0 to input_swing over input_ns. The opposer is either the other device
    of an inverter, whose drive falls as the driver's rises, or a load held at opposer_vgs. The node must
    take C x swing / 2 plus charge_c, and the stage hands on a transition of C x swing over its net current
    at midswing, which is the edge that the next stage sees.
    """
    def net(vgs):
        found = bias.swept(driver, vgs, 0.75 * swing)
        if opposer is not None:
            gate = input_swing - vgs if opposer_vgs is None else opposer_vgs
            found -= bias.swept(opposer, gate, 0.25 * swing)
        return max(found, 0.0)

    full = net(input_swing)
    if not full > 0:
        raise EquationError(f"{name}: the driver gives no current ({full:.3g} A)")
    target = node_f * swing / 2 + charge_c
    step_s = input_ns * 1e-9 / steps
    charge = 0.0
    end_s = None
    before = net(0.0)

    # Integrate the net current along the ramp, then at full drive
    for index in range(steps):
        after = net(input_swing * (index + 1) / steps)
        added = (before + after) / 2 * step_s
        if added > 0 and charge + added >= target:
            share = (target - charge) / added
            end_s = (index + share) * step_s
            midswing_a = before + share * (after - before)
            break
        charge += added
        before = after
    if end_s is None:
        end_s = input_ns * 1e-9 + (target - charge) / full
        midswing_a = full
    ns = end_s * 1e9 - input_ns / 2
    step = node_f * swing / 2 / full * 1e9
    return {"stage": name, "c_f": node_f, "i_a": full, "step_ns": step, "ramp_ns": ns - step, "stall_ns": 0.0,
            "ns": ns, "transition_ns": node_f * swing / max(midswing_a, full * 1e-3) * 1e9}


def shifter_contended(bias, name, side, node_f, opposite_f, input_ns, pull_vgs=None, load_vgs=None):
    """The fall of X (side "rise") or XB (side "fall") through its pull-down against its fully on load.

    A pull-down that cannot take the node below VDDIO/2 stalls until the opposite load, gated by the stuck
    node, lifts the opposite node to the gate level at which the pull-down wins. Its current is taken at the
    start, where it is smallest, so the stall is overestimated.
    """
    pull, load, opposite = ("MDX", "MLX", "MLXB") if side == "rise" else ("MDXB", "MLXB", "MLX")
    vddio = bias.vddio
    pull_vgs = bias.vdd if pull_vgs is None else pull_vgs
    load_vgs = vddio if load_vgs is None else load_vgs
    pull_a = bias.current(pull, pull_vgs, 0.75 * vddio)
    load_a = bias.current(load, load_vgs, 0.25 * vddio)
    level = bias.balance(pull, load, pull_vgs, load_vgs)
    if level < vddio / 2 and pull_a > load_a:
        # Count the charge that the rising gate couples onto the node through the pull-down's overlap
        result = shifter_ramp(bias, name, node_f + bias.overlap(pull), vddio, input_ns, pull_vgs, pull, load,
                              load_vgs, charge_c=bias.overlap(pull) * pull_vgs)
    else:
        result = shifter_stage(name, node_f, vddio, pull_a, input_ns)
        feedback = bias.current(opposite, vddio - level, vddio)
        gate = bias.needed_gate(pull, load, pull_vgs)
        stall = opposite_f * gate / feedback * 1e9 if feedback > 0 else SHIFTER_WINDOW_NS
        result["stall_ns"] = min(stall, SHIFTER_WINDOW_NS)
        result["ns"] += result["stall_ns"]
    result.update(pull_a=pull_a, load_a=load_a, balance_v=level)
    return result


def shifter_edges(bias, capacitance):
    """Stage by stage delays of both edges, each stage with the devices that set it and their signs."""
    c, vdd, vddio = capacitance, bias.vdd, bias.vddio

    # Count each inverter's own overlaps twice, because its input and output move in opposite directions
    ab, at, y = c["AB"] + bias.overlap("MNC", "MPC"), c["AT"] + bias.overlap("MNT", "MPT"), c["Y"] + bias.overlap("MON", "MOP")

    # Trace the rise through AB, AT and X
    rise = [shifter_ramp(bias, "AB falls through MNC", ab, vdd, SHIFTER_INPUT_EDGE_NS, vdd, "MNC", "MPC")]
    rise.append(shifter_ramp(bias, "AT rises through MPT", at, vdd, rise[-1]["transition_ns"], vdd, "MPT", "MNT"))
    rise.append(shifter_contended(bias, "X falls through MDX against MLX", "rise", c["X"], c["XB"],
                                  rise[-1]["transition_ns"]))
    rise.append(shifter_ramp(bias, "Y rises through MOP", y, vddio, rise[-1]["transition_ns"], vddio, "MOP", "MON"))

    # Trace the fall through AB, XB and X
    fall = [shifter_ramp(bias, "AB rises through MPC", ab, vdd, SHIFTER_INPUT_EDGE_NS, vdd, "MPC", "MNC")]
    fall.append(shifter_contended(bias, "XB falls through MDXB against MLXB", "fall", c["XB"], c["X"],
                                  fall[-1]["transition_ns"]))

    # MDX leaves X below ground as AT falls, because its channel empties through the drain, so MLX must first
    # return that charge
    kick = bias.feedthrough("MDX", vdd)
    fall.append(shifter_ramp(bias, "X rises through MLX", c["X"] + bias.overlap("MLX"), vddio,
                             fall[-1]["transition_ns"], vddio, "MLX", charge_c=kick))
    fall.append(shifter_ramp(bias, "Y falls through MON", y, vddio, fall[-1]["transition_ns"], vddio, "MON", "MOP"))

    # Attach the devices of each stage with the sign of a weaker threshold on the delay
    members = {
        "rise": ((("MNC", vdd, 0.75 * vdd, 1),), (("MPT", vdd, 0.75 * vdd, 1),),
                 (("MDX", vdd, 0.75 * vddio, 1), ("MLX", vddio, 0.25 * vddio, -1)),
                 (("MOP", vddio, 0.75 * vddio, 1),)),
        "fall": ((("MPC", vdd, 0.75 * vdd, 1),),
                 (("MDXB", vdd, 0.75 * vddio, 1), ("MLXB", vddio, 0.25 * vddio, -1)),
                 (("MLX", vddio, 0.75 * vddio, 1),), (("MON", vddio, 0.75 * vddio, 1),)),
    }
    for edge, stages in (("rise", rise), ("fall", fall)):
        for part, group in zip(stages, members[edge]):
            part["members"] = group
    return {"rise": rise, "fall": fall}


def shifter_sensitivities(bias, stages):
    """Delay change of one edge in ns per volt of threshold shift of each device, weaker positive.

    The input inverter follows the 1 ns ramp of A, many times slower than the stage itself, so its output
    moves when the driver's overdrive appears and a shift dV delays it by dV x 1 ns / VDD. Every later stage
    goes as 1/I of its net current.
    """
    found = {}
    for index, part in enumerate(stages):
        net = part["i_a"]
        for name, vgs, vds, sign in part["members"]:
            if index == 0:
                per_volt = SHIFTER_INPUT_EDGE_NS / bias.vdd
            else:
                per_volt = part["step_ns"] * bias.gm(name, vgs, vds) / net
            found[name] = found.get(name, 0.0) + sign * per_volt
    return found


def contention(devices, condition, tables, x_cap_f=None, sigma_shift=0.0):
    """The pull-down of X against its load, with the pull-down weakened and the load strengthened by
    sigma_shift standard deviations of their thresholds.

    ratio is the pull-down current at VGS = VDD, VDS = VDDIO/2 over the load current at VSG = VDDIO,
    VSD = VDDIO/2. trip_ratio takes the load at VSD = |Vtp| instead, where the opposite load just turns on.
    The capacitance of X enters only through the stall of the fall, which charges X when the pull-down of XB
    cannot take XB below VDDIO/2.
    """
    try:
        bias = ShifterBias(devices, condition, tables)
        vdd, vddio, half = bias.vdd, bias.vddio, bias.vddio / 2
        pull_vgs = vdd - sigma_shift * shifter_sigma_v(bias.devices["MDX"])
        load_vgs = vddio + sigma_shift * shifter_sigma_v(bias.devices["MLX"])
        pull_a = bias.current("MDX", pull_vgs, half)
        load_a = bias.current("MLX", load_vgs, half)

        # Take the trip point at the load's threshold, read at VSD = VDDIO/2
        threshold = bias.tables["MLX"].at("vth", bias.temp, bias.devices["MLX"].l, half, vgs=vddio)
        trip_pull = bias.current("MDX", pull_vgs, vddio - threshold)
        trip_load = bias.current("MLX", load_vgs, threshold)

        # Stall the fall on the capacitance of X
        capacitance = bias.node_capacitances()
        if x_cap_f is not None:
            capacitance["X"] = x_cap_f
        fall = shifter_contended(bias, "XB falls through MDXB against MLXB", "fall", capacitance["XB"],
                                 capacitance["X"], 0.0, pull_vgs, load_vgs)
    except LutError as error:
        raise EquationError(f"level_shifter at {condition.where}: {error}") from None
    return {"ratio": pull_a / load_a, "trip_ratio": trip_pull / trip_load, "pull_ua": pull_a * 1e6,
            "load_ua": load_a * 1e6, "balance_v": fall["balance_v"], "stall_ns": fall["stall_ns"],
            "x_cap_f": capacitance["X"]}


def shifter(devices, condition, tables):
    """Predicted delay, spread, static current and contention of the level shifter at one condition."""
    try:
        bias = ShifterBias(devices, condition, tables)
        capacitance = bias.node_capacitances()
        edges = shifter_edges(bias, capacitance)
        delays = {edge: min(sum(part["ns"] for part in stages), SHIFTER_WINDOW_NS) for edge, stages in edges.items()}

        # Sum the spread over the threshold draws of the devices
        rise = shifter_sensitivities(bias, edges["rise"])
        fall = shifter_sensitivities(bias, edges["fall"])
        sigma = {name: shifter_sigma_v(bias.devices[name]) for name in SHIFTER_DEVICES}
        spread = {
            "rise": math.sqrt(sum((rise.get(name, 0.0) * sigma[name]) ** 2 for name in sigma)),
            "fall": math.sqrt(sum((fall.get(name, 0.0) * sigma[name]) ** 2 for name in sigma)),
            "skew": math.sqrt(sum(((rise.get(name, 0.0) - fall.get(name, 0.0)) * sigma[name]) ** 2
                                  for name in sigma)),
        }

        # Sum the off currents in each state
        low = sum(bias.off_currents("low").values())
        high = sum(bias.off_currents("high").values())

        # Compare the pull-down with its load at VDDIO/2
        half = bias.vddio / 2
        ratio = bias.current("MDX", bias.vdd, half) / bias.current("MLX", bias.vddio, half)
    except LutError as error:
        raise EquationError(f"level_shifter at {condition.where}: {error}") from None

    found = {
        "rise_ns": delays["rise"],
        "fall_ns": delays["fall"],
        "skew_ns": abs(delays["rise"] - delays["fall"]),
        "low_ua": low * 1e6,
        "high_ua": high * 1e6,
        "contention_ratio": ratio,
        "rise_sigma_ns": spread["rise"],
        "fall_sigma_ns": spread["fall"],
        "skew_sigma_ns": spread["skew"],
    }
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise EquationError(f"level_shifter at {condition.where}: {', '.join(bad)} is not finite")
    return found


PREDICTORS = {"sense_latch": latch, "level_shifter": shifter}


def predict(cell, devices, condition, tables):
    """Every predicted figure of a cell at one condition, keyed by the figure names that its benches print."""
    if cell not in PREDICTORS:
        raise EquationError(f"no hand equations for {cell}")
    try:
        return PREDICTORS[cell](devices, condition.nominal, tables)
    except (LutError, kit.KitError) as error:
        raise EquationError(f"{cell} at {condition.where}: {error}") from None
