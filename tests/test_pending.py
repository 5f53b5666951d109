import shutil

import pytest

from emberkeep import BuildError
from emberkeep.checks import pending

from conftest import ROOT


def scratch(tmp_path):
    for name in ("cells.toml", "signoff", "schematics"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    return tmp_path


def test_catalogue_and_pending_agree():
    assert pending.problems(ROOT) == []


def test_unbuilt_cell_without_row_is_found(tmp_path):
    root = scratch(tmp_path)
    path = root / "signoff" / "pending"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("unbuilt:cell:ek_dor4_foot_1")) + "\n")
    assert pending.problems(root) == ["ek_dor4_foot_1 is not built and has no unbuilt:cell:ek_dor4_foot_1 row"]


def test_built_cell_with_row_is_found(tmp_path):
    root = scratch(tmp_path)
    path = root / "signoff" / "pending"
    path.write_text(path.read_text() + "unbuilt:cell:ek_inv_2   left over\n")
    assert pending.problems(root) == ["ek_inv_2 is built but still has unbuilt:cell:ek_inv_2"]


def test_row_without_reason_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ember_keep:routed\n")
    with pytest.raises(BuildError, match="KEY then its reason"):
        pending.rows(path)


def test_duplicate_row_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ember_keep:routed  one\nember_keep:routed  two\n")
    with pytest.raises(BuildError, match="twice"):
        pending.rows(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(BuildError, match="not found"):
        pending.rows(tmp_path / "pending")
