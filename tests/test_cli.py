"""siksize command line"""

import os
import subprocess
import sys
import types
from pathlib import Path

import pytest

from siksize import cli

ROOT = Path(__file__).resolve().parents[1]
COMMANDS = ("lut", "size", "draw", "signoff", "views")


def siksize(*args, cwd=ROOT, path=None, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    if path is not None:
        environment["PATH"] = path
    print(f"run: siksize {' '.join(args)} (in {cwd})")
    result = subprocess.run(
        [sys.executable, "-m", "siksize", *args],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=60,
    )
    print(f"  exit {result.returncode}, {len(result.stdout.splitlines())} lines out, "
          f"{len(result.stderr.splitlines())} lines err")
    return result


def fake_signoff(folder, code):
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text(
        "#!/bin/sh\n"
        'echo "signoff args: $*"\n'
        'echo "signoff note on stderr" >&2\n'
        f"exit {code}\n"
    )
    script.chmod(0o755)
    return folder


def test_help_lists_commands():
    result = siksize("--help")
    assert result.returncode == 0
    listed = {line.split()[0] for line in result.stdout.splitlines() if line.startswith("    ")}
    for command in COMMANDS:
        print(f"check {command} is listed")
        assert command in listed


def test_lut_of_an_unknown_device_fails_in_one_line_and_writes_nothing(tmp_path):
    cache = tmp_path / "cache"
    result = siksize("lut", "nfet_01v8", "encoder-5v", cwd=tmp_path, env={"SIKSIZE_CACHE": str(cache)})
    print(result.stderr)
    assert result.returncode != 0
    assert result.stderr.splitlines() == [
        "siksize lut: unknown device encoder-5v; the tables cover nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5"]
    assert not cache.exists()


def test_draw_without_config_fails_in_one_line(tmp_path):
    result = siksize("draw", "nokit-variant", cwd=tmp_path)
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "cfg/nokit-variant.toml" in lines[0]
    assert "Traceback" not in result.stderr


def test_draw_calls_both_writers(tmp_path, monkeypatch, capsys):
    (tmp_path / "cfg").mkdir()
    (tmp_path / "cfg" / "trial.toml").write_text('variant = "trial"\nsizing = "s.toml"\ncells = ["sense_latch"]\n')
    calls = []

    # Stand in for the schematic and layout writers
    def schematics(variant, root, cells=None):
        calls.append(("schematic", variant, Path(root)))
        return [Path(root) / "designs" / variant / "netlists" / "sense_latch.spice"]

    def layouts(variant, root, cells=None):
        calls.append(("layout", variant, Path(root)))
        return [str(Path(root) / "build" / variant / "gds" / "sense_latch.gds")]

    monkeypatch.setitem(sys.modules, "siksize.draw.schematic",
                        types.SimpleNamespace(draw_schematics=schematics))
    monkeypatch.setitem(sys.modules, "siksize.draw.layout",
                        types.SimpleNamespace(draw_layouts=layouts))
    monkeypatch.chdir(tmp_path)

    print("run: siksize draw trial, with stand-in writers")
    code = cli.main(["draw", "trial"])
    output = capsys.readouterr().out
    assert code == 0
    assert [call[0] for call in calls] == ["schematic", "layout"]
    assert all(call[1] == "trial" and call[2] == tmp_path for call in calls)
    assert "designs/trial/netlists/sense_latch.spice" in output
    assert "build/trial/gds/sense_latch.gds" in output


def test_draw_passes_the_chosen_cells(tmp_path, monkeypatch, capsys):
    (tmp_path / "cfg").mkdir()
    (tmp_path / "cfg" / "trial.toml").write_text('variant = "trial"\nsizing = "s.toml"\ncells = ["sense_latch"]\n')
    chosen = []

    # Stand in for the writers, recording the cells each is asked for
    def writer(variant, root, cells=None):
        chosen.append(cells)
        return []

    monkeypatch.setitem(sys.modules, "siksize.draw.schematic", types.SimpleNamespace(draw_schematics=writer))
    monkeypatch.setitem(sys.modules, "siksize.draw.layout", types.SimpleNamespace(draw_layouts=writer))
    monkeypatch.chdir(tmp_path)

    print("run: siksize draw trial, then with --cell sense_latch")
    assert cli.main(["draw", "trial"]) == 0
    assert cli.main(["draw", "trial", "--cell", "sense_latch"]) == 0
    assert chosen == [None, None, ["sense_latch"], ["sense_latch"]]


def test_draw_of_a_cell_outside_the_variant_fails_before_writing(tmp_path):
    for folder in ("cfg", "designs/encoder-5v"):
        (tmp_path / folder).mkdir(parents=True)
    for name in ("cfg/encoder-5v.toml", "designs/encoder-5v/sizing.toml"):
        (tmp_path / name).write_text((ROOT / name).read_text())

    # Leave the level shifter out of the variant
    config = tmp_path / "cfg/encoder-5v.toml"
    config.write_text(config.read_text().replace('cells = ["sense_latch", "level_shifter"]', 'cells = ["sense_latch"]'))
    assert 'cells = ["sense_latch"]' in config.read_text()
    result = siksize("draw", "encoder-5v", "--cell", "level_shifter", cwd=tmp_path)
    assert result.returncode != 0
    assert "level_shifter is not a cell of this variant" in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["encoder-5v.toml", "sizing.toml"]


def test_draw_error_becomes_one_line(tmp_path, monkeypatch, capsys):
    (tmp_path / "cfg").mkdir()
    (tmp_path / "cfg" / "trial.toml").write_text('variant = "trial"\nsizing = "s.toml"\ncells = ["sense_latch"]\n')

    # Raise a multi-line error from the schematic writer
    def schematics(variant, root, cells=None):
        raise ValueError("no sizing for sense_latch\nsee designs/trial/sizing.toml")

    monkeypatch.setitem(sys.modules, "siksize.draw.schematic",
                        types.SimpleNamespace(draw_schematics=schematics))
    monkeypatch.chdir(tmp_path)

    print("run: siksize draw trial, with a failing schematic writer")
    code = cli.main(["draw", "trial"])
    error = capsys.readouterr().err
    assert code != 0
    assert len(error.splitlines()) == 1
    assert "no sizing for sense_latch" in error


@pytest.mark.parametrize("code", [3, 0])
def test_signoff_passes_output_and_status_through(tmp_path, code):
    folder = fake_signoff(tmp_path / "bin", code)
    result = siksize("signoff", "encoder-5v", path=f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode == code
    assert result.stdout == "signoff args: run signoff/encoder-5v.toml\n"
    assert result.stderr == "signoff note on stderr\n"


def test_signoff_missing_fails_clearly(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = siksize("signoff", "encoder-5v", path=str(empty))
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "signoff" in lines[0] and "PATH" in lines[0]


def test_lut_builds_a_table_and_a_rerun_keeps_it(tmp_path):
    cache = tmp_path / "cache"
    environment = {"SIKSIZE_CACHE": str(cache)}
    first = siksize("lut", "pfet_01v8", "--corner", "tt", "--workers", "2", cwd=tmp_path, env=environment)
    print(first.stdout[-600:], first.stderr[-600:])
    assert first.returncode == 0
    assert "24 runs, 0 already done, 24 to run on 2 workers" in first.stdout
    assert "24 of 24 runs done, 0 left, 0 failed" in first.stdout
    table = cache / "tables" / "sky130" / "pfet_01v8" / "tt.npz"
    assert table.is_file()

    # Run it again, which finds every result kept
    again = siksize("lut", "pfet_01v8", "--corner", "tt", "--workers", "2", cwd=tmp_path, env=environment)
    assert again.returncode == 0
    assert "24 runs, 24 already done, 0 to run" in again.stdout


@pytest.mark.parametrize("args, message", [
    (("--trials", "0"), "--trials must be at least 1"),
    (("--workers", "0"), "--workers must be at least 1"),
])
def test_size_refuses_a_count_below_one(args, message):
    result = siksize("size", "encoder-5v", *args)
    assert result.returncode == 2
    assert message in result.stderr


def test_size_refuses_a_cell_of_no_variant():
    result = siksize("size", "encoder-5v", "--cell", "nokit_cell", "--no-verify")
    assert result.returncode == 1
    assert "nokit_cell is not a cell of encoder-5v" in result.stderr
    assert "Traceback" not in result.stderr
