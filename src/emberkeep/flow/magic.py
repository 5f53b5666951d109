import subprocess
from pathlib import Path

from .. import BuildError, project_root
from ..kit import kit_root
from ..geometry import CellLayout

GENERATOR = "src/emberkeep/flow/magic.py"


def magicrc() -> Path:
    path = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise BuildError(f"{path}: the kit's magicrc is missing")
    return path


def write_tcl(cell: CellLayout, root: Path | None = None) -> Path:
    root = root or project_root()
    path = root / "build" / "tcl" / f"{cell.name}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell.to_tcl(GENERATOR))
    return path


def run_tcl(name: str, root: Path | None = None, timeout_s: int = 300) -> None:
    """Draw one cell with Magic in batch: build/mag, build/gds and the raw LEF."""
    root = root or project_root()
    script = root / "build" / "tcl" / f"{name}.tcl"
    if not script.is_file():
        raise BuildError(f"{name}: {script} is missing")
    for folder in ("mag", "gds", "lef_raw", "magic"):
        (root / "build" / folder).mkdir(parents=True, exist_ok=True)
    outputs = [root / "build" / "mag" / f"{name}.mag", root / "build" / "gds" / f"{name}.gds",
               root / "build" / "lef_raw" / f"{name}.lef"]
    for path in outputs:
        path.unlink(missing_ok=True)
    log = root / "build" / "magic" / f"{name}.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.relative_to(root))]
    try:
        result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise BuildError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"{name}: Magic did not finish in {timeout_s} s") from None
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith(("Error", "error")) or "Unknown" in line or "not found" in line]
    missing = [str(path.relative_to(root)) for path in outputs if not path.is_file()]
    if result.returncode or problems or missing:
        detail = "; ".join(problems[:5] + [f"missing {m}" for m in missing])
        raise BuildError(f"{name}: Magic failed (exit {result.returncode}): {detail} (log {log})")

