import shutil
from pathlib import Path

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.cells import ALL
from emberkeep.checks.wells import (ACTIV, BOUNDARY, GATPOLY, NWELL, PSD, box_um, check_gds, main, read_cell,
                                    require_wells, um)
from emberkeep.tech import rule_nm, template

from conftest import build_once

T = template()
HALF = T.strip_width // 2
RIM = T.psd_rim
REACH = HALF + RIM
ENCLOSURE = rule_nm("pSD_c")
END_CAP = rule_nm("Gat_c")
SITES = 5
WIDTH = T.width(SITES)
LOW, HIGH = T.psd_pmos_bottom
GATE_EDGE = T.first_gate_from_edge

# Moves the PMOS Activ so that its pSD_c bound and the window's upper limit part
SHIFT = 40


def built_gds() -> Path:
    return build_once() / "gds"


# SYNTHETIC CELLS
def ring(outer, hole=None) -> list[tuple[int, int, int, int]]:
    """Four boxes that merge to one ring, or the outer box alone."""
    if hole is None:
        return [outer]
    left, bottom, right, top = outer
    hole_left, hole_bottom, hole_right, hole_top = hole
    return [(left, bottom, right, hole_bottom), (left, hole_top, right, top),
            (left, hole_bottom, hole_left, hole_top), (hole_right, hole_bottom, right, hole_top)]


def ptap_ring(width: int, grow: int = 0):
    outer = (-HALF - grow, -HALF - grow, width + HALF + grow, T.ptap_middle[1] + grow)
    hole = (HALF + grow, HALF + grow, width - HALF - grow, T.ptap_middle[0] - grow)
    return outer, hole


def ntap_ring(width: int):
    outer = (-HALF, T.ntap_middle[0], width + HALF, T.height + HALF)
    hole = (HALF, T.ntap_middle[1], width - HALF, T.height - HALF)
    return outer, hole


def pmos_activ(width: int, bottom: int = T.pmos_band[0]) -> tuple[int, int, int, int]:
    return (GATE_EDGE, bottom, width - GATE_EDGE, T.pmos_band[1])


def cell_activ(width: int, pmos_bottom: int = T.pmos_band[0]) -> list[tuple[int, int, int, int]]:
    nmos = (GATE_EDGE, T.nmos_band[0], width - GATE_EDGE, T.nmos_band[1])
    return ring(*ptap_ring(width)) + ring(*ntap_ring(width)) + [nmos, pmos_activ(width, pmos_bottom)]


def cell_poly(width: int) -> list[tuple[int, int, int, int]]:
    gate = width // 2 - T.gate_length // 2
    return [(gate, low - END_CAP, gate + T.gate_length, high + END_CAP) for low, high in (T.nmos_band, T.pmos_band)]


def pmos_psd(width: int = WIDTH, left: int = REACH, bottom: int = LOW, right: int | None = None,
             top: int = T.psd_pmos_top) -> tuple[int, int, int, int]:
    return (left, bottom, width - REACH if right is None else right, top)


def cell_psd(width: int = WIDTH, **edges) -> list[tuple[int, int, int, int]]:
    return ring(*ptap_ring(width, RIM)) + [pmos_psd(width, **edges)]


def write_cell(path: Path, name: str = "ek_case", sites: int = SITES, nwell=None, psd=None,
               boundary: bool | tuple[int, int, int, int] = True, activ=None, poly=None) -> Path:
    """A cell of the row template with one NMOS and one PMOS device, in nanometres."""
    width = T.width(sites)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        outline = (0, 0, width, T.height) if boundary is True else boundary
        top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(*outline))
    layers = {
        NWELL: [(-T.nwell_overhang, T.nwell_bottom, width + T.nwell_overhang, T.nwell_top)] if nwell is None else nwell,
        ACTIV: cell_activ(width) if activ is None else activ,
        GATPOLY: cell_poly(width) if poly is None else poly,
        PSD: cell_psd(width) if psd is None else psd,
    }
    for layer, boxes in layers.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def piece(box) -> str:
    return f"pSD (14/0) piece {box_um(db.Box(*box))}"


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


def edited_inverter(folder: Path, edit) -> Path:
    """A copy of the built ek_inv_2 with its merged pSD passed through one edit."""
    name = "ek_inv_2"
    path = folder / f"{name}.gds"
    shutil.copy(built_gds() / f"{name}.gds", path)
    width = read_cell(path, name).width
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(name).shapes(layout.find_layer(*PSD))
    psd = edit(db.Region(shapes).merged(), width)
    shapes.clear()
    shapes.insert(psd)
    layout.write(str(path))
    return path


def below_nwell() -> db.Region:
    return db.Region(db.Box(-T.height, -T.height, 10 * T.height, T.nwell_bottom))


