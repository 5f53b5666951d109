import shutil
from pathlib import Path

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.cells import ALL
from emberkeep.checks.ties import (ACTIV, CONT, METAL1, METAL1_TEXT, check_gds, main, require_ties, strip_contacts,
                                  tie_diffusion)
from emberkeep.tech import template
from emberkeep.checks.wells import PSD, read_cell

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
def test_middle_strips_are_contacted_in_column_0_only(name):
    t = template()
    gds = read_cell(built_gds() / f"{name}.gds", name)
    for span, in_nwell in ((t.ptap_middle, False), (t.ntap_middle, True)):
        contacts = strip_contacts(gds, *span, in_nwell=in_nwell)
        assert [box.center().x for box in contacts] == [PTAP_CONTACT[0]]


@pytest.mark.tools
@pytest.mark.parametrize("name", CELLS)
def test_rail_strips_are_contacted_in_every_site(name):
    t = template()
    gds = read_cell(built_gds() / f"{name}.gds", name)
    centres = [site * t.site_width + t.site_width // 2 for site in range(gds.sites)]
    for y, in_nwell in ((0, False), (t.height, True)):
        contacts = strip_contacts(gds, y - t.strip_width // 2, y + t.strip_width // 2, in_nwell=in_nwell)
        assert [box.center().x for box in contacts] == centres


@pytest.mark.tools
@pytest.mark.parametrize("name, columns", [("ek_strip_48", [12, 24, 36]), ("ek_strip_16", [12]),
                                           ("ek_strip_25", [12]), ("ek_strip_26", [12]),
                                           ("ek_dor4_fdst_1", [])])
def test_inner_columns_carry_strips(name, columns):
    t = template()
    gds = read_cell(built_gds() / f"{name}.gds", name)
    assert t.strip_columns(gds.sites) == columns
    half = t.strip_width // 2
    for column in t.reserved_columns(gds.sites)[1:]:
        centre = column * t.site_width + t.site_width // 2
        left, right = centre - half, min(centre + half, gds.width - half)
        gaps = {False: db.Box(left, half, right, t.ptap_middle[0]),
                True: db.Box(left, t.ntap_middle[1], right, t.height - half)}
        for in_nwell, box in gaps.items():
            if column in columns:
                assert (tie_diffusion(gds, in_nwell) & db.Region(box)).area() == box.area()
            else:
                # In a cell's last two sites the right edge strip serves the column.
                assert (gds.region(ACTIV) & db.Region(box)).is_empty()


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


# VERTICAL STRIPS
# Column 24 of ek_strip_48 is centred on x = 11.76 um.
PTAP_WINDOW = "11.610 -0.150 11.910 2.300"
NTAP_WINDOW = "11.610 2.780 11.910 6.030"


def painted_copy(name: str, folder: Path, layer: tuple[int, int], box: tuple[int, int, int, int]) -> Path:
    """A copy of a built cell with one box added on one layer."""
    path = folder / f"{name}.gds"
    shutil.copy(built_gds() / f"{name}.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(name).shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.mark.tools
@pytest.mark.parametrize("cut, problem", [
    ((11610, 1000, 11910, 1005), f"no ptap strip in reserved column 24 over {PTAP_WINDOW}"),
    ((11905, 1000, 11910, 1005), f"no ptap strip in reserved column 24 over {PTAP_WINDOW}"),
    ((11610, 4000, 11910, 4005), f"no ntap strip in reserved column 24 over {NTAP_WINDOW}"),
    ((11610, 4000, 11615, 6030), f"no ntap strip in reserved column 24 over {NTAP_WINDOW}"),
])
def test_vertical_strip_cut_by_one_grid_step_fails(tmp_path, cut, problem):
    assert check_gds(edited_copy("ek_strip_48", tmp_path, ACTIV, cut)) == [problem]


@pytest.mark.tools
@pytest.mark.parametrize("cut", [(11910, 2000, 11915, 2300), (11600, 2780, 11605, 3080)])
def test_cut_beside_a_vertical_strip_leaves_it_whole(tmp_path, cut):
    assert check_gds(edited_copy("ek_strip_48", tmp_path, ACTIV, cut)) == []


@pytest.mark.tools
def test_vertical_ptap_strip_without_psd_fails(tmp_path):
    path = edited_copy("ek_strip_48", tmp_path, PSD, (11580, 500, 11940, 1500))
    assert check_gds(path) == [f"no ptap strip in reserved column 24 over {PTAP_WINDOW}"]


@pytest.mark.tools
def test_vertical_ntap_strip_under_psd_fails(tmp_path):
    path = painted_copy("ek_strip_48", tmp_path, PSD, (11580, 4000, 11940, 4500))
    assert check_gds(path) == [f"no ntap strip in reserved column 24 over {NTAP_WINDOW}"]


@pytest.mark.tools
def test_unstrapped_contact_in_an_inner_column_fails(tmp_path):
    path = painted_copy("ek_strip_16", tmp_path, CONT, (5920, 2070, 6080, 2230))
    assert check_gds(path) == ["ptap contact at x=6.000 y=2.150 is not joined to the VSS rail in Metal1"]


# RAIL STRIP CONTACTS
@pytest.mark.tools
@pytest.mark.parametrize("rail, y", [("VSS", 0), ("VDD", 5880)])
@pytest.mark.parametrize("site", [0, 3, 15])
def test_missing_rail_strip_contact_fails(tmp_path, rail, y, site):
    left = site * 480
    path = edited_copy("ek_strip_16", tmp_path, CONT, (left + 160, y - 80, left + 320, y + 80))
    assert check_gds(path) == [f"no contact on the {rail} rail strip in site {site} "
                               f"(x {left / 1000:.3f}..{(left + 480) / 1000:.3f})"]


@pytest.mark.tools
@pytest.mark.parametrize("rail, y", [("VSS", 0), ("VDD", 5880)])
def test_rail_strip_contact_off_its_rail_fails(tmp_path, rail, y):
    path = edited_copy("ek_strip_16", tmp_path, METAL1, (1590, y - 90, 1770, y + 90))
    assert check_gds(path) == [f"{rail} rail strip contact at x=1.680 y={y / 1000:.3f} "
                               f"is not joined to the {rail} rail in Metal1"]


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
