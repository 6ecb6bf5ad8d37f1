"""Helpers of the drawing tests"""

import shutil
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
CONDUCTORS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
              "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}


def copy_project(root):
    """A scratch project with the variant's configuration and sizing."""
    (root / "cfg").mkdir(parents=True)
    shutil.copy(REPOSITORY / "cfg" / f"{VARIANT}.toml", root / "cfg")
    (root / "designs" / VARIANT).mkdir(parents=True)
    shutil.copy(REPOSITORY / "designs" / VARIANT / "sizing.toml", root / "designs" / VARIANT)
    return root


def conductors(found, top):
    """The cell's nets, traced through diffusion, poly and the metals up to met3, with the labels' names."""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(found, top, []))
    layers = {name: tracer.make_layer(found.layer(*number), name) for name, number in CONDUCTORS.items()}
    layers["sd"] = layers["diff"] - layers["poly"]
    for name in ("sd", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
        tracer.connect(layers[name])
    for lower, via, upper in (("sd", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "met1"),
                              ("met1", "via1", "met2"), ("met2", "via2", "met3")):
        tracer.connect(layers[lower], layers[via])
        tracer.connect(layers[via], layers[upper])
    for metal, text in (("li", (67, 5)), ("met1", (68, 5)), ("met2", (69, 5))):
        tracer.connect(layers[metal], tracer.make_text_layer(found.layer(*text), f"{metal}_text"))
    tracer.extract_netlist()
    return tracer, layers
