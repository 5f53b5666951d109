import subprocess
from dataclasses import replace

import pytest

from emberkeep import BuildError
from emberkeep.cells import FDSTDL, FOOTED
from emberkeep.cells.domino import DYN_RUN_N, FOOT_RUN, check_pad_row, domino_or4
from emberkeep.cells.intent import check_metal2
from emberkeep.checks import rings, ties, wells
from emberkeep.flow import magic
from emberkeep.geometry import CellLayout, Rect
from emberkeep.tech import template


# PARAMETERS
@pytest.mark.parametrize("field, value, message", [
    ("leg", 0.145, r"parameter leg 0\.145 um is below Act\.a"),
    ("out_n", 1.085, r"parameter out_n 1\.085 um does not fit"),
    ("keeper", 0.145, r"parameter keeper 0\.145 um is below Act\.a"),
    ("out_p", 1.885, r"parameter out_p 1\.885 um does not fit"),
    ("keeper_length", 0.125, r"parameter keeper_length 0\.125 um is below 0\.130"),
    ("foot", 0.502, "grid"),
])
def test_bad_size_stops_the_generator(field, value, message):
    with pytest.raises(BuildError, match=message):
        domino_or4("ek_case", replace(FOOTED, **{field: value}))


def test_unknown_stack_reading():
    with pytest.raises(BuildError, match="parameter stack 'foot' is not supported"):
        domino_or4("ek_case", FDSTDL, stack="foot")


def test_stack_of_unequal_widths_stops():
    with pytest.raises(BuildError, match="parameters n2 0.3 um and n3 0.15 um differ"):
        domino_or4("ek_case", replace(FDSTDL, n2=0.30), "dyn")


@pytest.mark.parametrize("bars", [[(0, 300), (480, 780)], [(480, 780), (0, 300)]])
def test_pad_row_at_gat_b_passes(bars):
    check_pad_row("ek_case", "NMOS", bars)


@pytest.mark.parametrize("bars", [[(0, 305), (480, 780)], [(480, 780), (0, 305)], [(880, 1000), (0, 300), (480, 705)]])
def test_pad_row_under_gat_b_fails(bars):
    with pytest.raises(BuildError, match="ek_case: NMOS gate pads end at .* under Gat.b"):
        check_pad_row("ek_case", "NMOS", bars)


def test_footer_that_does_not_split_on_the_grid():
    with pytest.raises(BuildError, match="parameter foot 2.005 um does not split"):
        domino_or4("ek_case", replace(FOOTED, foot=2.005))


# STRUCTURE
@pytest.mark.parametrize("sizes, stack", [(FOOTED, None), (FDSTDL, "dyn")])
def test_ports_labels_and_metal2(sizes, stack):
    cell = domino_or4("ek_case", sizes, stack)
    assert [port.name for port in cell.ports] == ["A", "B", "C", "D", "CLK", "X", "VDD", "VSS"]
    labels = {name: rect for name, layer, rect in cell.labels if layer == "metal1"}
    assert labels["DYN"].y1 == DYN_RUN_N[0] and labels["FOOT"].y1 == FOOT_RUN[0]
    tracks = template().m2_tracks(cell.sites)
    for port in cell.ports[:5]:
        assert (port.rect.x1 + port.rect.x2) // 2 in tracks
    check_metal2(cell)


def test_fdstdl_is_wider_than_the_footed_gate():
    assert domino_or4("ek_a", FDSTDL, "dyn").sites > domino_or4("ek_b", FOOTED).sites


def test_chain_across_column_12_of_a_14_site_cell_builds():
    # Legs of 0.50 um push the FDSTDL chain across column 12, which in a cell of
    # 14 sites lies in the second last site and carries no strips.
    t = template()
    cell = domino_or4("ek_case", replace(FDSTDL, leg=0.50), "dyn")
    assert cell.sites == 14 and t.strip_columns(cell.sites) == []
    centre = 12 * t.site_width + t.site_width // 2
    assert any(shape.x1 < centre < shape.x2 for shape in cell.shapes("ndiff"))


