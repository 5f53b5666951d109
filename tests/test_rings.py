import shutil
from pathlib import Path

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.cells import ALL
from emberkeep.checks.rings import GATPOLY, RINGS, check_gds, main, require_rings
from emberkeep.checks.ties import ACTIV
from emberkeep.checks.wells import NWELL, PSD, box_um, um
from emberkeep.tech import GRID_NM, template

from conftest import build_once

BOUNDARY = (189, 4)
SITES = 5
SIDES = ("left", "right", "bottom", "top")


def built_gds() -> Path:
    return build_once() / "gds"


# BUILT CELL COPIES
def edited_copy(name: str, folder: Path, window: db.Box, cut: tuple = (), paint: tuple = ()) -> Path:
    """A copy of a built cell with one window cleared on some layers and filled on others."""
    path = folder / f"{name}.gds"
    shutil.copy(built_gds() / f"{name}.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    for layer in cut:
        shapes = cell.shapes(layout.find_layer(*layer))
        kept = db.Region(shapes) - db.Region(window)
        shapes.clear()
        shapes.insert(kept)
    for layer in paint:
        cell.shapes(layout.layer(*layer)).insert(window)
    layout.write(str(path))
    return path


def left_edge_strip(low: int, high: int, reach: int) -> db.Box:
    """A window across the left edge strip, reaching the given distance either side of the cell edge."""
    return db.Box(-reach, low, reach, high)


# SYNTHETIC CELLS
def ring_strips(sites: int) -> tuple[list[db.Box], list[db.Box]]:
    """Activ of the ptap and ntap strips, as the row frame draws them."""
    t = template()
    width, top, half = t.width(sites), t.height, t.strip_width // 2
    ptap_low, ptap_high = t.ptap_middle
    ntap_low, ntap_high = t.ntap_middle
    if sites == 1:
        return ([db.Box(-half, -half, width + half, ptap_high)],
                [db.Box(-half, ntap_low, width + half, top + half)])
    ptap = [db.Box(0, -half, width, half), db.Box(0, ptap_low, width, ptap_high)]
    ntap = [db.Box(0, top - half, width, top + half), db.Box(0, ntap_low, width, ntap_high)]
    for centre in t.vertical_strips(sites):
        ptap.append(db.Box(centre - half, -half, centre + half, ptap_high))
        ntap.append(db.Box(centre - half, ntap_low, centre + half, top + half))
    return ptap, ntap


def template_nwell(sites: int) -> db.Region:
    t = template()
    return db.Region(db.Box(-t.nwell_overhang, t.nwell_bottom, t.width(sites) + t.nwell_overhang, t.nwell_top))


def gate(device: db.Box) -> db.Box:
    """Gate across the middle of a device's Activ, which is also its channel."""
    middle = device.center().x
    half = template().gate_length // 2
    return db.Box(middle - half, device.bottom, middle + half, device.top)


def write_cell(path: Path, devices: list[tuple[str, db.Box]], sites: int = SITES,
               nwell: db.Region | None = None) -> Path:
    """A cell of the row template with the given devices, in nanometres.

    Each device is its Activ box with a gate across its middle. A PMOS gets
    pSD over its Activ alone, so that one drawn near the ring leaves the ntap
    strip whole.
    """
    t = template()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)

    def draw(layer: tuple[int, int], shape) -> None:
        cell.shapes(layout.layer(*layer)).insert(shape)

    draw(BOUNDARY, db.Box(0, 0, t.width(sites), t.height))
    ptap, ntap = ring_strips(sites)
    for box in ptap:
        draw(ACTIV, box)
        draw(PSD, box.enlarged(t.psd_rim, t.psd_rim))
    for box in ntap:
        draw(ACTIV, box)
    draw(NWELL, template_nwell(sites) if nwell is None else nwell)

    # DEVICES
    for kind, box in devices:
        draw(ACTIV, box)
        draw(GATPOLY, gate(box))
        if kind == "PMOS":
            draw(PSD, box)
    layout.write(str(path))
    return path


