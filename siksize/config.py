"""Variant configuration"""

import tomllib
from pathlib import Path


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
    return config
