"""Process kit facts"""

import os
from pathlib import Path

KITS = {"sky130": "sky130A"}

# smallest drawable size of each device, um
DEVICES = {
    "nfet_01v8": {"min_w": 0.42, "min_l": 0.15, "well": "p"},
    "pfet_01v8": {"min_w": 0.42, "min_l": 0.15, "well": "n"},
    "nfet_g5v0d10v5": {"min_w": 0.42, "min_l": 0.5, "well": "p"},
    "pfet_g5v0d10v5": {"min_w": 0.42, "min_l": 0.5, "well": "n"},
}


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
