from pathlib import Path

from . import BuildError, project_root
from .tech import load_toml

# Configurations that signoff reads, by the NAME of their pending keys
CONFIGS = {"ember_keep": "signoff/ember_keep.toml", "template": "signoff/template.toml"}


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


def configuration(name: str, root: Path | None = None) -> dict:
    """One signoff configuration with the files it includes, lists joined."""
    root = root or project_root()
    if name not in CONFIGS:
        raise BuildError(f"no signoff configuration {name}; known: {', '.join(CONFIGS)}")
    config = load_toml(root / CONFIGS[name])
    include = config.pop("include", None)
    for path in [include] if isinstance(include, str) else include or []:
        for key, value in load_toml(root / path).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    # The lock gives each corner's conditions and the project its lib, so entries of one name add up.
    if "corner" in config:
        corners: dict[str, dict] = {}
        for corner in config["corner"]:
            corners.setdefault(corner.get("name"), {}).update(corner)
        config["corner"] = list(corners.values())
    return config
