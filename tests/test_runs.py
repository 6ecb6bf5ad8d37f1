"""siksize's bench runs against signoff's"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from siksize import netlist, spice
from siksize.size import benchmark
from siksize.corners import Condition, read_limits
from siksize.draw.devices import load_sizing

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "runs"
CELLS = ("sense_latch", "level_shifter")
SAMPLE = 3

# One point of a row of each bench; power and static have no Monte Carlo rows, so they get a sample seed anyway
POINTS = {
    "decision": ("latch_decision_8pct", Condition("ss", -40, 1.62, (), SAMPLE)),
    "power": ("latch_supply", Condition("ss", -40, 1.62, (), None)),
    "delay": ("shifter_rise_mismatch", Condition("ss", -40, 1.62, (("vddio", 5.0),), SAMPLE)),
    "static": ("shifter_static_low", Condition("ss", -40, 1.62, (("vddio", 5.0),), None)),
}


@pytest.fixture(scope="module")
def candidates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("candidates")
    sizing = load_sizing(REPOSITORY / benchmark.sizing_of(benchmark.DEFAULT_VARIANT))
    written = {cell: netlist.write(cell, sizing, folder / f"{cell}.spice") for cell in CELLS}
    print(f"wrote candidate netlists in {folder}")
    return written


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = benchmark.scratch_project(tmp_path_factory.mktemp("project"))
    print(f"copied the project into {root}")
    return root


def bench_run(deck, netlist_path, folder, expect=("low_ua", "high_ua")):
    return spice.BenchRun(CASES / deck, netlist_path, folder, Condition("tt", 27, 1.8), expect=expect)


# Candidate netlists

@pytest.mark.parametrize("cell", CELLS)
def test_candidate_equals_xschem_netlist(candidates, cell):
    committed = REPOSITORY / benchmark.committed_of(benchmark.DEFAULT_VARIANT, cell)
    print(f"comparing {candidates[cell].name} with {committed.relative_to(REPOSITORY)}")
    assert benchmark.netlist_differences(candidates[cell], committed) == []


def test_changed_width_names_device(candidates, tmp_path):
    committed = REPOSITORY / benchmark.committed_of(benchmark.DEFAULT_VARIANT, "level_shifter")
    text = candidates["level_shifter"].read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMDX "))
    width = re.search(r" W=(\S+) ", line)
    assert width, line
    changed = tmp_path / "level_shifter.spice"
    changed.write_text(text.replace(line, line.replace(width[0], f" W={float(width[1]) + 0.01:g} ")))

    # Compare in both orders
    for first, second in ((changed, committed), (committed, changed)):
        print(f"comparing {first} with {second}")
        differences = benchmark.netlist_differences(first, second)
        assert len(differences) == 1 and differences[0].startswith("XMDX has w="), differences


def test_device_order_counts(candidates, tmp_path):
    lines = candidates["sense_latch"].read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("XMNL "))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    swapped = tmp_path / "sense_latch.spice"
    swapped.write_text("\n".join(lines) + "\n")
    print("comparing a netlist with XMNL and XMNR swapped")
    assert benchmark.netlist_differences(swapped, candidates["sense_latch"]) == ["the devices are in another order"]


@pytest.mark.parametrize("text", [
    ".subckt cell A B\nXM1 A B 0 0 L=0.15 W=1 nf=1 m=1\n.ends\n",
    ".subckt cell A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=wide nf=1 m=1\n.ends\n",
    ".subckt cell A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 nf=1 m=1\n.ends\n",
    "XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n",
    ".subckt cell A B\nR1 A B 1k\n.ends\n",
    "",
], ids=["no_model", "width_not_number", "no_width", "no_subckt", "resistor", "empty"])
def test_garbled_netlist_fails(candidates, tmp_path, text):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    print(f"comparing a garbled netlist: {text!r}")
    for first, second in ((garbled, candidates["sense_latch"]), (candidates["sense_latch"], garbled)):
        with pytest.raises(benchmark.BenchmarkError):
            benchmark.netlist_differences(first, second)


# Figures

def test_figure_differences():
    same = {"rise_ns": 1.23456, "fall_ns": 2.5}
    print("comparing equal, unequal and incomplete figures")
    assert benchmark.figure_differences(same, dict(same)) == []
    for ours, theirs in (({"rise_ns": 1.23456}, {"rise_ns": 1.23457}), ({"rise_ns": 1.23457}, {"rise_ns": 1.23456})):
        assert len(benchmark.figure_differences(ours, theirs)) == 1
    assert benchmark.figure_differences(same, {"rise_ns": 1.23456}) == ["fall_ns only in siksize's run"]
    assert benchmark.figure_differences({"rise_ns": 1.23456}, same) == ["fall_ns only in signoff's run"]


def test_bench_condition_prefers_sampled_row():
    rows = read_limits(REPOSITORY / benchmark.limits_of(benchmark.DEFAULT_VARIANT))
    print("choosing the benchmark's condition of each bench")
    assert benchmark.bench_condition(rows, "decision") == Condition("tt", -40, 1.62)
    assert benchmark.bench_condition(rows, "delay").process == "ss"
    assert benchmark.bench_condition(rows, "power") == Condition("tt", -40, 1.62)
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.bench_condition(rows, "nobench")


def test_child_cpu_matches_child_own_count():
    burn = ("import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n    pass\n"
            "print(time.process_time())")
    print("timing a child that burns 0.5 s of CPU")
    before = benchmark.children_cpu_s()
    done = subprocess.run([sys.executable, "-c", burn], capture_output=True, text=True, check=True)
    measured = benchmark.children_cpu_s() - before
    own = float(done.stdout)
    print(f"  children's CPU {measured:.3f} s, the child's own count {own:.3f} s")
    assert own <= measured < own + 0.2


# Runs against signoff

@pytest.mark.parametrize("bench", list(POINTS))
def test_run_prints_signoff_figures(candidates, project, bench):
    deck, cell = benchmark.BENCHES[bench]
    row_name, point = POINTS[bench]
    row = next(row for row in read_limits(REPOSITORY / benchmark.limits_of(benchmark.DEFAULT_VARIANT)) if row.name == row_name)
    assert point in row.conditions, f"{point.where} is not a condition of {row_name}"
    condition = benchmark.at_sample(point, SAMPLE)

    # Run signoff
    print(f"signoff sim {bench} at {condition.where}")
    run = benchmark.signoff_sim(project, bench, point.nominal, SAMPLE, cores=2)
    print(f"  {run.runs} runs, exit status {run.status}")
    theirs = run.figures[SAMPLE]

    # Run siksize with each model set
    for models in benchmark.MODEL_SETS:
        folder = project / "siksize" / bench / models
        print(f"siksize {models} files: {deck} at {condition.where}")
        ours = spice.BenchRun(REPOSITORY / "benches" / deck, candidates[cell], folder, condition, models=models).run()
        assert benchmark.figure_differences(ours, theirs) == [], f"{models} files"
        assert set(spice.EXPECTED[deck]) <= set(ours)


def test_signoff_run_without_a_figure_fails(tmp_path):
    root = benchmark.scratch_project(tmp_path)
    deck = root / "benches" / "level_shifter_static.sp"
    deck.write_text(deck.read_text().replace('echo "high_ua = $&high_ua"\n', ""))
    print("signoff sim static on a deck that prints no high_ua")
    with pytest.raises(benchmark.BenchmarkError, match="high_ua"):
        benchmark.signoff_sim(root, "static", Condition("tt", 27, 1.8, (("vddio", 5.0),)), 2, cores=2)


def test_signoff_sim_refuses_one_sample(project):
    print("signoff sim with one sample")
    with pytest.raises(benchmark.BenchmarkError, match="at least 2"):
        benchmark.signoff_sim(project, "static", Condition("tt", 27, 1.8, (("vddio", 5.0),)), 1)


# The runner

def test_broken_deck_fails_alone(candidates, tmp_path):
    runs = [bench_run("good.sp", candidates["level_shifter"], tmp_path / "good"),
            bench_run("broken.sp", candidates["level_shifter"], tmp_path / "broken"),
            bench_run("good.sp", candidates["level_shifter"], tmp_path / "good_again")]
    results = spice.run_all(runs, workers=2, label="a broken deck among good ones")
    good, broken, good_again = results

    # A 1 V source across 1 kohm draws 1 mA
    assert good == ({"low_ua": pytest.approx(1000.0), "high_ua": pytest.approx(1000.0)}, None)
    assert good_again == good
    assert broken[0] is None and "broken.sp" in broken[1]


def test_shared_run_folder_refused(candidates, tmp_path):
    runs = [bench_run("good.sp", candidates["level_shifter"], tmp_path / "shared"),
            bench_run("good.sp", candidates["level_shifter"], tmp_path / "other" / ".." / "shared")]
    print("two runs in one folder")
    with pytest.raises(spice.SpiceError, match="share"):
        spice.run_all(runs, workers=2)
    assert not (tmp_path / "shared").exists()


@pytest.mark.parametrize("deck, message", [("nan_figure.sp", "not a number"), ("missing_figure.sp", "no high_ua")])
def test_bad_figure_fails(candidates, tmp_path, deck, message):
    print(f"running {deck}")
    figures, failure = spice.run_all([bench_run(deck, candidates["level_shifter"], tmp_path / "run")], workers=1)[0]
    assert figures is None and message in failure
