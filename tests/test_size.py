"""siksize size --check on small cases"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from siksize import lut
from siksize.size import equations, flow
from siksize.size.flow import SizeError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size"
VARIANT = "encoder-5v"


def project(tmp_path, limits, benches=None):
    """A scratch project with the variant's configuration and sizing, the limits given and the benches."""
    (tmp_path / "cfg").mkdir()
    shutil.copy(ROOT / "cfg" / f"{VARIANT}.toml", tmp_path / "cfg")
    (tmp_path / "designs" / VARIANT).mkdir(parents=True)
    for name in ("sizing.toml", "noise.sp"):
        shutil.copy(ROOT / "designs" / VARIANT / name, tmp_path / "designs" / VARIANT)
    (tmp_path / "signoff").mkdir()
    shutil.copy(limits, tmp_path / "signoff" / f"{VARIANT}.limits.toml")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    for name, source in (benches or {}).items():
        shutil.copy(source, tmp_path / "benches" / name)
    print(f"scratch project in {tmp_path}")
    return tmp_path


def stand_in_figures(cell, devices, condition, tables):
    return {"low_ua": 0.1, "high_ua": 0.1}


def test_bench_that_crashes_fails_the_check(tmp_path, monkeypatch):
    root = project(tmp_path, CASES / "static_one_condition.limits.toml",
                   {"level_shifter_static.sp": CASES / "static_crashes.sp"})
    monkeypatch.setattr(lut, "ensure", lambda *args, **kwargs: {})
    monkeypatch.setattr(equations, "predict", stand_in_figures)
    with pytest.raises(SizeError, match="runs failed, so no worst value is taken"):
        flow.check(VARIANT, root, workers=1)
    assert not (root / "designs" / VARIANT / "predictions.csv").exists()


def test_garbled_limits_fail_the_command(tmp_path):
    root = project(tmp_path, ROOT / "tests" / "cases" / "limits" / "garbled.limits.toml")
    result = subprocess.run([sys.executable, "-m", "siksize", "size", f"cfg/{VARIANT}.toml", "--check"],
                            cwd=root, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "can't be read" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_limits_fail_the_command(tmp_path):
    root = project(tmp_path, ROOT / "tests" / "cases" / "limits" / "garbled.limits.toml")
    (root / "signoff" / f"{VARIANT}.limits.toml").unlink()
    result = subprocess.run([sys.executable, "-m", "siksize", "size", VARIANT, "--check"],
                            cwd=root, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


def test_table_that_cannot_be_built_fails_the_command(tmp_path):
    """A missing table is built, and where it cannot be (here no kit under PDK_ROOT), the check stops with the reason."""
    root = project(tmp_path, CASES / "static_one_condition.limits.toml")
    empty = tmp_path / "nokit"
    empty.mkdir()
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "PDK_ROOT": str(empty), "SIKSIZE_CACHE": str(tmp_path / "cache")}
    result = subprocess.run([sys.executable, "-m", "siksize", "size", VARIANT, "--check", "--workers", "1"],
                            cwd=root, capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "tables can't be built" in result.stderr
    assert "not installed" in result.stderr


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(SizeError, match="does not exist"):
        flow.check("cfg/nokit-variant.toml", tmp_path)


@pytest.mark.parametrize("predicted, simulated, expected", [(1.2, 1.0, 20.0), (0.8, 1.0, -20.0), (2.0, 1.0, 100.0)])
def test_difference_is_against_the_simulation(predicted, simulated, expected):
    assert flow.difference(predicted, simulated) == pytest.approx(expected)


def test_difference_without_a_simulation_is_none():
    assert flow.difference(1.0, None) is None


def test_condition_outside_the_tables_stops_the_check(tmp_path, monkeypatch):
    root = project(tmp_path, CASES / "static_above_grid.limits.toml")
    monkeypatch.setattr(lut, "ensure", lambda *args, **kwargs: pytest.fail("the tables were built for a condition outside them"))
    with pytest.raises(SizeError, match="grids leave out"):
        flow.check(VARIANT, root, workers=1)


@pytest.mark.parametrize("simulated, verdict", [(15.0, "met"), (15.001, "missed"), (None, "missed")])
def test_printed_row_judges_the_simulated_worst_against_the_limit(simulated, verdict):
    from siksize.corners import read_limits

    row = next(row for row in read_limits(ROOT / "signoff" / f"{VARIANT}.limits.toml") if row.name == "shifter_fall")
    line = flow.Line(row, 14.0, "here", simulated, "there", "worst value", flow.difference(14.0, simulated), False)
    printed = flow.table([line], None).splitlines()[-1]
    print(printed)
    assert f"| {verdict} " in printed


def test_prediction_of_a_mismatch_row_adds_the_spread_of_40_samples():
    from siksize.corners import read_limits

    rows = {row.name: row for row in read_limits(ROOT / "signoff" / f"{VARIANT}.limits.toml")}
    figures = {"fall_ns": 2.0, "fall_sigma_ns": 0.1}
    assert flow.row_prediction(rows["shifter_fall"], figures) == 2.0
    assert flow.row_prediction(rows["shifter_fall_mismatch"], figures) == pytest.approx(2.0 + equations.LARGEST_OF_40 * 0.1)
    with pytest.raises(SizeError, match="no rise_ns"):
        flow.row_prediction(rows["shifter_rise"], figures)


def test_check_of_one_row_prints_and_writes_its_predictions(tmp_path, capsys):
    """The whole check on one static row at one condition, with the real tables, equations, bench and layouts."""
    root = project(tmp_path, CASES / "static_one_condition.limits.toml")
    assert flow.check(f"cfg/{VARIANT}.toml", root, workers=2) == 0
    printed = capsys.readouterr().out
    print(printed)
    line = next(text for text in printed.splitlines() if text.startswith("shifter_static_low"))
    assert "tt temp=27 vdd=1.8 vddio=5.0" in line and "| met " in line
    assert "level_shifter area (no row)" in printed

    # Check the written predictions
    written = (root / "designs" / VARIANT / "predictions.csv").read_text().splitlines()
    assert written[0] == f"# Written by siksize size cfg/{VARIANT}.toml --check; edits are overwritten"
    assert written[1] == "row,where,predicted,simulated,difference_pct,compared"
    rows = [text.split(",")[:2] for text in written[2:]]
    assert ["shifter_static_low", "worst"] in rows
    assert ["shifter_static_low", "tt temp=27 vdd=1.8 vddio=5.0"] in rows
    assert ["level_shifter.area_um2", "worst"] in rows


def test_offsets_file_lists_each_sample_at_its_condition():
    from siksize.corners import Condition

    bisections = [Condition("tt", -40, 1.62, (), 1), Condition("ss", 125, 1.98, (), 2)]
    text = flow.offsets_csv("siksize size encoder-5v --check", bisections, [0.5, -1.25])
    print(text)
    assert text.splitlines() == ["# Written by siksize size encoder-5v --check; edits are overwritten",
                                 "where,sample,offset_pct", "tt temp=-40 vdd=1.62,1,0.5", "ss temp=125 vdd=1.98,2,-1.25"]


def test_offsets_file_refuses_a_count_that_differs():
    from siksize.corners import Condition

    with pytest.raises(flow.SizeError, match="1 offsets for 2 bisections"):
        flow.offsets_csv("siksize size", [Condition("tt", 27, 1.8, (), 1), Condition("tt", 27, 1.8, (), 2)], [0.5])
