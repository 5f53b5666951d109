import shutil

import pytest

from emberkeep import BuildError
from emberkeep.checks import pending

from conftest import ROOT


def scratch(tmp_path):
    for name in ("cells.toml", "signoff", "schematics", "doc/design_review.rst"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, tmp_path / name)
    return tmp_path


def append(root, path: str, text: str) -> None:
    target = root / path
    target.write_text(target.read_text() + text)


def edit(root, path: str, old: str, new: str) -> None:
    target = root / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))


def test_catalogue_and_pending_agree():
    assert pending.problems(ROOT) == []


def test_unbuilt_cell_without_row_is_found(tmp_path):
    root = scratch(tmp_path)
    path = root / "signoff" / "pending"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("unbuilt:cell:ek_dice_dfrq_1")) + "\n")
    assert pending.problems(root) == ["ek_dice_dfrq_1 is not built and has no unbuilt:cell:ek_dice_dfrq_1 row"]


def test_built_cell_with_row_is_found(tmp_path):
    root = scratch(tmp_path)
    path = root / "signoff" / "pending"
    path.write_text(path.read_text() + "unbuilt:cell:ek_inv_2   left over\n")
    assert pending.problems(root) == ["ek_inv_2 is built but still has unbuilt:cell:ek_inv_2"]


# ROWS THAT NAME NOTHING
@pytest.mark.parametrize("row, problem", [
    ("unbuilt:cell:ek_no_such_cell", "unbuilt:cell:ek_no_such_cell names no cell of cells.toml"),
    ("unbuilt:fault:no_such_fault", "unbuilt:fault:no_such_fault names no fault planned in cells.toml"),
    ("unbuilt:fault:strap_cut", "unbuilt:fault:strap_cut names a [[fault]] that signoff/ember_keep.toml already holds"),
    ("unbuilt:review:Z9", "unbuilt:review:Z9 names no finding of doc/design_review.rst"),
    ("unbuilt:corner:tt", "unbuilt:corner:tt names a corner that signoff/ember_keep.toml already holds"),
    ("unbuilt:widget:ek_inv_2", "unbuilt:widget:ek_inv_2 is not unbuilt:KIND:NAME"),
    ("unbuilt:cell", "unbuilt:cell is not unbuilt:KIND:NAME"),
    ("klvs:ek_no_such_cell", "klvs:ek_no_such_cell names a cell that is not in [library] of signoff/ember_keep.toml"),
    ("klvs:ek_dice_dfrq_1", "klvs:ek_dice_dfrq_1 names a cell that is not in [library] of signoff/ember_keep.toml"),
    ("template:spec:no_such_row", "template:spec:no_such_row names no [[spec]] row of signoff/template.toml"),
])
def test_row_naming_nothing_is_found(tmp_path, row, problem):
    root = scratch(tmp_path)
    append(root, "signoff/pending", f"{row}   made up\n")
    found = pending.problems(root)
    assert len(found) == 1
    assert found[0].startswith(problem)


def test_pair_of_rows_for_a_missing_spec_row_is_found(tmp_path):
    root = scratch(tmp_path)
    append(root, "signoff/pending", "ember_keep:spec:no_such_row   made up\nunbuilt:spec:no_such_row   made up\n")
    assert pending.problems(root) == [
        "ember_keep:spec:no_such_row names no [[spec]] row of signoff/ember_keep.toml",
        "unbuilt:spec:no_such_row names no [[spec]] row of signoff/ember_keep.toml",
    ]


def test_unbuilt_spec_row_without_its_signoff_row_is_found(tmp_path):
    root = scratch(tmp_path)
    edit(root, "signoff/pending", "ember_keep:spec:supply_fill_2 ", "# ember_keep:spec:supply_fill_2 ")
    assert pending.problems(root) == ["unbuilt:spec:supply_fill_2 stands without ember_keep:spec:supply_fill_2"]


@pytest.mark.parametrize("cell, problem", [
    ("ek_dice_dfrq_1", "ek_dice_dfrq_1 is not built in cells.toml but stands in [library] of signoff/ember_keep.toml"),
    ("ek_no_such_cell", "ek_no_such_cell stands in [library] of signoff/ember_keep.toml but not in cells.toml"),
])
def test_library_cell_the_catalogue_does_not_build_is_found(tmp_path, cell, problem):
    root = scratch(tmp_path)
    edit(root, "signoff/ember_keep.toml", 'cells = ["ek_inv_2", "ek_tap_1"',
         f'cells = ["ek_inv_2", "ek_tap_1", "{cell}"')
    assert pending.problems(root) == [problem]


def test_planned_fault_without_row_is_found(tmp_path):
    root = scratch(tmp_path)
    edit(root, "signoff/pending", "unbuilt:fault:dice_cross_cut_upset ", "# unbuilt:fault:dice_cross_cut_upset ")
    assert pending.problems(root) == [
        "fault dice_cross_cut_upset is planned in cells.toml but has neither a [[fault]] nor an "
        "unbuilt:fault:dice_cross_cut_upset row"]


def test_missing_review_raises(tmp_path):
    root = scratch(tmp_path)
    (root / "doc" / "design_review.rst").unlink()
    with pytest.raises(BuildError, match="design_review.rst: file not found"):
        pending.problems(root)


def test_garbled_configuration_raises(tmp_path):
    root = scratch(tmp_path)
    append(root, "signoff/ember_keep.toml", "[library\n")
    with pytest.raises(BuildError, match="ember_keep.toml"):
        pending.problems(root)


# FILE FORM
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
