"""Variants that take cells from one another"""

import csv
import math
import shutil
import tomllib
from collections import Counter
from pathlib import Path

import pytest
from scripts import load_script

from siksize import cli, corners, lut
from siksize.config import ConfigError, chosen_cells, load_variant, own_cells, read_variant, taken_cells
from siksize.draw.devices import devices, load_sizing
from siksize.size import equations, flow, search
from siksize.size.flow import SizeError
from siksize.size.search import SearchError

ROOT = Path(__file__).resolve().parents[1]
VARIANT = "mcu-3v3"
CONFIG_FILE = ROOT / "cfg" / f"{VARIANT}.toml"
LIMITS = "signoff/mcu-3v3.limits.toml"
HAND_START = ROOT / "designs" / VARIANT / "hand-start.toml"
VALUES = ROOT / "tests" / "fixtures" / "mcu-3v3-values.csv"
SHIFTER = "level_shifter"
MODELS = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
WORKERS = 4

# Lines under siksize/ that may name encoder-5v, a default that --variant overrides
ALLOWED_NAMES = {("siksize/size/benchmark.py", 'DEFAULT_VARIANT = "encoder-5v"')}


def mcu_config():
    return tomllib.loads(CONFIG_FILE.read_text())


# Conditions of the limits against a sign-off run

def read_values(path):
    """(row, where) of every line of a values file, skipping comment lines."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [(entry["row"], entry["where"]) for entry in csv.DictReader(lines)]


def expanded(rows):
    return [(row.name, condition.where) for row in rows for condition in row.conditions]


def differences(rows, values):
    """Each way that the expanded conditions differ from the run's lines; empty when they agree."""
    found = []
    ours, theirs = expanded(rows), list(values)
    for pair in sorted(set(ours) - set(theirs)):
        found.append(f"siksize expands {pair[0]} at {pair[1]}, which the run lacks")
    for pair in sorted(set(theirs) - set(ours)):
        found.append(f"the run has {pair[0]} at {pair[1]}, which siksize does not expand")
    counted_ours, counted_theirs = Counter(name for name, _ in ours), Counter(name for name, _ in theirs)
    for name in sorted(set(counted_ours) | set(counted_theirs)):
        if counted_ours[name] != counted_theirs[name]:
            found.append(f"{name}: {counted_ours[name]} conditions in siksize, {counted_theirs[name]} in the run")
    return found


