import shutil
from pathlib import Path

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.cells import ALL
from emberkeep.checks.ties import ACTIV, CONT, METAL1, METAL1_TEXT, check_gds, main, require_ties, strip_contacts
from emberkeep.tech import template
from emberkeep.checks.wells import read_cell

from test_wells import built_gds

CELLS = sorted(ALL)

# Middle-strip contacts and rail contacts of reserved column 0, in nanometres
PTAP_CONTACT = (240, 2150)
NTAP_CONTACT = (240, 2930)
VSS_CONTACT = (240, 0)
VDD_CONTACT = (240, 5880)
PTAP_UNJOINED = "ptap contact at x=0.240 y=2.150 is not joined to the VSS rail in Metal1"
NTAP_UNJOINED = "ntap contact at x=0.240 y=2.930 is not joined to the VDD rail in Metal1"


def edited_copy(name: str, folder: Path, layer: tuple[int, int], cut: tuple[int, int, int, int]) -> Path:
    """A copy of a built cell with one window cleared on one layer."""
    path = folder / f"{name}.gds"
    shutil.copy(built_gds() / f"{name}.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(name).shapes(layout.find_layer(*layer))
    kept = db.Region(shapes) - db.Region(db.Box(*cut))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(path))
    return path


def joined_through_activ(path: Path, name: str, pad: tuple[int, int], rail: tuple[int, int]) -> bool:
    """True if one Activ piece holds both points, the path that the check must ignore."""
    gds = read_cell(path, name)
    piece = gds.region(ACTIV).merged().interacting(db.Region(db.Box(pad[0] - 1, pad[1] - 1, pad[0] + 1, pad[1] + 1)))
    return piece.interacting(db.Region(db.Box(rail[0] - 1, rail[1] - 1, rail[0] + 1, rail[1] + 1))).count() == 1


# BUILT CELLS
@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(name):
    path = built_gds() / f"{name}.gds"
    assert check_gds(path, name) == []
    require_ties(path, name)


@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_every_reserved_column_is_contacted(name):
    t = template()
    gds = read_cell(built_gds() / f"{name}.gds", name)
    columns = len(t.contact_columns(gds.sites))
    assert len(strip_contacts(gds, *t.ptap_middle, in_nwell=False)) == columns
    assert len(strip_contacts(gds, *t.ntap_middle, in_nwell=True)) == columns


@pytest.mark.tools
def test_command_line_on_built_cells(capsys):
    paths = sorted(str(path) for path in built_gds().glob("*.gds"))
    assert main(paths) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(paths)
    assert all(line.endswith(": ok") for line in lines)


# CUT STRAPS
@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_cut_ptap_strap_fails(tmp_path, name):
    path = edited_copy(name, tmp_path, METAL1, (90, 300, 390, 1900))
    assert check_gds(path) == [PTAP_UNJOINED]


@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_cut_ntap_strap_fails(tmp_path, name):
    path = edited_copy(name, tmp_path, METAL1, (90, 3300, 390, 5400))
    assert check_gds(path) == [NTAP_UNJOINED]


@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_ptap_pad_joined_only_through_activ_fails(tmp_path, name):
    path = edited_copy(name, tmp_path, METAL1, (90, 220, 390, 2000))
    assert joined_through_activ(path, name, PTAP_CONTACT, VSS_CONTACT)
    assert check_gds(path) == [PTAP_UNJOINED]


@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_ntap_pad_joined_only_through_activ_fails(tmp_path, name):
    path = edited_copy(name, tmp_path, METAL1, (90, 3080, 390, 5660))
    assert joined_through_activ(path, name, NTAP_CONTACT, VDD_CONTACT)
    assert check_gds(path) == [NTAP_UNJOINED]


@pytest.mark.tools
def test_missing_middle_contact_fails(tmp_path):
    path = edited_copy("ek_strip_16", tmp_path, CONT, (0, 2000, 480, 2300))
    assert check_gds(path) == ["no contact on the middle ptap strip in reserved column 0 (x 0.000..0.480)"]


@pytest.mark.tools
def test_raising_check_names_cell_and_contact(tmp_path):
    path = edited_copy("ek_inv_2", tmp_path, METAL1, (90, 300, 390, 1900))
    with pytest.raises(BuildError, match=r"^ek_inv_2: ptap contact at x=0\.240 y=2\.150"):
        require_ties(path)


@pytest.mark.tools
def test_command_line_fails_on_cut_strap(tmp_path, capsys):
    path = edited_copy("ek_tap_1", tmp_path, METAL1, (90, 3300, 390, 5400))
    assert main([str(path)]) == 1
    assert capsys.readouterr().out == f"ek_tap_1: {NTAP_UNJOINED}\n"


# RAIL LABELS
@pytest.mark.tools
def test_missing_rail_label_fails(tmp_path):
    path = tmp_path / "ek_strip_2.gds"
    shutil.copy(built_gds() / "ek_strip_2.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    texts = layout.cell("ek_strip_2").shapes(layout.find_layer(*METAL1_TEXT))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text_string == "VSS":
            texts.erase(shape)
    layout.write(str(path))
    assert check_gds(path) == ["no VSS label on Metal1 text (8/25)"]
