"""Static check of the branch noise"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from siksize.noise import static

REPOSITORY = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
STEP = 1e-9
DENSITY = 4e-25
FLICKER = 5e-9
WINDOW = 5.2e-9
PARAMETERS = {"noise_step": STEP, "inoise_density": DENSITY, "inoise_sigma": math.sqrt(DENSITY / (2 * STEP)),
              "iflicker_sigma": FLICKER}


def write_include(path, density=DENSITY, step=STEP, flicker=FLICKER):
    lines = ["* Written by siksize noise encoder-5v; edits are overwritten",
             f".param noise_step={step!r}", f".param inoise_density={density!r}",
             f".param inoise_sigma={math.sqrt(density / (2 * step))!r}", f".param iflicker_sigma={flicker!r}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def stepped(white, cycle, step=STEP):
    """Probe currents laid out as ngspice writes them: a draw shows from the time point after its boundary."""
    white = np.asarray(white, float)
    cycle = np.repeat(np.asarray(cycle, float), 2)[:len(white)]
    starts = np.arange(len(white)) * step
    time = np.concatenate(([0.0], (starts[:, None] + np.array([0.03, 0.5, 1.0]) * step).ravel()))
    current = np.concatenate(([0.0], np.repeat(white, 3)))
    flicker = np.concatenate(([0.0], np.repeat(cycle, 3)))
    return {"time": time, "i(vnl)": current, "i(vnr)": current.copy(), "i(vfl)": flicker, "i(vfr)": flicker.copy()}


def gaussian_probes(draws=6000, seed=3, sigma=PARAMETERS["inoise_sigma"], flicker=FLICKER):
    generator = np.random.default_rng(seed)
    return stepped(generator.normal(0, sigma, draws), generator.normal(0, flicker, (draws + 1) // 2))


def figure_named(figures, name):
    found = [figure for figure in figures if figure.name == name]
    assert len(found) == 1, f"no single figure named {name}"
    return found[0]


def scratch_project(root, deck_text=None, decision_text=None):
    (root / "cfg").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(REPOSITORY / "cfg" / f"{VARIANT}.toml", root / "cfg")
    shutil.copy(REPOSITORY / "benches" / "sensor_model.sp", root / "benches")
    deck = REPOSITORY / "benches" / static.DECK
    (root / "benches" / static.DECK).write_text(deck_text if deck_text is not None else deck.read_text())
    decision = REPOSITORY / "benches" / static.DECISION_DECK
    (root / "benches" / static.DECISION_DECK).write_text(decision_text if decision_text is not None
                                                          else decision.read_text())
    return root


def deck_with(old, new, count=None):
    text = (REPOSITORY / "benches" / static.DECK).read_text()
    assert old in text and (count is None or text.count(old) == count)
    return text.replace(old, new)


# Estimators

def test_holds_find_every_draw():
    values = [1e-9, -2e-9, 3e-9, 0.5e-9]
    probes = stepped(values, [0, 0])
    held, durations = static.holds(probes["time"], probes["i(vnl)"])
    print(f"held {held}, for {durations}")
    assert np.array_equal(held, values)
    assert np.allclose(durations, STEP)


def test_white_density_of_equal_holds():
    sigma = 3e-9
    probes = stepped([sigma, -sigma] * 50, [0] * 50)
    held, durations = static.holds(probes["time"], probes["i(vnl)"])
    density = static.white_density(held, durations)
    print(f"density {density:.6g} A^2/Hz against {2 * sigma ** 2 * STEP:.6g}")
    assert density == pytest.approx(2 * sigma ** 2 * STEP, rel=1e-9)


def test_window_charge_of_a_constant_current():
    probes = stepped([2e-9] * 100, [0] * 50)
    probes["i(vnl)"][0] = 2e-9
    charges = static.window_charges(probes["time"], probes["i(vnl)"], WINDOW)
    print(f"{len(charges)} windows, charge {charges[0]:.6g} C")
    assert len(charges) == 19
    assert np.allclose(charges, 2e-9 * WINDOW, rtol=1e-9)


def test_window_charge_follows_the_ramps():
    probes = gaussian_probes(draws=200)
    charges = static.window_charges(probes["time"], probes["i(vnl)"], WINDOW)
    fine = np.linspace(0, 200 * STEP, 2_000_001)
    current = np.interp(fine, probes["time"], probes["i(vnl)"])
    cumulative = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(fine))))
    edges = np.interp(np.arange(len(charges) + 1) * WINDOW, fine, cumulative)
    print(f"largest difference {np.max(np.abs(np.diff(edges) - charges)):.3g} C in {len(charges)} windows")
    assert np.allclose(charges, np.diff(edges), rtol=0, atol=1e-6 * np.max(np.abs(charges)))


def test_held_step_shortfall_over_random_phase():
    probes = gaussian_probes(draws=200_000, seed=11)
    charges = static.window_charges(probes["time"], probes["i(vnl)"], WINDOW)
    ratio = np.mean(charges ** 2) / (DENSITY * WINDOW / 2)
    expected = 1 - static.held_bias(STEP, WINDOW)
    error = math.sqrt(2 / len(charges))
    print(f"charge variance ratio {ratio:.4f}, expected {expected:.4f} with a standard error of {error:.4f}")
    assert abs(ratio - expected) < 3 * error


# Bands

@pytest.mark.parametrize("name, column", [
    ("white density LEFT, step 1 ns", "i(vnl)"),
    ("per-cycle variance LEFT", "i(vfl)"),
    ("charge variance LEFT, step 1 ns", "i(vnl)"),
    ("white density RIGHT, step 1 ns", "i(vnr)"),
    ("per-cycle variance RIGHT", "i(vfr)"),
    ("charge variance RIGHT, step 1 ns", "i(vnr)"),
])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_band_edges(name, column, edge):
    probes = gaussian_probes()
    figure = figure_named(static.run_figures(probes, "step 1 ns", PARAMETERS, WINDOW, True), name)
    limit = getattr(figure, edge)
    print(f"{name}: ratio {figure.ratio:.4f}, band {figure.low:.4f} to {figure.high:.4f}")
    outward = -1 if edge == "low" else 1
    for margin, passed in ((-1e-3, True), (1e-3, False)):
        target = limit + outward * margin
        scaled = dict(probes, **{column: probes[column] * math.sqrt(target / figure.ratio)})
        moved = figure_named(static.run_figures(scaled, "step 1 ns", PARAMETERS, WINDOW, True), name)
        print(f"  ratio {moved.ratio:.4f}: {'pass' if moved.passed else 'fail'}")
        assert moved.ratio == pytest.approx(target, rel=1e-9)
        assert moved.passed is passed


def test_charge_band_allows_the_held_step_shortfall():
    figure = figure_named(static.run_figures(gaussian_probes(), "step 1 ns", PARAMETERS, WINDOW, True),
                          "charge variance LEFT, step 1 ns")
    spread = static.SIGMAS * math.sqrt(2 / figure.count)
    print(f"band {figure.low:.4f} to {figure.high:.4f}, shortfall {figure.bias:.4f}, spread {spread:.4f}")
    assert figure.bias == pytest.approx(STEP / (3 * WINDOW), rel=1e-6)
    assert figure.low == pytest.approx(1 - figure.bias - spread)
    assert figure.high == pytest.approx(1 + spread)


@pytest.mark.parametrize("power", [0.5, 2.0])
def test_factor_of_two_in_power_fails_at_the_fewest_counts(power):
    for bias in (0.0, static.held_bias(STEP, WINDOW)):
        figure = static.Figure("x", power * (1 - bias), 1.0, "A^2", static.MINIMUM, "draws", bias)
        print(f"ratio {figure.ratio:.3f} against band {figure.low:.3f} to {figure.high:.3f}")
        assert not figure.passed


def test_uniform_draws_fail():
    generator = np.random.default_rng(5)
    sigma = PARAMETERS["inoise_sigma"]
    probes = stepped(generator.uniform(-sigma, sigma, 6000), generator.uniform(-FLICKER, FLICKER, 3000))
    figures = static.run_figures(probes, "step 1 ns", PARAMETERS, WINDOW, True)
    for figure in figures:
        print(figure.line())
    assert not any(figure.passed for figure in figures)


@pytest.mark.parametrize("order", ["failing first", "failing last"])
def test_one_failing_figure_fails_the_check(order):
    good = static.Figure("good", 1.0, 1.0, "A^2", 5000, "draws")
    bad = static.Figure("bad", 1.5, 1.0, "A^2", 5000, "draws")
    figures = [bad, good] if order == "failing first" else [good, bad]
    status, line = static.verdict(figures)
    print(line)
    assert status == 1
    assert static.verdict([good, good])[0] == 0


# Too few draws

def test_source_that_never_draws_fails():
    probes = stepped(np.zeros(6000), np.zeros(3000))
    with pytest.raises(static.MeasureError, match="1 draws"):
        static.run_figures(probes, "step 1 ns", PARAMETERS, WINDOW, True)


def test_source_that_draws_once_and_holds_fails():
    white = np.full(6000, 7e-9)
    white[:37] = 0.0
    with pytest.raises(static.MeasureError, match="2 draws"):
        static.run_figures(stepped(white, np.zeros(3000)), "step 1 ns", PARAMETERS, WINDOW, True)


def test_fewer_draws_than_the_minimum_fail():
    with pytest.raises(static.MeasureError, match="fewer than"):
        static.run_figures(gaussian_probes(draws=static.MINIMUM - 1), "step 1 ns", PARAMETERS, WINDOW, True)


def test_fewer_windows_than_the_minimum_fail():
    with pytest.raises(static.MeasureError, match="windows"):
        static.run_figures(gaussian_probes(draws=3000), "step 1 ns", PARAMETERS, WINDOW, True)


def test_step_longer_than_the_window_fails():
    with pytest.raises(static.MeasureError, match="longer than"):
        static.run_figures(gaussian_probes(), "step 1 ns", PARAMETERS, 0.9 * STEP, True)


# Probe file

def write_probes(path, rows, header=" ".join(static.COLUMNS)):
    path.write_text(header + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def test_probe_file_is_read(tmp_path):
    path = write_probes(tmp_path / static.DATA, [["0", "0", "0", "0", "0"], ["1e-12", "1e-9", "2e-9", "3e-9", "4e-9"]])
    probes = static.read_probes(path, points=2)
    assert probes["i(vfr)"][1] == 4e-9


@pytest.mark.parametrize("case, rows, header, points", [
    ("missing", None, None, None),
    ("empty", [], "", None),
    ("header only", [], None, None),
    ("other columns", [["0", "0", "0", "0"]], "time i(vnl) i(vnr) i(vfl)", None),
    ("not a number", [["0", "0", "x", "0", "0"]], None, None),
    ("short line", [["0", "0", "0", "0", "0"], ["1e-12", "0", "0", "0"]], None, None),
    ("truncated", [["0", "0", "0", "0", "0"]], None, 2),
    ("time backwards", [["1e-12", "0", "0", "0", "0"], ["0", "0", "0", "0", "0"]], None, None),
])
def test_unusable_probe_file_cant_run(tmp_path, case, rows, header, points):
    path = tmp_path / static.DATA
    if rows is not None:
        if header == "":
            path.write_text("")
        else:
            write_probes(path, rows, header or " ".join(static.COLUMNS))
    with pytest.raises(static.StaticError) as caught:
        static.read_probes(path, points)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_current_fails(tmp_path, word):
    path = write_probes(tmp_path / static.DATA, [["0", "0", "0", "0", "0"], ["1e-12", "0", word, "0", "0"]])
    with pytest.raises(static.MeasureError, match="not finite"):
        static.read_probes(path)


# Deck copy

def test_deck_copy_points_at_the_include(tmp_path):
    include = write_include(tmp_path / "noise.sp")
    text = static.deck_copy(REPOSITORY / "benches" / static.DECK, include)
    assert f'.include "{include}"' in text
    assert f'.include "{REPOSITORY / "benches" / "sensor_model.sp"}"' in text


@pytest.mark.parametrize("replacement", ["* no noise include", ".include ../designs/encoder-5v/noise.sp\n"
                                                                  ".include ../designs/encoder-5v/noise.sp"])
def test_deck_without_one_noise_include_cant_run(tmp_path, replacement):
    deck = tmp_path / static.DECK
    deck.write_text(deck_with(".include ../designs/encoder-5v/noise.sp", replacement, count=1))
    with pytest.raises(static.StaticError, match="includes of a noise.sp"):
        static.deck_copy(deck, tmp_path / "noise.sp")


def test_each_run_gets_its_own_seed(tmp_path):
    text = static.deck_copy(REPOSITORY / "benches" / static.DECK, write_include(tmp_path / "noise.sp"))
    seeded = static.with_seed(text, 2).splitlines()
    assert seeded[seeded.index(".control") + 1] == "setseed 2"
    with pytest.raises(static.StaticError, match="0 .control lines"):
        static.with_seed(text.replace(".control", "* no control block"), 2)


# Checks that can't run

def test_missing_include_fails(tmp_path):
    root = scratch_project(tmp_path / "project")
    assert static.check(root, VARIANT) == 2
    assert static.check(root, VARIANT, include=tmp_path / "nothere.sp") == 2


def test_missing_decision_deck_fails(tmp_path):
    root = scratch_project(tmp_path / "project")
    (root / "benches" / static.DECISION_DECK).unlink()
    assert static.check(root, VARIANT, include=write_include(tmp_path / "noise.sp")) == 2


def test_decision_deck_with_uniform_noise_fails_before_any_run(tmp_path):
    decision = (REPOSITORY / "benches" / static.DECISION_DECK).read_text().replace("trrandom(2 ", "trrandom(1 ")
    root = scratch_project(tmp_path / "project", decision_text=decision)
    assert static.check(root, VARIANT, include=write_include(tmp_path / "noise.sp")) == 1
    assert not (root / "build").exists()


def test_missing_noise_section_fails(tmp_path):
    root = scratch_project(tmp_path / "project")
    config = root / "cfg" / f"{VARIANT}.toml"
    config.write_text(config.read_text().replace("[noise]", "[unused]"))
    assert static.check(root, VARIANT, include=write_include(tmp_path / "noise.sp")) == 2


def test_failing_run_fails(tmp_path):
    root = scratch_project(tmp_path / "project", deck_with(".include sensor_model.sp", ".include nothere.sp", count=1))
    assert static.check(root, VARIANT, include=write_include(tmp_path / "noise.sp")) == 2


def test_run_without_probe_file_fails(tmp_path):
    text = deck_with("wrdata noise_probes.txt", "* wrdata noise_probes.txt", count=1)
    root = scratch_project(tmp_path / "project", text.replace("tran 0.1n 12u 0 0.3n", "tran 0.1n 100n 0 0.3n"))
    assert static.check(root, VARIANT, include=write_include(tmp_path / "noise.sp")) == 2


# Real runs

def test_real_run_passes(tmp_path):
    root = scratch_project(tmp_path / "project")
    lines = []

    def progress(line):
        print(line, flush=True)
        lines.append(line)

    assert static.check(root, VARIANT, progress=progress, include=write_include(tmp_path / "noise.sp")) == 0
    assert sum(line.endswith("  pass") for line in lines) == 10


def test_doubled_density_fails(tmp_path):
    # The same doubling in both decks, as a bug in the sigma of the white sources would put it
    text = deck_with("0 {inoise_sigma} 0)", "0 {inoise_sigma*sqrt(2)} 0)", count=2)
    decision = (REPOSITORY / "benches" / static.DECISION_DECK).read_text()
    assert decision.count("0 {inoise_sigma} 0)") == 2
    root = scratch_project(tmp_path / "project", text, decision.replace("0 {inoise_sigma} 0)", "0 {inoise_sigma*sqrt(2)} 0)"))
    lines = []

    def progress(line):
        print(line, flush=True)
        lines.append(line)

    assert static.check(root, VARIANT, progress=progress, include=write_include(tmp_path / "noise.sp")) == 1
    white = [line for line in lines if line.startswith("white density") or line.startswith("charge variance")]
    assert len(white) == 8 and all(line.endswith("FAIL") for line in white)


# Decision deck's noise sources against the static bench's

def static_text():
    return (REPOSITORY / "benches" / "sensor_noise_static.sp").read_text()


def decision_text():
    return (REPOSITORY / "benches" / "sense_latch_decision.sp").read_text()


def test_committed_decision_deck_has_the_checked_sources():
    print("comparing the committed decision deck's noise sources with the static bench's")
    static.check_sources(decision_text(), static_text())


@pytest.mark.parametrize("old, new", [
    ("INL LEFT VSS dc 0 trrandom(2 ", "INL LEFT VSS dc 0 trrandom(1 "),
    ("INR RIGHT VSS dc 0 trrandom(2 {noise_step} 0 ", "INR RIGHT VSS dc 0 trrandom(2 {noise_step} 37n "),
    ("trrandom(2 {noise_step} 0 {inoise_sigma} 0)", "trrandom(2 0.3n 0 {inoise_sigma} 0)"),
    ("IFR RIGHT VSS dc 0 trrandom(2 1u 0 {iflicker_sigma} 0)", "IFR RIGHT VSS dc 0 trrandom(2 1u 0 {inoise_sigma} 0)"),
    ("IFL LEFT VSS dc 0 trrandom(2 1u 0 {iflicker_sigma} 0)\n", ""),
])
def test_decision_deck_with_other_sources_fails(old, new):
    text = decision_text()
    assert old in text
    print(f"decision deck with {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(static.SourceError):
        static.check_sources(text.replace(old, new), static_text())


@pytest.mark.parametrize("old, new", [
    (".include ../designs/encoder-5v/noise.sp", ".include ../designs/encoder-5v/old/noise.sp"),
    (".include ../designs/encoder-5v/noise.sp", "* no include"),
])
def test_decision_deck_reading_another_include_fails(old, new, tmp_path):
    decision = (REPOSITORY / "benches" / static.DECISION_DECK).read_text()
    assert old in decision
    print(f"decision deck with {old!r} made {new!r}")
    root = scratch_project(tmp_path / "project", decision_text=decision.replace(old, new))
    assert static.check(root, VARIANT, include=write_include(tmp_path / "noise.sp")) == 1
    assert not (root / "build").exists()


# Variants that take their latch

def test_variant_that_takes_its_latch_is_not_applicable():
    lines = []
    status = static.check(REPOSITORY, "mcu-3v3", progress=lines.append)
    print("\n".join(lines))
    assert status == 0
    assert len(lines) == 1 and lines[0].startswith("noise check N/A: mcu-3v3 takes sense_latch from encoder-5v")


def test_variant_without_a_configuration_cannot_run(tmp_path):
    (tmp_path / "cfg").mkdir()
    lines = []
    status = static.check(tmp_path, "nokit-variant", progress=lines.append)
    print("\n".join(lines))
    assert status == 2 and "CAN'T RUN" in lines[0]
