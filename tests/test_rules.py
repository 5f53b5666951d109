import json
import os
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep import rulesgen, tech

from conftest import ROOT


def kit_table() -> dict:
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / rulesgen.SOURCE
    return json.loads(path.read_text())["drc_rules"]


def test_rule_table_equals_kit_value_by_value():
    ours = json.loads((ROOT / "tech" / "sg13g2_rules.json").read_text())["drc_rules"]
    kit = kit_table()
    assert sorted(ours) == sorted(kit)
    for name, value in kit.items():
        assert ours[name] == value, name


def test_generator_reproduces_committed_table():
    committed = json.loads((ROOT / "tech" / "sg13g2_rules.json").read_text())
    assert rulesgen.generate() == committed


def test_missing_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BuildError, match="not installed"):
        rulesgen.generate()


def test_garbled_table_refused(tmp_path):
    (tmp_path / "tech").mkdir()
    (tmp_path / "tech" / "sg13g2_rules.json").write_text('{"drc_rules": {"Act_a": 0.15,')
    tech.rules.cache_clear()
    try:
        with pytest.raises(BuildError, match="sg13g2_rules.json"):
            tech.rules(tmp_path)
    finally:
        tech.rules.cache_clear()
