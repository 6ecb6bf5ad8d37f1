"""Level shifter hand equation tests"""

import copy
import statistics
from pathlib import Path

import pytest

from siksize import lut, netlist, spice
from siksize.size import equations
from siksize.corners import Condition, read_limits
from siksize.draw.devices import devices, load_sizing

ROOT = Path(__file__).resolve().parents[1]
# The hand calculation describes the hand-equation start, from which siksize size begins
SIZING = ROOT / "designs/encoder-5v/hand-start.toml"
LIMITS = ROOT / "signoff/encoder-5v.limits.toml"
DELAY = ROOT / "benches/level_shifter_delay.sp"
STATIC = ROOT / "benches/level_shifter_static.sp"
CONTENTION = ROOT / "tests/cases/equations/shifter/contention_op.sp"

MODELS = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
WORKERS = 4
SAMPLES = 40

DELAY_TOLERANCE = 0.35
STATIC_TOLERANCE = 0.30
CONTENTION_TOLERANCE = 0.25
SIGMA_FACTOR = 1.6


def condition(process, temp, vdd, vddio=None, sample=None):
    params = () if vddio is None else (("vddio", vddio),)
    return Condition(process, temp, vdd, params, sample)


# The slowest edge, the largest static current and the weakest contention of the schematic
SLOWEST = condition("ss", 125.0, 1.62, 4.0)
LEAKIEST = condition("ff", 125.0, 1.98, 5.0)
WEAKEST = condition("fs", -40.0, 1.62, 5.0)

# Level shifter hand calculation, section Mismatch: a 3 sigma weak MDX against a 3 sigma strong MLX at the
# weakest contention lowers the ratio from 1.61 to 1.50
HAND_SHIFTED_RATIO = 1.50 / 1.61


class Disagreement(Exception):
    pass


def compare_delays(predicted, simulated, tolerance=DELAY_TOLERANCE):
    """Ratios of predicted to simulated delay; refuses a ratio outside the tolerance or a swapped slower edge."""
    problems = []
    ratios = {}
    for edge in ("rise_ns", "fall_ns"):
        ratios[edge] = predicted[edge] / simulated[edge]
        if abs(ratios[edge] - 1) > tolerance:
            problems.append(f"{edge} predicted {predicted[edge]:.3f} against {simulated[edge]:.3f}")

    # Check the slower edge
    predicted_slower = max(("rise_ns", "fall_ns"), key=lambda edge: predicted[edge])
    simulated_slower = max(("rise_ns", "fall_ns"), key=lambda edge: simulated[edge])
    if predicted_slower != simulated_slower:
        problems.append(f"the prediction has {predicted_slower} slower, the bench {simulated_slower}")
    if problems:
        raise Disagreement("; ".join(problems))
    return ratios


def within(predicted, simulated, tolerance):
    return abs(predicted / simulated - 1) <= tolerance


@pytest.fixture(scope="module")
def tables():
    print(f"tables of {', '.join(MODELS)} at every corner")
    return lut.ensure(MODELS, workers=WORKERS)


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def shifter_devices(sizing):
    return devices("level_shifter", sizing)


@pytest.fixture(scope="module")
def fault_devices(sizing):
    narrow = copy.deepcopy(sizing)
    narrow["level_shifter"]["pulldown"]["w"] = 0.42
    return devices("level_shifter", narrow)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, sizing, shifter_devices):
    """Bench runs on the hand start's netlist: one delay, one static, one contention op, 40 mismatch delays."""
    build = tmp_path_factory.mktemp("equations_shifter")
    schematic = netlist.write("level_shifter", sizing, build / "level_shifter.spice")
    by_name = {device.name: device for device in shifter_devices}
    sizes = (("pull_w", by_name["MDX"].w), ("pull_l", by_name["MDX"].l),
             ("load_w", by_name["MLX"].w), ("load_l", by_name["MLX"].l))
    runs = [
        spice.BenchRun(DELAY, schematic, build / "delay", SLOWEST),
        spice.BenchRun(STATIC, schematic, build / "static", LEAKIEST),
        spice.BenchRun(CONTENTION, schematic, build / "contention", WEAKEST, sizes, expect=("pull_ua", "load_ua")),
    ]
    runs += [spice.BenchRun(DELAY, schematic, build / f"mismatch{sample}",
                            condition("ss", 125.0, 1.62, 4.0, sample)) for sample in range(1, SAMPLES + 1)]
    print(f"running {len(runs)} bench runs on {WORKERS} workers in {build}")
    results = spice.run_all(runs, WORKERS, label="shifter benches")
    failed = [message for _, message in results if message]
    assert not failed, failed[0]
    figures = [found for found, _ in results]
    return {"delay": figures[0], "static": figures[1], "contention": figures[2], "mismatch": figures[3:]}


