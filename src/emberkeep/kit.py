import os
from pathlib import Path

from . import BuildError

KIT = "ihp-sg13g2"


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise BuildError(f"{folder}: the kit is not installed")
    return folder


def environment() -> dict[str, str]:
    """The caller's environment for a child that runs the kit's tools."""
    env = dict(os.environ)
    # The machines export another kit in PDK, and the kit's .spiceinit finds
    # its OSDI models through $PDK_ROOT/$PDK.
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env
