"""Study scripts for the tests"""

import importlib.util
from pathlib import Path

HAND = Path(__file__).resolve().parents[1] / "doc" / "hand"


def load_script(name):
    """The module of doc/hand/NAME.py, loaded by its path."""
    spec = importlib.util.spec_from_file_location(name, HAND / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
