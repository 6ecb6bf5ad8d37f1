"""Variant configuration"""

import tomllib
from pathlib import Path

PLANNED_CELLS = ("sense_latch", "level_shifter")


class ConfigError(Exception):
    pass


def read_variant(variant, root):
    path = Path(root) / "cfg" / f"{variant}.toml"
    if not path.is_file():
        raise ConfigError(f"{path} does not exist; every variant needs cfg/<variant>.toml")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} can't be read: {error}") from None
    if not isinstance(config.get("sizing"), str) or not config["sizing"]:
        raise ConfigError(f"{path} has no sizing = \"...\" path")
    cells = config.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{path} needs cells = [...], a list of cell names")
    unknown = [cell for cell in cells if cell not in PLANNED_CELLS]
    if unknown:
        raise ConfigError(f"{path} names unknown cells {', '.join(unknown)}; the cells are {', '.join(PLANNED_CELLS)}")
    return config


def report_undrawn(config, drawn, what):
    """Print the configured cells that a writer has no drawing for yet."""
    undrawn = [cell for cell in config["cells"] if cell not in drawn]
    if undrawn:
        print(f"{what} not drawn yet: {', '.join(undrawn)} (siksize:command:draw in signoff/pending)", flush=True)


def chosen_cells(config, drawable, wanted, what):
    """The cells to draw: the variant's drawable cells, or only those named in wanted, each of which must be one."""
    if wanted is None:
        report_undrawn(config, drawable, what)
        return [cell for cell in config["cells"] if cell in drawable]
    for cell in wanted:
        if cell not in config["cells"]:
            raise ConfigError(f"{cell} is not a cell of this variant; its cells are {', '.join(config['cells'])}")
        if cell not in drawable:
            raise ConfigError(f"the {what} of {cell} is not drawn yet (siksize:command:draw in signoff/pending)")
    return [cell for cell in config["cells"] if cell in wanted]
