import subprocess
import time
from pathlib import Path

from .. import BuildError, project_root
from ..catalogue import CONFIGS


def extract(cells: list[str], config: str = "ember_keep", out: str = "build/extract",
            root: Path | None = None) -> Path:
    """Extract cells with signoff into OUT/netlists and return that folder."""
    root = root or project_root()
    if config not in CONFIGS:
        raise BuildError(f"no signoff configuration {config}; known: {', '.join(CONFIGS)}")
    netlists = Path(out) / "netlists"
    # Logs go to a folder of our own, because signoff refuses to share its
    # default one with an extraction that another job runs at the same time.
    command = ["signoff", "extract", CONFIGS[config], *cells, "--out", f"{out}/logs", "--to", str(netlists)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=root,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BuildError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError("signoff extract did not finish in 600 s") from None
    if result.returncode:
        output = (result.stdout + result.stderr).strip()
        raise BuildError(f"signoff extract failed (exit {result.returncode}): {output}")
    print(f"signoff extract {' '.join(cells)}: {time.monotonic() - start:.2f} s", flush=True)
    return root / netlists
