import shutil
from pathlib import Path

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.cells import ALL
from emberkeep.checks.wells import BOUNDARY, NWELL, PSD, check_gds, main, require_wells

from conftest import build_once

ROOT = Path(__file__).resolve().parents[1]
SITE = 480
HEIGHT = 5880


def built_gds() -> Path:
    return build_once() / "gds"


def write_cell(path: Path, name: str = "ek_case", sites: int = 5, nwell=None, psd=None,
               boundary: bool = True) -> Path:
    """A cell of the row template with one PMOS pSD piece, in nanometres."""
    width = sites * SITE
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, HEIGHT))
    if nwell is None:
        nwell = [(-390, 2540, width + 390, 6270)]
    if psd is None:
        psd = [(-180, -180, width + 180, 2330), (360, 3220, 2040, 4940)]
    for box in nwell:
        top.shapes(layout.layer(*NWELL)).insert(db.Box(*box))
    for box in psd:
        top.shapes(layout.layer(*PSD)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def tie_and_pmos(bottom: int = 3220, top: int = 4940) -> list[tuple[int, int, int, int]]:
    return [(-180, -180, 2580, 2330), (360, bottom, 2040, top)]


# BUILT CELLS
@pytest.mark.tools
@pytest.mark.parametrize("name", sorted(ALL))
def test_built_cell_passes(name):
    path = built_gds() / f"{name}.gds"
    assert check_gds(path, name) == []
    require_wells(path, name)


@pytest.mark.tools
def test_command_line_on_built_cells(capsys):
    paths = sorted(str(path) for path in built_gds().glob("*.gds"))
    assert main(paths) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(paths)
    assert all(line.endswith(": ok") for line in lines)


# PMOS WINDOW
def test_clean_case_passes(tmp_path):
    assert check_gds(write_cell(tmp_path / "ek_case.gds")) == []


@pytest.mark.parametrize("bottom, top, problem", [
    (3195, 4940, "bottom edge at y=3.195"),
    (3200, 4940, None),
    (3345, 4940, "bottom edge at y=3.345"),
    (3340, 4940, None),
    (3220, 5705, "top edge at y=5.705"),
    (3220, 5700, None),
])
def test_pmos_window_limits(tmp_path, bottom, top, problem):
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=tie_and_pmos(bottom, top)))
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].startswith("pSD (14/0) piece")
        assert problem in problems[0]


def test_psd_between_nwell_edge_and_pmos_window_fails(tmp_path):
    psd = tie_and_pmos() + [(1000, 2600, 1400, 2800)]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=psd))
    assert len(problems) == 1
    assert "bottom edge at y=2.600, outside the PMOS window 3.200..3.340" in problems[0]


def test_psd_reaching_edge_ntap_strip_fails(tmp_path):
    psd = [(-180, -180, 2580, 2330), (170, 3220, 2040, 4940)]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=psd))
    assert len(problems) == 1
    assert "left edge at x=0.170" in problems[0]


# TIE STRIPS
@pytest.mark.parametrize("box, problem", [
    ((-180, -180, 2580, 2335), "top edge at y=2.335"),
    ((-180, -185, 2580, 2330), "bottom edge at y=-0.185"),
    ((-185, -180, 2580, 2330), "left edge at x=-0.185"),
])
def test_tie_strip_rim_limits(tmp_path, box, problem):
    psd = [box, (360, 3220, 2040, 4940)]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=psd))
    assert len(problems) == 1
    assert problem in problems[0]


def test_tie_psd_across_nwell_edge_fails(tmp_path):
    psd = [(-180, -180, 2580, 2600)]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=psd))
    assert problems == ["pSD (14/0) piece -0.180 -0.180 2.580 2.600: top edge at y=2.600, "
                        "above the middle ptap strip rim 2.330"]


# NWELL
@pytest.mark.parametrize("box, problem", [
    ((-385, 2540, 2790, 6270), "NWell (31/0) left edge at x=-0.385, template -0.390"),
    ((-390, 2540, 2785, 6270), "NWell (31/0) right edge at x=2.785, template 2.790"),
    ((-390, 2545, 2790, 6270), "NWell (31/0) bottom edge at y=2.545, template 2.540"),
    ((-390, 2540, 2790, 6265), "NWell (31/0) top edge at y=6.265, template 6.270"),
])
def test_nwell_short_by_one_grid_fails(tmp_path, box, problem):
    assert check_gds(write_cell(tmp_path / "ek_case.gds", nwell=[box])) == [problem]


def test_nwell_in_two_pieces_fails(tmp_path):
    nwell = [(-390, 2540, 1000, 6270), (1400, 2540, 2790, 6270)]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", nwell=nwell))
    assert problems == ["NWell (31/0) is 2 piece(s) covering -0.390 2.540 2.790 6.270, not one rectangle"]


def test_raising_check_names_cell_layer_and_edge(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", psd=tie_and_pmos(3195))
    with pytest.raises(BuildError, match=r"^ek_case: pSD \(14/0\) .*bottom edge at y=3\.195"):
        require_wells(path)


def test_width_comes_from_boundary(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", sites=6)
    assert check_gds(path) == []
    with pytest.raises(BuildError, match="is 6 sites, not 5"):
        check_gds(path, sites=5)


# UNUSABLE INPUT
def test_missing_file_raises(tmp_path):
    with pytest.raises(BuildError, match="file not found"):
        check_gds(tmp_path / "ek_case.gds")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "ek_case.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 40)
    with pytest.raises(BuildError, match="not a readable GDS"):
        check_gds(path)


def test_truncated_file_raises(tmp_path):
    source = write_cell(tmp_path / "whole.gds", name="ek_case")
    path = tmp_path / "ek_case.gds"
    path.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    with pytest.raises(BuildError, match="not a readable GDS"):
        check_gds(path)


def test_other_top_cell_raises(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", name="ek_other")
    with pytest.raises(BuildError, match="has no cell ek_case"):
        check_gds(path)


def test_missing_nwell_raises(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", nwell=[])
    with pytest.raises(BuildError, match=r"no NWell \(31/0\)"):
        check_gds(path)


def test_missing_boundary_raises(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", boundary=False)
    with pytest.raises(BuildError, match=r"no prBoundary \(189/4\)"):
        check_gds(path)


def test_command_line_fails_on_any_problem(tmp_path, capsys):
    good = write_cell(tmp_path / "ek_case.gds")
    bad = write_cell(tmp_path / "ek_bad.gds", name="ek_bad", psd=tie_and_pmos(top=5705))
    assert main([str(good), str(bad), str(tmp_path / "ek_gone.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "ek_case: ok"
    assert lines[1].startswith("ek_bad: pSD (14/0)")
    assert lines[2].startswith("error: ek_gone:")


@pytest.mark.tools
def test_built_cell_with_lowered_pmos_psd_fails(tmp_path):
    name = "ek_inv_2"
    path = tmp_path / f"{name}.gds"
    shutil.copy(built_gds() / f"{name}.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(name).shapes(layout.find_layer(*PSD))
    psd = db.Region(shapes).merged()
    below_nwell = db.Region(db.Box(-1000, -1000, 100000, 2540))
    lowered = psd.interacting(below_nwell) + psd.not_interacting(below_nwell).moved(0, -25)
    shapes.clear()
    shapes.insert(lowered)
    layout.write(str(path))
    problems = check_gds(path)
    assert len(problems) == 1
    assert "bottom edge at y=3.195" in problems[0]
