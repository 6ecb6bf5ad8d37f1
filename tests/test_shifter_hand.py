"""Level shifter hand calculation tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "hand"))

from shifter_figures import (  # noqa: E402
    DELAY, NETLIST, WORST, HandError, check_condition, compare, condition_name, hand_delays, run_bench,
)


def edges(rise_ns, fall_ns):
    return {"rise_ns": rise_ns, "fall_ns": fall_ns}


@pytest.fixture(scope="module")
def slowest(tmp_path_factory):
    """Hand estimate and delay bench at the schematic's slowest condition."""
    build = tmp_path_factory.mktemp("shifter_hand")
    print(f"hand estimate at {condition_name(WORST)}")
    hand = hand_delays(*WORST, build=build)
    print(f"  rise {hand['rise_ns']:.3f} ns, fall {hand['fall_ns']:.3f} ns")
    print(f"delay bench at {condition_name(WORST)}")
    simulated = run_bench(DELAY, NETLIST, WORST, "delay", build=build)
    print(f"  rise {simulated['rise_ns']:.3f} ns, fall {simulated['fall_ns']:.3f} ns")
    return edges(hand["rise_ns"], hand["fall_ns"]), edges(simulated["rise_ns"], simulated["fall_ns"])


def test_hand_agrees_with_the_schematic(slowest):
    hand, simulated = slowest
    ratios = compare(hand, simulated)
    print("ratios: " + ", ".join(f"{edge} {ratio:.2f}" for edge, ratio in ratios.items()))
    assert all(0.67 <= ratio <= 1.5 for ratio in ratios.values())


def test_doubled_hand_delay_is_refused(slowest):
    hand, simulated = slowest
    doubled = edges(2 * hand["rise_ns"], 2 * hand["fall_ns"])
    print(f"doubled hand: rise {doubled['rise_ns']:.3f} ns, fall {doubled['fall_ns']:.3f} ns")
    with pytest.raises(HandError, match="times the simulation") as refused:
        compare(doubled, simulated)
    print(f"  refused: {refused.value}")


def test_swapped_hand_edges_are_refused(slowest):
    hand, simulated = slowest
    swapped = edges(hand["fall_ns"], hand["rise_ns"])
    print(f"swapped hand: rise {swapped['rise_ns']:.3f} ns, fall {swapped['fall_ns']:.3f} ns")
    with pytest.raises(HandError, match="slower") as refused:
        compare(swapped, simulated)
    print(f"  refused: {refused.value}")


def test_order_counts_only_when_the_simulation_separates_the_edges():
    print("edges 5 % apart in the simulation, hand order swapped")
    compare(edges(1.05, 1.0), edges(1.0, 1.05))
    print("edges 20 % apart in the simulation, hand order swapped")
    with pytest.raises(HandError, match="slower"):
        compare(edges(1.1, 1.05), edges(1.0, 1.2))


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "level_shifter.spice"
    print(f"hand estimate from {missing}")
    with pytest.raises(HandError, match="does not exist"):
        hand_delays(*WORST, netlist=missing, build=tmp_path)
    print(f"comparison with {missing}")
    with pytest.raises(HandError, match="does not exist"):
        check_condition(WORST, netlist=missing, build=tmp_path)


def test_netlist_without_a_pulldown_fails(tmp_path):
    netlist = tmp_path / "level_shifter.spice"
    netlist.write_text("".join(line for line in NETLIST.read_text().splitlines(keepends=True)
                               if not line.startswith("XMDXB ")))
    print(f"hand estimate from {netlist} without XMDXB")
    with pytest.raises(HandError, match="no device XMDXB"):
        hand_delays(*WORST, netlist=netlist, build=tmp_path)
