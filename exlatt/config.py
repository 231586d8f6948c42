"""The project's signoff configuration, read with its includes as signoff reads it."""

import tomllib
from pathlib import Path

LIBRARY = "signoff/exlatt.toml"


class ConfigError(Exception):
    pass


def spec_rows(path=LIBRARY):
    """The [[spec]] rows of one configuration file, by name, as written there."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    return {row.get("name"): row for row in data.get("spec", [])}


def read(path=LIBRARY):
    """The configuration with its included files merged: lists add up, and the including file's keys win."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    include = data.pop("include", None)
    for name in [include] if isinstance(include, str) else include or []:
        for key, value in read(Path.cwd() / name).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data