@pytest.mark.tools
def test_built_cell_with_lowered_pmos_psd_fails(tmp_path):
    path = edited_inverter(tmp_path, lambda psd, width: psd.interacting(below_nwell())
                           + psd.not_interacting(below_nwell()).moved(0, -25))
    problems = check_gds(path)
    assert len(problems) == 2
    assert "bottom edge at y=3.195, outside the PMOS window" in problems[0]
    assert problems[1].endswith("within 0.180 um of PMOS Activ uncovered")


@pytest.mark.tools
def test_built_cell_without_psd_fails(tmp_path):
    problems = check_gds(edited_inverter(tmp_path, lambda psd, width: db.Region()))
    assert len(problems) == 2
    assert problems[0].startswith("no pSD (14/0) tie ring")
    assert problems[1].startswith("PMOS Activ (1/0)") and problems[1].endswith("no pSD (14/0) piece of its own")


@pytest.mark.tools
def test_built_cell_without_pmos_psd_fails(tmp_path):
    problems = check_gds(edited_inverter(tmp_path, lambda psd, width: psd.interacting(below_nwell())))
    assert len(problems) == 1
    assert problems[0].startswith("PMOS Activ (1/0)") and problems[0].endswith("no pSD (14/0) piece of its own")


@pytest.mark.tools
def test_built_cell_with_psd_over_nmos_band_fails(tmp_path):
    path = edited_inverter(tmp_path, lambda psd, width: psd + db.Region(db.Box(0, T.nmos_band[0], width,
                                                                                T.nmos_band[1])))
    problems = check_gds(path)
    assert any(": over NMOS Activ (1/0)" in problem for problem in problems)
    assert any("hole(s), the tie ring has 1" in problem for problem in problems)


# CLEAN CASES
def test_clean_case_passes(tmp_path):
    assert check_gds(write_cell(tmp_path / "ek_case.gds")) == []


def test_width_comes_from_boundary(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", sites=6)
    assert check_gds(path) == []
    with pytest.raises(BuildError, match="is 6 sites, not 5"):
        check_gds(path, sites=5)


# INNER RESERVED COLUMNS
# A 16-site cell with the vertical strips of column 12, and one NMOS and one
# PMOS device in each ring.
WIDE = 16


def wide_cell(path: Path, psd_edges: tuple[int, int] | None = None, inner_psd_hole: bool = True) -> Path:
    """psd_edges moves the inner edges of the two PMOS pSD pieces that face the column-12 strip."""
    width = T.width(WIDE)
    centres = T.vertical_strips(WIDE)
    ptap = [(0, -HALF, width, HALF), (0, T.ptap_middle[0], width, T.ptap_middle[1])]
    ntap = [(0, T.height - HALF, width, T.height + HALF), (0, T.ntap_middle[0], width, T.ntap_middle[1])]
    ptap += [(centre - HALF, -HALF, centre + HALF, T.ptap_middle[1]) for centre in centres]
    ntap += [(centre - HALF, T.ntap_middle[0], centre + HALF, T.height + HALF) for centre in centres]
    activ, poly, psd = ptap + ntap, [], []
    kept = [box for box in ptap if inner_psd_hole or box[0] + HALF not in centres[1:-1]]
    psd += [(x1 - RIM, y1 - RIM, x2 + RIM, y2 + RIM) for x1, y1, x2, y2 in kept]
    inner = psd_edges or (centres[1] - REACH, centres[1] + REACH)
    for index, (left, right) in enumerate(zip(centres, centres[1:])):
        for low, high in (T.nmos_band, T.pmos_band):
            activ.append((left + GATE_EDGE, low, right - GATE_EDGE, high))
            middle = (left + right) // 2
            poly.append((middle, low - END_CAP, middle + T.gate_length, high + END_CAP))
        psd.append((left + REACH if index == 0 else inner[1], LOW,
                    right - REACH if index == len(centres) - 2 else inner[0], T.psd_pmos_top))
    return write_cell(path, sites=WIDE, activ=activ, poly=poly, psd=psd)


def test_clean_wide_case_passes(tmp_path):
    assert check_gds(wide_cell(tmp_path / "ek_case.gds")) == []


def test_tie_ring_without_the_inner_strip_fails(tmp_path):
    problems = check_gds(wide_cell(tmp_path / "ek_case.gds", inner_psd_hole=False))
    assert len(problems) == 1
    assert problems[0].endswith("1 hole(s), the tie ring has 2")


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("step, fails", [(5, True), (0, False)])
def test_psd_reaching_an_inner_ntap_strip(tmp_path, side, step, fails):
    centre = T.vertical_strips(WIDE)[1]
    edges = [centre - REACH, centre + REACH]
    edges[side] += step if side == 0 else -step
    problems = check_gds(wide_cell(tmp_path / "ek_case.gds", psd_edges=tuple(edges)))
    if fails:
        assert len(problems) == 1
        assert problems[0].endswith(f"within 0.030 um of the inner ntap strip at x={um(centre)} (keep out of "
                                    f"{um(centre - REACH)}..{um(centre + REACH)})")
    else:
        assert problems == []


# PMOS WINDOW
# Each bound 0.005 um past its limit and 0.005 um inside it
INNER_LEFT = GATE_EDGE - ENCLOSURE
INNER_RIGHT = WIDTH - GATE_EDGE + ENCLOSURE
INNER_TOP = T.pmos_band[1] + ENCLOSURE
BAND = T.pmos_band[0]


@pytest.mark.parametrize("edge, value, activ_bottom, problem", [
    ("left", REACH - 5, BAND, "within"),
    ("left", REACH + 5, BAND, None),
    ("left", INNER_LEFT + 5, BAND, "inside"),
    ("left", INNER_LEFT - 5, BAND, None),
    ("right", WIDTH - REACH + 5, BAND, "within"),
    ("right", WIDTH - REACH - 5, BAND, None),
    ("right", INNER_RIGHT - 5, BAND, "inside"),
    ("right", INNER_RIGHT + 5, BAND, None),
    ("bottom", LOW - 5, BAND, "outside the PMOS window"),
    ("bottom", LOW + 5, BAND, None),
    ("bottom", HIGH + 5, BAND + SHIFT, "outside the PMOS window"),
    ("bottom", HIGH - 5, BAND + SHIFT, None),
    ("bottom", BAND - SHIFT - ENCLOSURE + 5, BAND - SHIFT, "inside"),
    ("bottom", BAND - SHIFT - ENCLOSURE - 5, BAND - SHIFT, None),
    ("top", T.psd_pmos_top + 5, BAND, "above"),
    ("top", T.psd_pmos_top - 5, BAND, None),
    ("top", INNER_TOP - 5, BAND, "inside"),
    ("top", INNER_TOP + 5, BAND, None),
])
def test_pmos_psd_limits(tmp_path, edge, value, activ_bottom, problem):
    path = write_cell(tmp_path / "ek_case.gds", psd=cell_psd(**{edge: value}),
                      activ=cell_activ(WIDTH, activ_bottom))
    problems = check_gds(path)
    if problem is None:
        assert problems == []
    else:
        axis = "x" if edge in ("left", "right") else "y"
        assert len(problems) == 1
        assert problems[0].startswith(f"{piece(pmos_psd(**{edge: value}))}: {edge} edge at {axis}={um(value)}, "
                                      f"{problem}")


def test_psd_between_nwell_edge_and_pmos_window_fails(tmp_path):
    stray = (1000, 2600, 1400, 2700)
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=cell_psd() + [stray]))
    assert problems == [f"{piece(stray)}: bottom edge at y=2.600, outside the PMOS window 3.200..3.340",
                        f"{piece(stray)}: over no PMOS device"]


