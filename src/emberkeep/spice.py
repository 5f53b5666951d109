import os
import re
import shutil
import subprocess
from pathlib import Path

from . import BuildError

# Lines that mean ngspice did not load what the deck asked for, or did not run it.
FATAL = re.compile(
    r"error opening osdi|library file .* not found|could not find a valid modelname|"
    r"unknown model|can't find model|no such file|^error|simulation\(s\) aborted|"
    r"timestep too small|singular matrix",
    re.I | re.M,
)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def model_lib() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def environment() -> dict[str, str]:
    env = dict(os.environ)
    # The machines export another kit in PDK, and the kit's .spiceinit finds
    # its OSDI models through $PDK_ROOT/$PDK.
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_deck(deck: str, run_dir: Path, name: str = "deck", timeout_s: int = 900) -> dict[str, float]:
    """Run one deck in its own folder with the kit's .spiceinit beside it.

    Returns every "name = number" line that the deck printed. Any sign that a
    model or library was not loaded, or that the run stopped, raises.
    """
    if "num_threads=1" not in deck.replace(" ", ""):
        raise BuildError(f"{name}: deck does not set num_threads=1")
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BuildError(f"{spiceinit} is missing")
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment(),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise BuildError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"{name}: ngspice did not finish in {timeout_s} s") from None
    output = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(output)
    fatal = FATAL.search(output)
    if result.returncode or fatal:
        reason = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise BuildError(f"{name}: ngspice failed ({reason}); log in {run_dir / (name + '.log')}")
    values = {key: float(value) for key, value in MEASURE.findall(output)}
    failed = re.findall(r"^\s*([A-Za-z_]\w*)\s*=?\s*failed", output, re.M | re.I)
    if failed:
        raise BuildError(f"{name}: measurement failed: {', '.join(sorted(set(failed)))}")
    return values