# Delays

def test_delays_match_the_delay_bench(shifter_devices, tables, simulated):
    predicted = equations.predict("level_shifter", shifter_devices, SLOWEST, tables)
    bench = simulated["delay"]
    print(f"at {SLOWEST.where}: rise {predicted['rise_ns']:.3f} ns against {bench['rise_ns']:.3f} ns, "
          f"fall {predicted['fall_ns']:.3f} ns against {bench['fall_ns']:.3f} ns")
    ratios = compare_delays(predicted, bench)
    print("  ratios " + ", ".join(f"{edge} {ratio:.2f}" for edge, ratio in ratios.items()))
    assert predicted["skew_ns"] == pytest.approx(abs(predicted["rise_ns"] - predicted["fall_ns"]))


def test_swapped_edges_are_refused(shifter_devices, tables, simulated):
    predicted = equations.predict("level_shifter", shifter_devices, SLOWEST, tables)
    swapped = {"rise_ns": predicted["fall_ns"], "fall_ns": predicted["rise_ns"]}
    print(f"swapped prediction: rise {swapped['rise_ns']:.3f} ns, fall {swapped['fall_ns']:.3f} ns")
    with pytest.raises(Disagreement, match="slower") as refused:
        compare_delays(swapped, simulated["delay"])
    print(f"  refused: {refused.value}")


def test_doubled_delays_are_refused(shifter_devices, tables, simulated):
    predicted = equations.predict("level_shifter", shifter_devices, SLOWEST, tables)
    doubled = {edge: 2 * predicted[edge] for edge in ("rise_ns", "fall_ns")}
    print(f"doubled prediction: rise {doubled['rise_ns']:.3f} ns, fall {doubled['fall_ns']:.3f} ns")
    with pytest.raises(Disagreement, match="predicted") as refused:
        compare_delays(doubled, simulated["delay"])
    print(f"  refused: {refused.value}")


@pytest.mark.parametrize("order", ["rise slower", "fall slower"])
def test_comparison_limits_in_both_orders(order):
    bench = {"rise_ns": 1.0, "fall_ns": 2.0} if order == "fall slower" else {"rise_ns": 2.0, "fall_ns": 1.0}
    print(f"bench with the {order}")
    inside = {edge: value * 1.34 for edge, value in bench.items()}
    compare_delays(inside, bench)
    for factor in (1.36, 0.64):
        past = {edge: value * factor for edge, value in bench.items()}
        print(f"  prediction at {factor} times the bench")
        with pytest.raises(Disagreement):
            compare_delays(past, bench)
    print("  prediction with the edges swapped")
    with pytest.raises(Disagreement, match="slower"):
        compare_delays({"rise_ns": bench["fall_ns"], "fall_ns": bench["rise_ns"]}, bench)


def test_every_condition_is_finite_and_the_fall_is_slower(shifter_devices, tables):
    rows = [row for row in read_limits(LIMITS) if row.cell == "level_shifter" and row.samples <= 1]
    conditions = sorted({item.nominal for row in rows for item in row.conditions}, key=lambda item: item.where)
    print(f"predicting {len(conditions)} nominal shifter conditions and tt, 27 C, 1.8 V, 5.0 V")
    assert len(conditions) == 40
    for item in conditions + [condition("tt", 27.0, 1.8, 5.0)]:
        predicted = equations.predict("level_shifter", shifter_devices, item, tables)
        assert len(predicted) == 9
        if item in conditions:
            assert predicted["fall_ns"] > predicted["rise_ns"], item.where
    print(f"  last: {item.where}: " + ", ".join(f"{key} {value:.4g}" for key, value in predicted.items()))