def test_psd_reaching_edge_ntap_strip_fails(tmp_path):
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=cell_psd(left=HALF + 20)))
    assert len(problems) == 1
    assert "left edge at x=0.170" in problems[0]


def test_psd_notch_over_pmos_enclosure_fails(tmp_path):
    box = pmos_psd()
    notch = (REACH, 4000, GATE_EDGE - ENCLOSURE + 20, 4200)
    psd = ring(*ptap_ring(WIDTH, RIM)) + [(box[0], box[1], box[2], notch[1]), (box[0], notch[3], box[2], box[3]),
                                          (notch[2], notch[1], box[2], notch[3])]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=psd))
    assert problems == [f"{piece(box)}: leaves 0.300 4.000 0.320 4.200 within 0.180 um of PMOS Activ uncovered"]


def test_pmos_without_psd_fails(tmp_path):
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=ring(*ptap_ring(WIDTH, RIM))))
    assert problems == [f"PMOS Activ (1/0) {box_um(db.Box(*pmos_activ(WIDTH)))}: no pSD (14/0) piece of its own"]


def test_psd_over_ntap_strip_fails(tmp_path):
    stray = (1000, T.ntap_middle[0], 1400, T.ntap_middle[1])
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=cell_psd() + [stray]))
    assert problems == [f"{piece(stray)}: bottom edge at y=2.780, outside the PMOS window 3.200..3.340",
                        f"{piece(stray)}: over no PMOS device",
                        f"{piece(stray)}: over the ntap strips at 1.000 2.780 1.400 3.080"]


# TIE RING
OUTER, HOLE = ptap_ring(WIDTH, RIM)
EDGES = ("left", "bottom", "right", "top")