def hole(kind: str, sites: int = SITES, piece: int = 0) -> db.Box:
    """Inside of one template ring around one device kind, counted from the left."""
    t = template()
    half = t.strip_width // 2
    centres = t.vertical_strips(sites)
    left, right = centres[piece] + half, centres[piece + 1] - half
    if kind == "NMOS":
        return db.Box(left, half, right, t.ptap_middle[0])
    return db.Box(left, t.ntap_middle[1], right, t.height - half)


def band(kind: str, sites: int, piece: int = 0) -> db.Box:
    """The device band of one kind between the inner edges of two neighbouring vertical strips."""
    t = template()
    low, high = t.nmos_band if kind == "NMOS" else t.pmos_band
    ring = hole(kind, sites, piece)
    return db.Box(ring.left, low, ring.right, high)


def band_device(kind: str, column: int = 2) -> db.Box:
    """One site of device Activ across the band of its kind."""
    t = template()
    low, high = t.nmos_band if kind == "NMOS" else t.pmos_band
    return db.Box(column * t.site_width, low, (column + 1) * t.site_width, high)


def against(box: db.Box, inside: db.Box, side: str, gap: int) -> db.Box:
    """The box moved to one side of another, the given gap inside it (negative: past it)."""
    if side == "left":
        return box.moved(inside.left + gap - box.left, 0)
    if side == "right":
        return box.moved(inside.right - gap - box.right, 0)
    if side == "bottom":
        return box.moved(0, inside.bottom + gap - box.bottom)
    return box.moved(0, inside.top - gap - box.top)


def nwell_enclosure() -> int:
    t = template()
    return t.nwell_overhang - t.strip_width // 2


# BUILT CELLS
@pytest.mark.tools
@pytest.mark.parametrize("name", sorted(ALL))
def test_built_cell_passes(name):
    path = built_gds() / f"{name}.gds"
    assert check_gds(path, name) == []
    require_rings(path, name)