def test_limits_expand_to_the_conditions_of_the_signoff_run(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = corners.read_limits(LIMITS)
    values = read_values(VALUES)
    print(f"{len(rows)} rows expand to {len(expanded(rows))} conditions; the run has {len(values)} lines")
    assert differences(rows, values) == []

    # Check the counts of each row
    counts = Counter(name for name, _ in values)
    for row in rows:
        wanted = 480 if row.samples else 40
        print(f"  {row.name}: {len(row.conditions)} conditions, {counts[row.name]} in the run")
        assert len(row.conditions) == counts[row.name] == wanted


def test_garbled_line_is_found(tmp_path):
    text = VALUES.read_text()
    target = "shifter_fall,ss temp=125 vdd=1.98 vddio=3.6\n"
    assert text.count(target) == 1
    garbled = tmp_path / "values.csv"
    garbled.write_text(text.replace(target, "shifter_fall,ss temp=125 vdd=1.98 vddio=3.3\n"))

    found = differences(corners.read_limits(ROOT / LIMITS), read_values(garbled))
    for line in found:
        print(f"  {line}")
    assert any("vddio=3.6, which the run lacks" in line for line in found)
    assert any("vddio=3.3, which siksize does not expand" in line for line in found)


# Taken cells

def project(root, **configs):
    """A scratch project holding cfg/NAME.toml for each configuration given as text."""
    (root / "cfg").mkdir(parents=True, exist_ok=True)
    for name, body in configs.items():
        (root / "cfg" / f"{name}.toml").write_text(f'variant = "{name}"\nsizing = "designs/{name}/sizing.toml"\n{body}')
    return root


@pytest.mark.parametrize("configs, message", [
    ({"b": 'cells = ["sense_latch", "level_shifter"]\n[taken]\nsense_latch = "nokit-variant"\n'},
     'sense_latch = "nokit-variant" takes the cell from an unknown variant'),
    ({"a": 'cells = ["level_shifter"]\n',
      "b": 'cells = ["sense_latch", "level_shifter"]\n[taken]\nsense_latch = "a"\n'},
     "takes a cell that a lacks"),
    ({"a": 'cells = ["sense_latch", "level_shifter"]\n',
      "b": 'cells = ["level_shifter"]\n[taken]\nsense_latch = "a"\n'},
     "names a cell that is not in cells"),
    ({"c": 'cells = ["sense_latch"]\n',
      "a": 'cells = ["sense_latch", "level_shifter"]\n[taken]\nsense_latch = "c"\n',
      "b": 'cells = ["sense_latch", "level_shifter"]\n[taken]\nsense_latch = "a"\n'},
     "but a takes sense_latch from c in its turn"),
    ({"a": 'cells = ["sense_latch", "level_shifter"]\n',
      "b": 'cells = ["sense_latch"]\n[taken]\nsense_latch = "a"\n'},
     "takes every one of its cells"),
    ({"b": 'cells = ["sense_latch", "nokit_cell"]\n'},
     "names unknown cells nokit_cell"),
], ids=["unknown variant", "cell the source lacks", "cell outside cells", "source takes it too", "every cell taken",
        "unknown cell"])
def test_bad_configuration_is_refused(tmp_path, configs, message):
    root = project(tmp_path, **configs)
    with pytest.raises(ConfigError) as caught:
        load_variant("b", root)
    print(f"refused: {caught.value}")
    assert message in str(caught.value)


def test_mcu_takes_its_latch_from_encoder():
    name, config = load_variant(VARIANT, ROOT)
    print(f"{name}: own {own_cells(config)}, taken {taken_cells(config)}")
    assert name == VARIANT
    assert own_cells(config) == [SHIFTER]
    assert taken_cells(config) == {"sense_latch": "encoder-5v"}


# Configuration outside cfg/

def test_configuration_is_read_from_its_path(tmp_path):
    path = tmp_path / "somewhere" / "x.toml"
    path.parent.mkdir()
    text = CONFIG_FILE.read_text()
    assert text.count("seed = 15\n") == 1
    path.write_text(text.replace("seed = 15\n", "seed = 71\n"))

    variant, config = flow.resolve_config(str(path), ROOT)
    print(f"read {path}: variant {variant}, seed {config['search']['seed']}")
    assert variant == VARIANT
    assert config["search"]["seed"] == 71


def test_missing_path_is_named(tmp_path):
    path = tmp_path / "somewhere" / "x.toml"
    with pytest.raises(SizeError) as caught:
        flow.resolve_config(str(path), ROOT)
    print(f"refused: {caught.value}")
    assert str(path) in str(caught.value)
    assert "cfg/x.toml" not in str(caught.value)


def test_size_check_of_a_missing_path_names_it(tmp_path, monkeypatch, capsys):
    path = tmp_path / "somewhere" / "x.toml"
    monkeypatch.chdir(ROOT)
    code = cli.main(["size", str(path), "--check"])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code != 0
    assert str(path) in error
    assert "cfg/x.toml" not in error


# Variant names in the code

def named_lines(folder, name="encoder-5v"):
    """(path relative to the folder's parent, stripped line) of each line of a .py file under folder naming name."""
    folder = Path(folder)
    found = set()
    for path in sorted(folder.rglob("*.py")):
        if "__pycache__" in path.parts:
            continue
        for line in path.read_text().splitlines():
            if name in line:
                found.add((path.relative_to(folder.parent).as_posix(), line.strip()))
    return found


def test_code_names_no_variant_but_the_benchmark_default():
    found = named_lines(ROOT / "siksize")
    for path, line in sorted(found):
        print(f"  {path}: {line}")
    assert found == ALLOWED_NAMES


def test_scan_finds_a_planted_name(tmp_path):
    package = tmp_path / "siksize"
    (package / "size").mkdir(parents=True)
    (package / "size" / "planted.py").write_text('CONFIG = "cfg/encoder-5v.toml"\n')
    (package / "__pycache__").mkdir()
    (package / "__pycache__" / "cached.py").write_text('NAME = "encoder-5v"\n')

    found = named_lines(package)
    print(f"found {sorted(found)}")
    assert found == {("siksize/size/planted.py", 'CONFIG = "cfg/encoder-5v.toml"')}


# Search settings

def test_search_settings_cover_only_the_shifter():
    settings = search.read_settings(mcu_config())
    print(f"guards {settings.guards}, bounds of {sorted(settings.bounds)}")
    assert set(settings.guards) == {"rise", "fall", "skew", "static"}
    assert set(settings.bounds) == {SHIFTER}


def test_guard_of_a_taken_cell_is_refused():
    config = mcu_config()
    config["guard"]["resolve"] = {"ratio": 1.4, "runs": "nokit run"}
    with pytest.raises(SearchError) as caught:
        search.read_settings(config)
    print(f"refused: {caught.value}")
    assert "kinds that no own cell's rows use: resolve" in str(caught.value)


def test_missing_guard_of_an_own_cell_is_refused():
    config = mcu_config()
    del config["guard"]["fall"]
    with pytest.raises(SearchError) as caught:
        search.read_settings(config)
    print(f"refused: {caught.value}")
    assert "guard.fall" in str(caught.value)


# Drawing

def test_drawing_leaves_the_taken_latch_to_its_source():
    config = read_variant(VARIANT, ROOT)
    chosen = chosen_cells(config, ["sense_latch", SHIFTER], None, "layout")
    print(f"chosen {chosen}")
    assert chosen == [SHIFTER]

    with pytest.raises(ConfigError) as caught:
        chosen_cells(config, ["sense_latch", SHIFTER], ["sense_latch"], "layout")
    print(f"refused: {caught.value}")
    assert "encoder-5v" in str(caught.value)


# Hand start

@pytest.fixture(scope="module")
def tables():
    print(f"tables of {', '.join(MODELS)} at every corner")
    return lut.ensure(MODELS, workers=WORKERS)


@pytest.fixture(scope="module")
def hand_devices():
    return devices(SHIFTER, load_sizing(HAND_START))


def test_hand_start_can_be_drawn(hand_devices, tmp_path):
    from siksize.draw import layout

    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the layout writer draws the transistors with Magic 8.3")
    width, height = layout.DRAWERS[SHIFTER](hand_devices, tmp_path / "magic", tmp_path / "cell.gds")
    print(f"hand start drawn: {width:.2f} x {height:.2f} um")
    assert (tmp_path / "cell.gds").is_file()
    assert width > 0 and height > 0


def test_hand_start_is_predicted_at_every_condition(hand_devices, tables):
    rows = [row for row in corners.read_limits(ROOT / LIMITS) if row.bench is not None]
    nominal = {condition.nominal for row in rows for condition in row.conditions}
    vddio = {condition.vddio for condition in nominal}
    print(f"{len(rows)} rows at {len(nominal)} nominal conditions, VDDIO {sorted(vddio)}")
    assert {3.0, 3.6} <= vddio

    # Predict each condition once and take every row's value from it
    predicted = {condition: equations.predict(SHIFTER, hand_devices, condition, tables) for condition in nominal}
    for row in rows:
        values = [flow.row_prediction(row, predicted[condition.nominal]) for condition in row.conditions]
        print(f"  {row.name}: {min(values):.4g} to {max(values):.4g} {row.unit}")
        assert all(math.isfinite(value) for value in values), row.name


def test_start_script_reproduces_the_committed_hand_start(tables):
    script = load_script("shifter_start")
    variant, sizing = script.hand_start("cfg/mcu-3v3.toml", progress=print)
    text = script.start_text("cfg/mcu-3v3.toml", sizing, "doc/hand/shifter_start.py")
    assert variant == VARIANT
    assert text == HAND_START.read_text()


# Timing view

RUN = {"name": "mcu-3v3", "version": "nokit 0", "verdict": "pass", "commit": "0000000"}
SHIFTER_FIGURES = {"spec.shifter_rise": 1.684, "spec.shifter_rise_mismatch": 2.635,
                   "spec.shifter_fall": 2.901, "spec.shifter_fall_mismatch": 3.208}


def test_timing_of_the_shifter_alone_needs_no_latch_figure():
    from siksize.views.write import timing_text

    text = timing_text(SHIFTER_FIGURES, RUN, [SHIFTER])
    print(text)
    timing = tomllib.loads(text)
    assert set(timing) == {"run", SHIFTER}
    assert timing[SHIFTER] == {"rise_ns": 2.64, "fall_ns": 3.21}


@pytest.mark.parametrize("cells", [[], ["nokit_cell"]], ids=["no cell", "unknown cell"])
def test_timing_of_no_or_an_unknown_cell_is_refused(cells):
    from siksize.views.common import ViewError
    from siksize.views.write import timing_text

    with pytest.raises(ViewError) as caught:
        timing_text(SHIFTER_FIGURES, RUN, cells)
    print(f"refused: {caught.value}")