def test_ramp_stage_reduces_to_the_step_formula(shifter_devices, tables):
    bias = equations.ShifterBias(shifter_devices, SLOWEST, tables)
    node = bias.node_capacitances()["Y"]
    hand = node * bias.vddio / 2 / bias.current("MON", bias.vddio, 0.75 * bias.vddio) * 1e9
    step = equations.shifter_ramp(bias, "Y falls", node, bias.vddio, 1e-6, bias.vddio, "MON", "MOP")
    ramp = equations.shifter_ramp(bias, "Y falls", node, bias.vddio, 1.0, bias.vddio, "MON", "MOP")
    print(f"Y falls through MON at {SLOWEST.where}: C V / 2 I {hand:.4f} ns, step input {step['ns']:.4f} ns, "
          f"1 ns ramp {ramp['ns']:.4f} ns")
    assert step["ns"] == pytest.approx(hand, rel=1e-3)
    assert step["transition_ns"] == pytest.approx(2 * hand, rel=1e-3)
    assert hand < ramp["ns"] < hand + 0.5


def test_ramp_stage_without_net_current_fails(shifter_devices, tables):
    bias = equations.ShifterBias(shifter_devices, SLOWEST, tables)
    print("MLX against MDX held fully on")
    with pytest.raises(equations.EquationError, match="no current") as refused:
        equations.shifter_ramp(bias, "X rises", 6e-15, bias.vddio, 0.5, bias.vddio, "MLX", "MDX", bias.vdd)
    print(f"  refused: {refused.value}")


# Static current

def test_static_current_matches_the_static_bench(shifter_devices, tables, simulated):
    predicted = equations.predict("level_shifter", shifter_devices, LEAKIEST, tables)
    bench = simulated["static"]
    for figure in ("low_ua", "high_ua"):
        print(f"{figure} at {LEAKIEST.where}: {predicted[figure]:.4f} uA against {bench[figure]:.4f} uA")
        assert within(predicted[figure], bench[figure], STATIC_TOLERANCE)


# Contention

def test_contention_ratio_matches_an_op_run(shifter_devices, tables, simulated):
    found = equations.contention(shifter_devices, WEAKEST, tables)
    op = simulated["contention"]
    print(f"at {WEAKEST.where}: pull-down {found['pull_ua']:.1f} uA against {op['pull_ua']:.1f} uA, "
          f"load {found['load_ua']:.1f} uA against {op['load_ua']:.1f} uA")
    print(f"  ratio {found['ratio']:.3f} against {op['pull_ua'] / op['load_ua']:.3f}")
    assert within(found["pull_ua"], op["pull_ua"], CONTENTION_TOLERANCE)
    assert within(found["load_ua"], op["load_ua"], CONTENTION_TOLERANCE)
    assert within(found["ratio"], op["pull_ua"] / op["load_ua"], CONTENTION_TOLERANCE)
    predicted = equations.predict("level_shifter", shifter_devices, WEAKEST, tables)
    assert predicted["contention_ratio"] == pytest.approx(found["ratio"])


def test_threshold_shift_lowers_the_ratio_as_the_hand_does(shifter_devices, tables):
    nominal = equations.contention(shifter_devices, WEAKEST, tables)
    shifted = equations.contention(shifter_devices, WEAKEST, tables, sigma_shift=3.0)
    drop = shifted["ratio"] / nominal["ratio"]
    print(f"3 sigma shift at {WEAKEST.where}: ratio {nominal['ratio']:.3f} to {shifted['ratio']:.3f}, "
          f"{drop:.3f} of nominal, hand {HAND_SHIFTED_RATIO:.3f}")
    assert shifted["trip_ratio"] < nominal["trip_ratio"]
    assert abs((1 - drop) / (1 - HAND_SHIFTED_RATIO) - 1) < 0.5


def test_lost_contention_predicts_the_window(fault_devices, tables):
    predicted = equations.predict("level_shifter", fault_devices, WEAKEST, tables)
    print(f"0.42 um pull-downs at {WEAKEST.where}: ratio {predicted['contention_ratio']:.3f}, "
          f"rise {predicted['rise_ns']:.3g} ns, fall {predicted['fall_ns']:.3g} ns")
    assert predicted["contention_ratio"] < 1
    assert predicted["rise_ns"] == predicted["fall_ns"] == equations.SHIFTER_WINDOW_NS
    assert predicted["skew_ns"] == 0


def test_stall_grows_with_the_capacitance_of_x(fault_devices, tables):
    warm = condition("tt", 125.0, 1.62, 5.0)
    found = equations.contention(fault_devices, warm, tables)
    doubled = equations.contention(fault_devices, warm, tables, x_cap_f=2 * found["x_cap_f"])
    print(f"0.42 um pull-downs at {warm.where}: stall {found['stall_ns']:.3f} ns with {found['x_cap_f'] * 1e15:.2f} fF, "
          f"{doubled['stall_ns']:.3f} ns with twice that")
    assert found["stall_ns"] > 0
    assert doubled["stall_ns"] == pytest.approx(2 * found["stall_ns"])


