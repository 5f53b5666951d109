import re
import shutil
import subprocess
import time
from pathlib import Path

from . import BuildError
from .kit import environment, kit_root

# Lines that mean ngspice did not load what the deck asked for, or did not run it.
# ngspice drops a malformed line, or one with stray leading characters, with a
# warning and goes on, so those warnings count as fatal too.
FATAL = re.compile(
    r"error opening osdi|couldn't be loaded|library file .* not found|could not find a valid modelname|"
    r"unknown model|unknown subckt|can't find model|no such file|^\s*error\b(?!\s*=)|"
    r"simulation\(s\) aborted|timestep too small|singular matrix|unusual leading characters|"
    r"^\s*warning\b.*\bignored\b|illegal continuation line|missing \.endc|"
    r"is not available or has zero length|^\s*meas\w*\s.*\bfailed!",
    re.I | re.M,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?![\w.])", re.M)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.I | re.M)


def model_lib() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def check_threads(deck: str, name: str) -> None:
    """Every deck runs on one thread: at least one `set num_threads=1`, and no other count."""
    counts = THREADS.findall(deck)
    if not counts:
        raise BuildError(f"{name}: deck does not set num_threads=1")
    others = sorted({count for count in counts if count != "1"})
    if others:
        raise BuildError(f"{name}: deck sets num_threads={', '.join(others)}; every run uses one thread")


def fatal_line(output: str, match: re.Match) -> str:
    start = output.rfind("\n", 0, match.start()) + 1
    end = output.find("\n", match.end())
    return output[start:end if end >= 0 else None].strip()


def run_deck(deck: str, run_dir: Path, name: str = "deck", timeout_s: int = 900) -> dict[str, float]:
    """Run one deck in its own folder with the kit's .spiceinit beside it.

    Returns every "name = number" line that the deck printed, and prints the
    run time. Any sign that a model or library was not loaded, or that the
    run or a measurement stopped, raises.
    """
    check_threads(deck, name)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BuildError(f"{spiceinit} is missing")
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"

    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment(),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise BuildError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"{name}: ngspice did not finish in {timeout_s} s") from None
    seconds = time.monotonic() - start
    print(f"ngspice {name}: {seconds:.2f} s", flush=True)

    output = result.stdout + result.stderr
    log_path.write_text(output)
    fatal = FATAL.search(output)
    if result.returncode or fatal:
        reason = fatal_line(output, fatal) if fatal else f"exit {result.returncode}"
        raise BuildError(f"{name}: ngspice failed ({reason}); log in {log_path}")
    values = {key: float(value) for key, value in MEASURE.findall(output)}
    failed = re.findall(r"^\s*([A-Za-z_]\w*)\s*=?\s*failed", output, re.M | re.I)
    if failed:
        raise BuildError(f"{name}: measurement failed: {', '.join(sorted(set(failed)))}")
    return values
