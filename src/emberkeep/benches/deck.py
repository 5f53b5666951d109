import sys
from collections.abc import Callable
from pathlib import Path

from .. import BuildError
from ..spice import model_lib, run_deck


def compose(deck: str, netlists: list[Path], corner: dict) -> str:
    """A bench deck made runnable alone: models, temperature and vdd of one corner, then the cells."""
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
    if missing:
        raise BuildError(f"corner {corner.get('name', '?')} has no {', '.join(missing)}")
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BuildError("a bench deck begins with its title line")
    header = [
        lines[0],
        f".lib {model_lib()} mos_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for path in netlists:
        if not Path(path).is_file():
            raise BuildError(f"{path}: netlist not found")
        header.append(f".include {Path(path).resolve()}")
    return "\n".join(header + lines[1:]) + "\n"


def run_bench(deck: Path, netlists: list[Path], corner: dict, run_dir: Path) -> dict[str, float]:
    """Every figure that a bench deck prints at one corner, run by our own ngspice runner."""
    try:
        text = Path(deck).read_text()
    except FileNotFoundError:
        raise BuildError(f"{deck}: bench deck not found") from None
    name = f"{Path(deck).stem}_{corner.get('name', 'corner')}"
    return run_deck(compose(text, netlists, corner), run_dir, name)


def run_command(main: Callable[[], int]) -> None:
    """Runs a bench's command line and exits with its status, or with 1 and the message of a BuildError."""
    try:
        sys.exit(main())
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
