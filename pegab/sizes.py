"""Size table of the primitives."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "sizes.toml"


class SizeError(ValueError):
    pass


def load(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"size table missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    names = [entry.get("name") for kind in table.values() for entry in kind]
    if len(set(names)) != len(names) or None in names:
        raise SizeError(f"{path}: every size needs a name of its own")
    return table


def mirrors(path=TABLE):
    return load(path).get("mirror", [])
