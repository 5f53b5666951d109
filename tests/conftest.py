import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("EMBERKEEP_ROOT", str(ROOT))


@pytest.fixture(scope="session")
def built_layout() -> Path:
    """Every cell drawn once per session into build/."""
    subprocess.run([sys.executable, "-m", "emberkeep", "layout"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return ROOT / "build"