@pytest.mark.tools
def test_chain_across_column_12_passes_the_well_ring_and_tie_checks(tmp_path):
    cell = domino_or4("ek_case", replace(FDSTDL, leg=0.50), "dyn")
    magic.write_tcl(cell, tmp_path)
    magic.run_tcl(cell.name, tmp_path)
    path = tmp_path / "build" / "gds" / "ek_case.gds"
    for check in (wells, rings, ties):
        assert check.check_gds(path) == [], check.__name__


def metal2_cell(rect: Rect) -> CellLayout:
    cell = CellLayout("ek_metal2_case", 5, 2400, 5880)
    cell.add("metal2", rect)
    return cell


def test_metal2_on_a_track_passes():
    check_metal2(metal2_cell(Rect(620, 1000, 820, 3000)))


@pytest.mark.parametrize("rect", [Rect(625, 1000, 825, 3000), Rect(620, 1000, 1620, 1200)])
def test_metal2_off_a_track_or_horizontal_fails(rect):
    with pytest.raises(BuildError, match="ek_metal2_case: Metal2 at .* is not a vertical wire on a Metal2 track"):
        check_metal2(metal2_cell(rect))


# MAGIC DRC ACROSS THE SIZE RANGE
def magic_drc(cell: CellLayout, folder) -> str:
    from emberkeep.flow import magic

    magic.write_tcl(cell, folder)
    magic.run_tcl(cell.name, folder)
    script = folder / "drc.tcl"
    script.write_text("\n".join([
        f"load {cell.name}", "select top cell", "drc style drc(full)", "drc check", "drc catchup",
        'puts "DRCCOUNT [llength [drc listall why]] [drc listall why]"', "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), str(script)],
                            cwd=folder / "build" / "mag", capture_output=True, text=True)
    return next(line for line in result.stdout.splitlines() if line.startswith("DRCCOUNT "))


@pytest.mark.tools
@pytest.mark.parametrize("sizes, stack", [
    (replace(FOOTED, leg=0.30, foot=0.60, precharge=0.30, out_n=0.30, out_p=0.30), None),
    (replace(FOOTED, leg=1.08, foot=2.16, precharge=0.80, keeper=0.30, out_n=1.08, out_p=1.88), None),
    (replace(FDSTDL, n2=0.30, n3=0.30), "dyn"),
])
def test_clean_in_magic_drc_across_its_range(tmp_path, sizes, stack):
    line = magic_drc(domino_or4("ek_dor4_case", sizes, stack), tmp_path)
    assert line.split()[1] == "0", line


# PIN ACCESS
def via_sites(cell: CellLayout, pin: str) -> list[tuple[int, int]]:
    """Track crossings of a pin where a Via1 with its Metal1 enclosure fits and keeps M1.b from other nets."""
    import klayout.db as db

    t = template()
    metal = db.Region()
    for rect in cell.shapes("metal1"):
        metal.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    metal.merge()
    port = next(port.rect for port in cell.ports if port.name == pin)
    box = db.Box(port.x1, port.y1, port.x2, port.y2)
    own_region = metal.interacting(db.Region(box))
    assert own_region.count() == 1, f"pin {pin} touches {own_region.count()} Metal1 pieces"
    others = metal - own_region
    sites = []
    for x in t.m2_tracks(cell.sites):
        for y in t.m1_tracks():
            if not port.contains_point(x, y):
                continue
            for half_x, half_y in ((105, 145), (145, 105)):
                enclosure = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                if (enclosure - own_region).is_empty() and (enclosure.sized(180) & others).is_empty():
                    sites.append((x, y))
                    break
    return sites


@pytest.mark.parametrize("sizes, stack", [(FOOTED, None), (FDSTDL, "dyn")])
def test_every_signal_pin_takes_a_via_on_a_track(sizes, stack):
    cell = domino_or4("ek_case", sizes, stack)
    for pin in ("A", "B", "C", "D", "CLK", "X"):
        assert via_sites(cell, pin), pin


def test_pin_crowded_by_another_net_takes_no_via():
    cell = CellLayout("ek_pin_case", 5, 2400, 5880)
    pin = Rect(575, 1575, 865, 1910)
    cell.add("metal1", pin)
    cell.port("A", "signal", "input", pin)
    assert via_sites(cell, "A") == [(720, 1680)]
    cell.add("metal1", Rect(1040, 1200, 1300, 2000))
    assert via_sites(cell, "A") == []
