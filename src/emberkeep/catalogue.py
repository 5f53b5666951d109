from pathlib import Path

from . import BuildError, project_root
from .tech import load_toml


def cells(root: Path | None = None) -> list[dict]:
    data = load_toml((root or project_root()) / "cells.toml")
    entries = data.get("cell")
    if not entries:
        raise BuildError("cells.toml: no [[cell]] entries")
    names = [entry.get("name") for entry in entries]
    if None in names or len(set(names)) != len(names):
        raise BuildError("cells.toml: every cell needs one unique name")
    return entries


def entry(name: str, root: Path | None = None) -> dict:
    for cell in cells(root):
        if cell["name"] == name:
            return cell
    raise BuildError(f"{name}: not in cells.toml")
