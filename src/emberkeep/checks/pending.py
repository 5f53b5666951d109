import re
import sys
from pathlib import Path

from .. import BuildError, catalogue, project_root
from ..catalogue import CONFIGS, configuration

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
REVIEW_ROW = re.compile(r"^\s*\* - ([A-Z]\d+)\s*$", re.M)

UNBUILT_KINDS = ("cell", "spec", "fault", "review", "corner", "next")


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


def library_cells(config: dict) -> list[str]:
    return list(config.get("library", {}).get("cells", []))


def spec_rows(config: dict) -> set[str]:
    return {row["name"] for row in config.get("spec", []) if "name" in row}


def review_findings(root: Path) -> set[str]:
    path = root / "doc" / "design_review.rst"
    try:
        return set(REVIEW_ROW.findall(path.read_text()))
    except FileNotFoundError:
        raise BuildError(f"{path}: file not found") from None


def fault_names(config: dict) -> set[str]:
    names = set()
    for fault in config.get("fault", []):
        name = fault.get("name") or Path(fault.get("patch", "")).stem
        if name:
            names.add(name)
    return names


def cell_problems(listed: dict[str, str], cells: list[dict], library: list[str], root: Path) -> list[str]:
    found = []
    known = {cell["name"] for cell in cells}
    for cell in cells:
        name = cell["name"]
        key = f"unbuilt:cell:{name}"
        if cell.get("built"):
            if key in listed:
                found.append(f"{name} is built but still has {key}")
            if cell.get("stage") != "schematic" and name not in library:
                found.append(f"{name} is built but not in signoff/ember_keep.toml")
            if not (root / "schematics" / f"{name}.cdl").is_file():
                found.append(f"{name} is built but has no schematics/{name}.cdl")
        else:
            if key not in listed:
                found.append(f"{name} is not built and has no {key} row")
            if name in library:
                found.append(f"{name} is not built in cells.toml but stands in [library] of signoff/ember_keep.toml")
    for name in library:
        if name not in known:
            found.append(f"{name} stands in [library] of signoff/ember_keep.toml but not in cells.toml")
    return found


def spec_problems(listed: dict[str, str], configs: dict[str, dict]) -> list[str]:
    found = []
    library_rows = spec_rows(configs["ember_keep"])
    for name, config in configs.items():
        known = spec_rows(config)
        for key in listed:
            if key.startswith(f"{name}:spec:"):
                row = key.split(":")[2]
                if row not in known:
                    found.append(f"{key} names no [[spec]] row of {CONFIGS[name]}")
    for key in listed:
        if not key.startswith("unbuilt:spec:"):
            continue
        row = key.removeprefix("unbuilt:spec:")
        if row not in library_rows:
            found.append(f"{key} names no [[spec]] row of {CONFIGS['ember_keep']}")
        elif f"ember_keep:spec:{row}" not in listed:
            found.append(f"{key} stands without ember_keep:spec:{row}")
    return found


def unbuilt_problems(listed: dict[str, str], cells: list[dict], config: dict, root: Path) -> list[str]:
    found = []
    known_cells = {cell["name"] for cell in cells}
    planned_faults = {fault for cell in cells for fault in cell.get("faults", [])}
    built_faults = fault_names(config)
    corners = {corner["name"] for corner in config.get("corner", [])}
    findings = review_findings(root)
    for key in listed:
        if not key.startswith("unbuilt:"):
            continue
        parts = key.split(":")
        kind = parts[1] if len(parts) == 3 else ""
        name = parts[2] if len(parts) == 3 else ""
        if kind not in UNBUILT_KINDS or not name:
            found.append(f"{key} is not unbuilt:KIND:NAME with KIND one of {', '.join(UNBUILT_KINDS)}")
        elif kind == "cell" and name not in known_cells:
            found.append(f"{key} names no cell of cells.toml")
        elif kind == "fault" and name in built_faults:
            found.append(f"{key} names a [[fault]] that signoff/ember_keep.toml already holds")
        elif kind == "fault" and name not in planned_faults:
            found.append(f"{key} names no fault planned in cells.toml")
        elif kind == "review" and name not in findings:
            found.append(f"{key} names no finding of doc/design_review.rst")
        elif kind == "corner" and name in corners:
            found.append(f"{key} names a corner that signoff/ember_keep.toml already holds")
    for fault in sorted(planned_faults - built_faults):
        if f"unbuilt:fault:{fault}" not in listed:
            found.append(f"fault {fault} is planned in cells.toml but has neither a [[fault]] nor an "
                         f"unbuilt:fault:{fault} row")
    return found


def klvs_problems(listed: dict[str, str], library: list[str]) -> list[str]:
    return [f"{key} names a cell that is not in [library] of signoff/ember_keep.toml"
            for key in listed if key.startswith("klvs:") and key.removeprefix("klvs:") not in library]


def problems(root: Path | None = None) -> list[str]:
    """Rows of signoff/pending that name nothing, and cells or faults that a row should name."""
    root = root or project_root()
    listed = rows(root / "signoff" / "pending")
    configs = {name: configuration(name, root) for name in CONFIGS}
    library = library_cells(configs["ember_keep"])
    cells = catalogue.cells(root)
    return (cell_problems(listed, cells, library, root)
            + spec_problems(listed, configs)
            + unbuilt_problems(listed, cells, configs["ember_keep"], root)
            + klvs_problems(listed, library))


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