@pytest.mark.tools
def test_command_line_on_built_cells(capsys):
    paths = sorted(built_gds() / f"{name}.gds" for name in ALL)
    assert main([str(path) for path in paths]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{path.stem}: ok" for path in paths]


# OPENED RINGS
@pytest.mark.tools
@pytest.mark.parametrize("kind, band, ring, cut", [
    ("NMOS", "nmos_band", "ptap", (ACTIV, PSD)),
    ("PMOS", "pmos_band", "ntap", (ACTIV,)),
])
def test_left_edge_strip_cut_names_its_ring(tmp_path, kind, band, ring, cut):
    t = template()
    window = left_edge_strip(*getattr(t, band), t.strip_width)
    problems = check_gds(edited_copy("ek_inv_2", tmp_path, window, cut=cut))
    assert problems and problems[0].startswith(f"{kind} band ")
    assert len(problems) == 3
    assert all(problem.startswith(f"{kind} ") and problem.endswith(f"lies in no closed {ring} ring")
               for problem in problems)


@pytest.mark.tools
def test_middle_ptap_strip_cut_fails(tmp_path):
    t = template()
    left = 2 * t.site_width
    window = db.Box(left, t.ptap_middle[0] - t.psd_rim, left + t.strip_width, t.ptap_middle[1] + t.psd_rim)
    problems = check_gds(edited_copy("ek_inv_2", tmp_path, window, cut=(ACTIV, PSD)))
    assert problems and problems[0].startswith("NMOS band ")
    assert all(problem.endswith("lies in no closed ptap ring") for problem in problems)


@pytest.mark.tools
def test_cut_of_one_grid_step_fails(tmp_path):
    t = template()
    low = t.nmos_band[0]
    window = left_edge_strip(low, low + GRID_NM, t.strip_width)
    assert check_gds(built_gds() / "ek_inv_2.gds") == []
    problems = check_gds(edited_copy("ek_inv_2", tmp_path, window, cut=(ACTIV,)))
    assert problems and problems[0].startswith("NMOS band ")


@pytest.mark.tools
@pytest.mark.parametrize("band, reach, cut, paint", [
    ("nmos_band", "strip_width", (PSD,), ()),         # ptap strip without pSD
    ("pmos_band", "strip_width", (), (PSD,)),         # ntap strip under pSD
    ("nmos_band", "strip_width", (), (NWELL,)),       # ptap strip under NWell
    ("pmos_band", "nwell_overhang", (NWELL,), ()),    # ntap strip out of NWell
])
def test_edge_strip_of_the_wrong_tie_fails(tmp_path, band, reach, cut, paint):
    t = template()
    window = left_edge_strip(*getattr(t, band), getattr(t, reach))
    problems = check_gds(edited_copy("ek_inv_2", tmp_path, window, cut=cut, paint=paint))
    assert problems and problems[0].startswith(f"{band[:4].upper()} band ")


@pytest.mark.tools
@pytest.mark.parametrize("strip", ["ptap_middle", "ntap_middle"])
def test_gate_across_middle_strip_is_no_device(tmp_path, strip):
    t = template()
    low, high = getattr(t, strip)
    left = 3 * t.site_width
    window = db.Box(left, low - t.psd_rim, left + t.gate_length, high + t.psd_rim)
    assert check_gds(edited_copy("ek_inv_2", tmp_path, window, paint=(GATPOLY,))) == []


@pytest.mark.tools
def test_strip_cell_ring_is_judged(tmp_path):
    t = template()
    left = 5 * t.site_width
    window = db.Box(left, t.ntap_middle[0], left + t.strip_width, t.ntap_middle[1])
    path = edited_copy("ek_strip_16", tmp_path, window, cut=(ACTIV,))
    assert check_gds(path) == [f"PMOS band {box_um(band('PMOS', 16))} lies in no closed ntap ring"]
    assert box_um(band("PMOS", 16)) == "0.150 3.520 5.850 5.400"


# INNER RESERVED COLUMNS
@pytest.mark.tools
@pytest.mark.parametrize("piece, problem", [
    (0, "NMOS band 0.150 0.480 5.850 1.560 lies in no closed ptap ring"),
    (2, "NMOS band 11.910 0.480 17.370 1.560 lies in no closed ptap ring"),
    (3, "NMOS band 17.670 0.480 22.890 1.560 lies in no closed ptap ring"),
])
def test_each_ring_between_vertical_strips_is_judged(tmp_path, piece, problem):
    t = template()
    left = hole("NMOS", 48, piece).left + 2 * t.site_width
    window = db.Box(left, t.ptap_middle[0] - t.psd_rim, left + t.strip_width, t.ptap_middle[1] + t.psd_rim)
    assert check_gds(edited_copy("ek_strip_48", tmp_path, window, cut=(ACTIV, PSD))) == [problem]


def inner_strip(kind: str, column: int, sites: int = 48) -> db.Box:
    """The part of one inner vertical strip that lies between its rail strip and its middle strip."""
    t = template()
    centre = t.vertical_strips(sites)[t.strip_columns(sites).index(column) + 1]
    ring = hole(kind, sites)
    return db.Box(centre - t.strip_width // 2, ring.bottom, centre + t.strip_width // 2, ring.top)


def cut_copy(name: str, folder: Path, windows: list[db.Box]) -> Path:
    """A copy of a built cell with Activ cleared in each window."""
    path = folder / f"{name}.gds"
    shutil.copy(built_gds() / f"{name}.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(name).shapes(layout.find_layer(*ACTIV))
    kept = db.Region(shapes) - db.Region(windows)
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(path))
    return path


def shared_hole(kind: str, column: int, hole_box: str) -> str:
    ring = RINGS[kind]
    return (f"{kind} bands either side of reserved column {column} lie in one hole {hole_box} "
            f"of the {ring} ring, with no {ring} strip between them")


NMOS_HOLE_24 = "6.150 0.150 17.370 2.000"
PMOS_HOLE_24 = "6.150 3.080 17.370 5.730"


@pytest.mark.tools
@pytest.mark.parametrize("kinds, problems", [
    (["NMOS"], [shared_hole("NMOS", 24, NMOS_HOLE_24)]),
    (["PMOS"], [shared_hole("PMOS", 24, PMOS_HOLE_24)]),
    (["NMOS", "PMOS"], [shared_hole("NMOS", 24, NMOS_HOLE_24), shared_hole("PMOS", 24, PMOS_HOLE_24)]),
])
def test_missing_inner_strip_fails(tmp_path, kinds, problems):
    path = cut_copy("ek_strip_48", tmp_path, [inner_strip(kind, 24) for kind in kinds])
    assert check_gds(path) == problems


@pytest.mark.tools
@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_inner_strip_one_grid_step_wide_splits_the_ring(tmp_path, kind):
    strip = inner_strip(kind, 24)
    left = db.Box(strip.left, strip.bottom, strip.right - GRID_NM, strip.top)
    assert check_gds(cut_copy("ek_strip_48", tmp_path, [left])) == []


@pytest.mark.tools
def test_inner_strip_cut_across_fails(tmp_path):
    t = template()
    centre = t.vertical_strips(48)[2]
    window = db.Box(centre - t.strip_width, t.nmos_band[0], centre + t.strip_width, t.nmos_band[0] + GRID_NM)
    problems = check_gds(edited_copy("ek_strip_48", tmp_path, window, cut=(ACTIV, PSD)))
    assert problems == [shared_hole("NMOS", 24, NMOS_HOLE_24)]


@pytest.mark.tools
def test_tie_one_grid_step_into_a_band_fails(tmp_path):
    t = template()
    half = t.strip_width // 2
    window = db.Box(half, t.nmos_band[0], half + GRID_NM, t.nmos_band[1])
    problems = check_gds(edited_copy("ek_strip_48", tmp_path, window, paint=(ACTIV, PSD)))
    assert problems == [f"NMOS band {box_um(band('NMOS', 48))} lies in no closed ptap ring"]


@pytest.mark.tools
@pytest.mark.parametrize("columns", [[12, 36], [36, 12]])
def test_every_missing_inner_strip_named_in_either_order(tmp_path, columns):
    path = cut_copy("ek_strip_48", tmp_path, [inner_strip("NMOS", column) for column in columns])
    assert check_gds(path) == [shared_hole("NMOS", 12, "0.150 0.150 11.610 2.000"),
                               shared_hole("NMOS", 36, "11.910 0.150 22.890 2.000")]


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
@pytest.mark.parametrize("side, piece", [("right", 0), ("left", 1)])
def test_device_beside_an_inner_strip(tmp_path, kind, side, piece):
    inside = against(band_device(kind), hole(kind, 16, piece), side, GRID_NM)
    assert check_gds(write_cell(tmp_path / "ek_inside.gds", [(kind, inside)], sites=16)) == []
    across = against(band_device(kind), hole(kind, 16, piece), side, -GRID_NM)
    problems = check_gds(write_cell(tmp_path / "ek_across.gds", [(kind, across)], sites=16))
    channels = [problem for problem in problems if problem.startswith(f"{kind} channel ")]
    assert channels == [f"{kind} channel {box_um(gate(across))} lies in no closed {RINGS[kind]} ring"]


@pytest.mark.tools
def test_raising_check_names_cell_and_ring(tmp_path):
    t = template()
    window = left_edge_strip(*t.nmos_band, t.strip_width)
    path = edited_copy("ek_inv_2", tmp_path, window, cut=(ACTIV, PSD))
    with pytest.raises(BuildError, match=r"^ek_inv_2: NMOS band .* ptap ring"):
        require_rings(path)


@pytest.mark.tools
def test_command_line_fails_on_opened_ring(tmp_path, capsys):
    t = template()
    window = left_edge_strip(*t.pmos_band, t.strip_width)
    path = edited_copy("ek_strip_2", tmp_path, window, cut=(ACTIV,))
    assert main([str(path)]) == 1
    problem = f"PMOS band {box_um(band('PMOS', 2))} lies in no closed ntap ring"
    assert capsys.readouterr().out == f"ek_strip_2: {problem}\n"


# DEVICE AT THE RING
@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
@pytest.mark.parametrize("side", SIDES)
def test_device_one_grid_step_inside_hole_passes(tmp_path, kind, side):
    box = against(band_device(kind), hole(kind), side, GRID_NM)
    assert check_gds(write_cell(tmp_path / "ek_case.gds", [(kind, box)])) == []


@pytest.mark.parametrize("kind, ring", [("NMOS", "ptap"), ("PMOS", "ntap")])
@pytest.mark.parametrize("side", SIDES)
def test_device_one_grid_step_into_ring_fails(tmp_path, kind, ring, side):
    box = against(band_device(kind), hole(kind), side, -GRID_NM)
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", [(kind, box)]))
    channels = [problem for problem in problems if problem.startswith(f"{kind} channel ")]
    assert len(channels) == 1
    assert channels[0].endswith(f"lies in no closed {ring} ring")


def test_clean_synthetic_cell_passes(tmp_path):
    devices = [("NMOS", band_device("NMOS")), ("PMOS", band_device("PMOS"))]
    assert check_gds(write_cell(tmp_path / "ek_case.gds", devices)) == []


# WRONG RING
def test_nmos_in_ntap_ring_fails(tmp_path):
    device = band_device("PMOS")
    nwell = template_nwell(SITES) - db.Region(hole("PMOS").enlarged(-nwell_enclosure(), -nwell_enclosure()))
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", [("NMOS", device)], nwell=nwell))
    assert problems == [f"NMOS channel {box_um(gate(device))} lies in no closed ptap ring, "
                        "only in a closed ntap ring"]


def test_pmos_in_ptap_ring_fails(tmp_path):
    device = band_device("NMOS")
    nwell = template_nwell(SITES) + db.Region(device.enlarged(nwell_enclosure(), nwell_enclosure()))
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", [("PMOS", device)], nwell=nwell))
    assert problems == [f"PMOS channel {box_um(gate(device))} lies in no closed ntap ring, "
                        "only in a closed ptap ring"]


# ONE-SITE CELLS
def test_one_site_cell_without_device_passes(tmp_path):
    assert check_gds(write_cell(tmp_path / "ek_case.gds", [], sites=1)) == []


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_one_site_cell_with_device_fails(tmp_path, kind):
    t = template()
    if kind == "NMOS":
        # Between the ptap band and NWell, the only place off pSD and out of NWell
        device = db.Box(0, t.ptap_middle[1] + t.psd_rim, t.site_width, t.nwell_bottom)
    else:
        device = band_device(kind, column=0)
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", [(kind, device)], sites=1))
    assert len(problems) == 1
    assert problems and problems[0].startswith(f"{kind} channel ")
    assert problems[0].endswith("in a one-site cell, whose strips are solid and close no ring")


# SEVERAL PROBLEMS
@pytest.mark.parametrize("reverse", [False, True])
def test_every_device_out_of_ring_named_in_either_order(tmp_path, reverse):
    devices = [("NMOS", against(band_device("NMOS", column=1), hole("NMOS"), "top", -GRID_NM)),
               ("NMOS", against(band_device("NMOS", column=3), hole("NMOS"), "bottom", -GRID_NM)),
               ("PMOS", against(band_device("PMOS", column=2), hole("PMOS"), "top", -GRID_NM))]
    named = [(kind, um(gate(box).left)) for kind, box in devices]
    if reverse:
        devices.reverse()
    problems = check_gds(write_cell(tmp_path / "ek_case.gds", devices))
    assert [(problem.split()[0], problem.split()[2]) for problem in problems] == named