@pytest.mark.parametrize("part", ["outer", "hole"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("step", [-5, 5])
def test_tie_ring_edge_is_exact(tmp_path, part, edge, step):
    outer, hole = list(OUTER), list(HOLE)
    moved = outer if part == "outer" else hole
    index = EDGES.index(edge)
    moved[index] += step
    psd = ring(tuple(outer), tuple(hole)) + [pmos_psd()]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=psd))
    kind = "" if part == "outer" else "hole "
    axis = "x" if edge in ("left", "right") else "y"
    wanted = (OUTER if part == "outer" else HOLE)[index]
    assert problems == [f"{piece(outer)}: {kind}{edge} edge at {axis}={um(moved[index])}, "
                        f"ptap strip rim {um(wanted)}"]


def test_tie_psd_across_nwell_edge_fails(tmp_path):
    outer = (OUTER[0], OUTER[1], OUTER[2], T.nwell_bottom + 60)
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=ring(outer, HOLE) + [pmos_psd()]))
    assert problems == [f"{piece(outer)}: top edge at y=2.600, ptap strip rim 2.330"]


def test_tie_ring_without_hole_fails(tmp_path):
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=[OUTER, pmos_psd()]))
    nmos = box_um(db.Box(GATE_EDGE, T.nmos_band[0], WIDTH - GATE_EDGE, T.nmos_band[1]))
    assert problems == [f"{piece(OUTER)}: 0 hole(s), the tie ring has 1",
                        f"{piece(OUTER)}: over NMOS Activ (1/0) {nmos}"]


def test_tie_ring_bump_into_hole_fails(tmp_path):
    bump = (1000, HOLE[3] - 100, 1200, HOLE[3])
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=cell_psd() + [bump]))
    assert problems == [f"{piece(OUTER)}: not the ptap strips grown by 0.030 um, off over {box_um(db.Box(*bump))}"]


def test_missing_tie_ring_fails(tmp_path):
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=[pmos_psd()]))
    assert problems == [f"no pSD (14/0) tie ring, the ptap strips grown by 0.030 um cover {box_um(db.Box(*OUTER))}"]


def test_psd_over_nmos_fails(tmp_path):
    stray = (GATE_EDGE, T.nmos_band[0], GATE_EDGE + 200, T.nmos_band[1])
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", psd=cell_psd() + [stray]))
    assert problems == [f"{piece(stray)}: bottom edge at y=0.480, outside the PMOS window 3.200..3.340",
                        f"{piece(stray)}: over no PMOS device",
                        f"{piece(stray)}: over NMOS Activ (1/0) {box_um(db.Box(*stray))}"]


# ONE SITE
def one_site(path: Path, psd) -> Path:
    width = T.width(1)
    activ = [(-HALF, -HALF, width + HALF, T.ptap_middle[1]), (-HALF, T.ntap_middle[0], width + HALF, T.height + HALF)]
    return write_cell(path, sites=1, activ=activ, poly=[], psd=psd)


def test_one_site_solid_tie_piece_passes(tmp_path):
    outer = ptap_ring(T.width(1), RIM)[0]
    assert check_gds(one_site(tmp_path / "ek_case.gds", [outer])) == []


def test_one_site_tie_piece_with_hole_fails(tmp_path):
    outer, hole = ptap_ring(T.width(1), RIM)
    problems = check_gds(one_site(tmp_path / "ek_case.gds", ring(outer, hole)))
    assert problems == [f"{piece(outer)}: 1 hole(s), the tie ring has 0"]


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
    nwell = [(-390, 2540, 250, 6270), (400, 2540, 2790, 6270)]
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", nwell=nwell))
    assert problems == ["NWell (31/0) is 2 piece(s) covering -0.390 2.540 2.790 6.270, not one rectangle"]


def test_raising_check_names_cell_layer_and_edge(tmp_path):
    path = write_cell(tmp_path / "ek_case.gds", psd=cell_psd(bottom=LOW - 5))
    with pytest.raises(BuildError, match=r"^ek_case: pSD \(14/0\) .*bottom edge at y=3\.195"):
        require_wells(path)


# UNUSABLE INPUT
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


@pytest.mark.parametrize("outline, problem", [
    ((0, 0, WIDTH, T.height - 5), "not one rectangle from 0 0 to W"),
    ((0, 0, WIDTH + 5, T.height), "is not a whole number of"),
])
def test_unusable_boundary_raises(tmp_path, outline, problem):
    path = write_cell(tmp_path / "ek_case.gds", boundary=outline)
    with pytest.raises(BuildError, match=problem):
        check_gds(path)


def test_command_line_fails_on_any_problem(tmp_path, capsys):
    good = write_cell(tmp_path / "ek_case.gds")
    bad = write_cell(tmp_path / "ek_bad.gds", name="ek_bad", psd=cell_psd(top=T.psd_pmos_top + 5))
    assert main([str(good), str(bad), str(tmp_path / "ek_gone.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "ek_case: ok"
    assert lines[1].startswith("ek_bad: pSD (14/0)")
    assert lines[2].startswith("error: ek_gone:")
