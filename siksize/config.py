"""Variant configuration"""

import tomllib
from pathlib import Path

PLANNED_CELLS = ("sense_latch", "level_shifter")


class ConfigError(Exception):
    pass


def config_path(name_or_path, root):
    """The configuration file of a variant: cfg/NAME.toml under root for a name, or the path given.

    An argument that ends in .toml or holds a slash is a path, read from where it points (relative to root when
    it is relative), so that a configuration outside cfg/ is read from that path.
    """
    text = str(name_or_path)
    if not text:
        raise ConfigError("no variant named; give a name as in cfg/NAME.toml, or a configuration's path")
    if text.endswith(".toml") or "/" in text:
        path = Path(text).expanduser()
        return path if path.is_absolute() else Path(root) / path
    return Path(root) / "cfg" / f"{text}.toml"


def known_variants(root):
    return sorted(path.stem for path in (Path(root) / "cfg").glob("*.toml"))


def _read_toml(path, root):
    if not path.is_file():
        listing = ", ".join(known_variants(root)) or "none"
        raise ConfigError(f"the configuration {path} does not exist (the variants in cfg/ are {listing})")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} can't be read: {error}") from None


def _check_cells(config, path):
    cells = config.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{path} needs cells = [...], a list of cell names")
    unknown = [cell for cell in cells if cell not in PLANNED_CELLS]
    if unknown:
        raise ConfigError(f"{path} names unknown cells {', '.join(unknown)}; the cells are {', '.join(PLANNED_CELLS)}")
    if len(set(cells)) != len(cells):
        raise ConfigError(f"{path} names a cell twice in cells = {cells}")
    return cells


def _check_taken(config, path, name, root):
    """[taken] maps each cell that the variant takes from another variant to that variant's name."""
    taken = config.get("taken", {})
    if not isinstance(taken, dict) or not all(isinstance(value, str) and value for value in taken.values()):
        raise ConfigError(f"{path}: [taken] must map each taken cell to the name of the variant that it comes from")
    for cell, source in taken.items():
        where = f"{path}: [taken] {cell} = \"{source}\""
        if cell not in config["cells"]:
            raise ConfigError(f"{where} names a cell that is not in cells = {config['cells']}")
        if source == name:
            raise ConfigError(f"{where} takes the cell from the variant itself")
        source_path = Path(root) / "cfg" / f"{source}.toml"
        if not source_path.is_file():
            listing = ", ".join(known_variants(root)) or "none"
            raise ConfigError(f"{where} takes the cell from an unknown variant: {source_path} does not exist "
                              f"(variants: {listing})")
        other = _read_toml(source_path, root)
        other_cells = _check_cells(other, source_path)
        if cell not in other_cells:
            raise ConfigError(f"{where} takes a cell that {source} lacks; the cells of {source} are "
                              f"{', '.join(other_cells)}")
        if cell in (other.get("taken") or {}):
            raise ConfigError(f"{where}, but {source} takes {cell} from {other['taken'][cell]} in its turn; "
                              f"take it from the variant that draws it")
    if len(taken) == len(config["cells"]):
        raise ConfigError(f"{path} takes every one of its cells from other variants, so it has nothing of its own")
    return taken


def load_variant(name_or_path, root):
    """(name, config) of a variant, from its name or its configuration's path, each part checked.

    The name is the configuration's variant = "..." if it gives one, else the file's name without .toml.
    """
    path = config_path(name_or_path, root)
    config = _read_toml(path, root)
    name = config.get("variant", path.stem)
    if not isinstance(name, str) or not name or "/" in name:
        raise ConfigError(f"{path}: variant = {name!r} is not a variant name")
    if not isinstance(config.get("sizing"), str) or not config["sizing"]:
        raise ConfigError(f"{path} has no sizing = \"...\" path")
    _check_cells(config, path)
    _check_taken(config, path, name, root)
    return name, config


def read_variant(name_or_path, root):
    """The configuration of a variant, from its name or its path."""
    return load_variant(name_or_path, root)[1]


def taken_cells(config):
    """{cell: variant} of the cells that the variant takes from other variants."""
    return dict(config.get("taken") or {})


def own_cells(config):
    """The cells that the variant sizes, draws and signs off itself, in the order of cells."""
    taken = taken_cells(config)
    return [cell for cell in config["cells"] if cell not in taken]


def report_taken(config, what):
    """Print the cells that the variant takes from other variants, which a writer leaves to them."""
    for cell, source in taken_cells(config).items():
        print(f"{what}: {cell} is taken from {source} and not drawn here (siksize draw {source} draws it)", flush=True)


def report_undrawn(config, drawn, what):
    """Print the configured cells that a writer has no drawing for yet."""
    undrawn = [cell for cell in own_cells(config) if cell not in drawn]
    if undrawn:
        print(f"{what} not drawn yet: {', '.join(undrawn)} (siksize:command:draw in signoff/pending)", flush=True)


def chosen_cells(config, drawable, wanted, what):
    """The cells to draw: the variant's own drawable cells, or only those named in wanted, each of which must be one."""
    own = own_cells(config)
    if wanted is None:
        report_taken(config, what)
        report_undrawn(config, drawable, what)
        return [cell for cell in own if cell in drawable]
    for cell in wanted:
        if cell not in config["cells"]:
            raise ConfigError(f"{cell} is not a cell of this variant; its cells are {', '.join(config['cells'])}")
        if cell not in own:
            source = taken_cells(config)[cell]
            raise ConfigError(f"{cell} is taken from {source}, which draws it (siksize draw {source} --cell {cell})")
        if cell not in drawable:
            raise ConfigError(f"the {what} of {cell} is not drawn yet (siksize:command:draw in signoff/pending)")
    return [cell for cell in own if cell in wanted]
