"""Process kit facts"""

import os
from pathlib import Path

KITS = {"sky130": "sky130A"}

# smallest drawable size of each device, um
# The largest width and length that a search bound may ask for; the kit's models were not checked this far
DEVICES = {
    "nfet_01v8": {"min_w": 0.42, "min_l": 0.15, "max_w": 100.0, "max_l": 100.0, "well": "p"},
    "pfet_01v8": {"min_w": 0.42, "min_l": 0.15, "max_w": 100.0, "max_l": 100.0, "well": "n"},
    "nfet_g5v0d10v5": {"min_w": 0.42, "min_l": 0.5, "max_w": 100.0, "max_l": 100.0, "well": "p"},
    "pfet_g5v0d10v5": {"min_w": 0.42, "min_l": 0.5, "max_w": 100.0, "max_l": 100.0, "well": "n"},
}


CORNERS = ("tt", "ss", "ff", "sf", "fs")
CONTINUOUS = "libs.tech/combined/continuous"
# The switches of the kit's corner sections, with mismatch off or on
SWITCHES = ("MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root).is_dir():
        raise KitError("PDK_ROOT is not set to a folder; point it at the open_pdks installation")
    return Path(root)


def kit_folder(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this tool knows {', '.join(KITS)}")
    folder = pdk_root() / KITS[kit]
    if not folder.is_dir():
        raise KitError(f"kit {kit} is not installed under {folder.parent}")
    return folder


def model_name(device):
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r}; known devices: {', '.join(DEVICES)}")
    return f"sky130_fd_pr__{device}"


def xschemrc(kit="sky130"):
    return kit_folder(kit) / "libs.tech/xschem/xschemrc"


def magicrc(kit="sky130"):
    return kit_folder(kit) / "libs.tech/magic/sky130A.magicrc"


# Model files under libs.tech/combined, in load order
TRANSISTOR_FILES = (
    "continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
)
# The set that signoff loads for a transistor-level run
SIGNOFF_FILES = TRANSISTOR_FILES + (
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/{corner}.spice", "corners/{corner}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
)
MODEL_SETS = {"transistors": TRANSISTOR_FILES, "signoff": SIGNOFF_FILES}


def switch_lines(mismatch=False):
    return [f".param MC_MM_SWITCH={1 if mismatch else 0}", *(f".param {switch}" for switch in SWITCHES)]


def model_header(corner, mismatch=False, kit="sky130", models="transistors"):
    """The ngspice lines that load the models of a corner from the kit's continuous model files.

    The kit's own corner sections in sky130.lib.spice also load the legacy discrete models, which cost about
    11 s a run against under 1 s for these files, with the same transistors. The set "transistors" loads the
    files that the four transistor types need, and "signoff" every file that signoff loads.
    """
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    if models not in MODEL_SETS:
        raise KitError(f"unknown model set {models!r}; the sets are {', '.join(MODEL_SETS)}")
    folder = kit_folder(kit) / "libs.tech/combined"
    files = [folder / name.format(corner=corner) for name in MODEL_SETS[models]]
    missing = [str(path.relative_to(folder)) for path in files if not path.is_file()]
    if missing:
        raise KitError(f"the kit {kit} has no {', '.join(missing)} in {folder}")
    return switch_lines(mismatch) + [f'.include "{path}"' for path in files]
