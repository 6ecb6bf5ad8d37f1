"""Fixtures shared by the test modules"""

import shutil

import pytest

from drawing import VARIANT, copy_project
from siksize.draw.schematic import draw_schematics


@pytest.fixture(scope="session")
def schematics(tmp_path_factory):
    """The variant's schematics and netlists, drawn once into a scratch project; returns its root and the files."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH; these tests netlist the schematic with xschem 3.4")
    root = copy_project(tmp_path_factory.mktemp("drawn"))
    print(f"drawing {VARIANT} in {root}")
    written = draw_schematics(VARIANT, root)
    for path in written:
        print(f"  wrote {path.relative_to(root)}")
    return root, written
