import re
import sys
from pathlib import Path

from .. import BuildError, catalogue, project_root
from ..tech import load_toml

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def rows(path: Path) -> dict[str, str]:
    """The rows of signoff/pending, key to reason."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BuildError(f"{path}: file not found") from None
    result = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match or ":" not in match.group(1):
            raise BuildError(f"{path}:{number}: a row is KEY then its reason: {line!r}")
        key, reason = match.groups()
        if key in result:
            raise BuildError(f"{path}:{number}: {key} is listed twice")
        result[key] = reason
    return result


def problems(root: Path | None = None) -> list[str]:
    """Cells of the catalogue against the configuration and the unbuilt rows."""
    root = root or project_root()
    listed = rows(root / "signoff" / "pending")
    config = load_toml(root / "signoff" / "ember_keep.toml")
    library = set(config.get("library", {}).get("cells", []))
    found = []
    for cell in catalogue.cells(root):
        name = cell["name"]
        key = f"unbuilt:cell:{name}"
        if cell.get("built"):
            if key in listed:
                found.append(f"{name} is built but still has {key}")
            if cell.get("stage") != "schematic" and name not in library:
                found.append(f"{name} is built but not in signoff/ember_keep.toml")
            if not (root / "schematics" / f"{name}.cdl").is_file():
                found.append(f"{name} is built but has no schematics/{name}.cdl")
        elif key not in listed:
            found.append(f"{name} is not built and has no {key} row")
    limits = load_toml(root / "signoff" / "ember_keep.limits.toml")
    for spec in limits.get("spec", []):
        signoff_key = f"ember_keep:spec:{spec['name']}"
        unbuilt_key = f"unbuilt:spec:{spec['name']}"
        if unbuilt_key in listed and signoff_key not in listed:
            found.append(f"{unbuilt_key} stands without {signoff_key}")
    return found


def main() -> int:
    try:
        found = problems()
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
