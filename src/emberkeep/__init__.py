"""ember-keep: radiation-hardened cells for IHP SG13G2."""

from pathlib import Path
import os


class BuildError(RuntimeError):
    """A build step that cannot go on; the message names the cell and the cause."""


def project_root() -> Path:
    env = os.environ.get("EMBERKEEP_ROOT")
    if env:
        return Path(env).resolve()
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "pyproject.toml").is_file() and (folder / "tech" / "template.toml").is_file():
            return folder
    return Path(__file__).resolve().parents[2]
