"""Variant configuration and model header checks"""

import shutil
from pathlib import Path

import pytest

from siksize import spice
from siksize.config import ConfigError, chosen_cells, read_variant, report_undrawn
from siksize.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "config"


def variant_from(case, folder):
    (folder / "cfg").mkdir(parents=True)
    shutil.copy(CASES / f"{case}.toml", folder / "cfg" / "trial.toml")
    return folder


def test_encoder_variant_reads():
    config = read_variant("encoder-5v", ROOT)
    print(f"encoder-5v cells: {config['cells']}")
    assert config["cells"] == ["sense_latch", "level_shifter"]


def test_unknown_cell_fails(tmp_path):
    print("reading a variant that names sense_lach")
    with pytest.raises(ConfigError, match="unknown cells sense_lach"):
        read_variant("trial", variant_from("unknown_cell", tmp_path))


def test_missing_cell_list_fails(tmp_path):
    print("reading a variant without cells")
    with pytest.raises(ConfigError, match="needs cells"):
        read_variant("trial", variant_from("no_cells", tmp_path))


def test_undrawn_cells_are_named(capsys):
    report_undrawn({"cells": ["sense_latch", "level_shifter"]}, ["sense_latch"], "layout")
    printed = capsys.readouterr().out
    print(printed)
    assert "layout not drawn yet: level_shifter" in printed


def test_chosen_cells():
    config = {"cells": ["sense_latch", "level_shifter"]}
    print("choosing all drawable cells, then each cell by name")
    assert chosen_cells(config, ["sense_latch"], None, "layout") == ["sense_latch"]
    assert chosen_cells(config, ["sense_latch"], ["sense_latch"], "layout") == ["sense_latch"]
    assert chosen_cells(config, ["sense_latch", "level_shifter"], ["level_shifter", "sense_latch"], "layout") == \
        ["sense_latch", "level_shifter"]


def test_chosen_cell_outside_the_variant_fails():
    config = {"cells": ["sense_latch"]}
    print("choosing level_shifter from a variant that has only sense_latch")
    with pytest.raises(ConfigError, match="level_shifter is not a cell of this variant"):
        chosen_cells(config, ["sense_latch", "level_shifter"], ["level_shifter"], "layout")


def test_chosen_undrawn_cell_fails():
    config = {"cells": ["sense_latch", "level_shifter"]}
    print("choosing level_shifter, which has no layout writer")
    with pytest.raises(ConfigError, match="layout of level_shifter is not drawn yet"):
        chosen_cells(config, ["sense_latch"], ["sense_latch", "level_shifter"], "layout")


def test_kit_without_continuous_models_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_fet_tt.spice").write_text("* corner parameters only\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("loading tt from a kit that has only the corner's parameter file")
    with pytest.raises(KitError, match="has no continuous/parameters_res_nom.spice, continuous/parameters_cap_nom.spice, continuous/models_global.spice, continuous/models_fet.spice"):
        spice.model_header("tt")
