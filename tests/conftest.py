import os
import subprocess
import sys
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("EMBERKEEP_ROOT", str(ROOT))


@cache
def build_once() -> Path:
    """Every cell drawn once per session into build/."""
    result = subprocess.run([sys.executable, "-m", "emberkeep", "layout"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build"


@pytest.fixture(scope="session")
def built_layout() -> Path:
    return build_once()


def node_capacitance(netlist: Path, node: str, opposite: str) -> float:
    """Every capacitor on node in a netlist, the one to the net that swings the other way counted twice."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and node in words[1:3]:
            total += float(words[3]) * (2 if opposite in words[1:3] else 1)
    return total