# Mismatch

def test_delay_spread_matches_the_mismatch_samples(shifter_devices, tables, simulated):
    predicted = equations.predict("level_shifter", shifter_devices, SLOWEST, tables)
    samples = simulated["mismatch"]
    spread = {
        "rise": statistics.stdev(found["rise_ns"] for found in samples),
        "fall": statistics.stdev(found["fall_ns"] for found in samples),
        "skew": statistics.stdev(found["rise_ns"] - found["fall_ns"] for found in samples),
    }
    for edge, sigma in spread.items():
        hand = predicted[f"{edge}_sigma_ns"]
        print(f"{edge} sigma at {SLOWEST.where}: {hand * 1000:.1f} ps against {sigma * 1000:.1f} ps "
              f"over {len(samples)} samples")
        assert 1 / SIGMA_FACTOR <= hand / sigma <= SIGMA_FACTOR


# Refusals

def test_missing_table_fails(shifter_devices, tables):
    partial = {key: value for key, value in tables.items() if key != ("pfet_01v8", "ss")}
    print(f"predicting at {SLOWEST.where} without the pfet_01v8 table")
    with pytest.raises(equations.EquationError, match="no table of pfet_01v8") as refused:
        equations.predict("level_shifter", shifter_devices, SLOWEST, partial)
    print(f"  refused: {refused.value}")
    with pytest.raises(equations.EquationError, match="no table"):
        equations.contention(shifter_devices, SLOWEST, partial)


def test_missing_vddio_fails(shifter_devices, tables):
    bare = condition("ss", 125.0, 1.62)
    print(f"predicting at {bare.where}")
    with pytest.raises(equations.EquationError, match="vddio") as refused:
        equations.predict("level_shifter", shifter_devices, bare, tables)
    print(f"  refused: {refused.value}")
    with pytest.raises(equations.EquationError, match="vddio"):
        equations.contention(shifter_devices, bare, tables)


def test_condition_outside_the_tables_fails(shifter_devices, tables):
    beyond = condition("ss", 125.0, 1.62, 6.0)
    print(f"predicting at {beyond.where}")
    with pytest.raises(equations.EquationError, match="outside the table") as refused:
        equations.shifter(shifter_devices, beyond, tables)
    print(f"  refused: {refused.value}")


def test_missing_device_fails(shifter_devices, tables):
    short = [device for device in shifter_devices if device.name != "MLXB"]
    print("predicting without MLXB")
    with pytest.raises(equations.EquationError, match="MLXB"):
        equations.predict("level_shifter", short, SLOWEST, tables)


# Area

# Drawn area over predicted area of a sizing other than the committed one, beyond which the overhead
# factor does not carry over
AREA_TOLERANCE = 0.20


@pytest.fixture(scope="module")
def other_devices(sizing):
    other = copy.deepcopy(sizing)
    other["level_shifter"]["pulldown"].update(w=4.0, l=0.5)
    other["level_shifter"]["load"].update(w=0.84, l=1.0)
    return devices("level_shifter", other)


# The overhead factor scales the whole bounding box with the gate area, while the drawn cell grows by
# little more than the added gate area itself (77.2 um2 drawn against 119.4 um2 predicted)
AREA_MISS = ("siksize:miss:shifter_area_equation the area equation multiplies the gate area by the overhead "
             "measured at the committed sizing, but the cell's wells and spacings do not grow with the devices")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=AREA_MISS)
def test_area_equation_predicts_another_drawn_sizing(other_devices, tmp_path):
    from siksize.draw.layout import DRAWERS

    # Draw the other sizing
    print("drawing the level shifter with pull-downs at 4/0.5 um and loads at 0.84/1 um")
    width, height = DRAWERS["level_shifter"](other_devices, tmp_path / "magic", tmp_path / "level_shifter.gds")
    drawn = width * height
    predicted = equations.area("level_shifter", other_devices)
    print(f"  drawn {width:.2f} x {height:.2f} um = {drawn:.2f} um2, predicted {predicted:.2f} um2, "
          f"{predicted / drawn - 1:+.1%}")
    assert within(predicted, drawn, AREA_TOLERANCE)
