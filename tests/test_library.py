import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from emberkeep import BuildError, spice
from emberkeep.catalogue import configuration
from emberkeep.characterise import library
from emberkeep.characterise.model import Corner
from emberkeep.flow.extract import extract

from conftest import ROOT, node_capacitance

TT_LIB = ROOT / "lib" / "ember_keep_tt_1p20V_25C.lib"
SS_LIB = ROOT / "lib" / "ember_keep_ss_1p08V_125C.lib"
VDD = 1.2


def cell_group(path: Path, name: str):
    parsed = parse_liberty(path.read_text())
    cells = [group for group in parsed.get_groups("cell") if group.args[0] == name]
    assert len(cells) == 1, f"{path.name}: one cell {name}"
    return cells[0]


def table(cell, pin: str, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    pins = [group for group in cell.get_groups("pin") if group.args[0] == pin]
    timing = pins[0].get_groups("timing")[0]
    group = timing.get_groups(name)[0]
    index_1 = [float(x) for x in str(group["index_1"][0]).strip('"').split(",")]
    index_2 = [float(x) for x in str(group["index_2"][0]).strip('"').split(",")]
    values = [[float(x) for x in str(row).strip('"').split(",")] for row in group["values"]]
    return index_1, index_2, values


# PARSE BACK
@pytest.mark.parametrize("path", [TT_LIB, SS_LIB], ids=["tt", "ss"])
def test_committed_liberty_parses_back(path):
    inverter = cell_group(path, "ek_inv_2")
    tap = cell_group(path, "ek_tap_1")
    assert float(inverter["area"]) == pytest.approx(14.112)
    assert float(tap["area"]) == pytest.approx(2.8224)
    assert not tap.get_groups("pin")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        index_1, index_2, values = table(inverter, "Y", name)
        assert len(index_1) == len(values) == 7 and len(index_2) == 7
        assert all(len(row) == 7 and all(value > 0 for value in row) for row in values)
        # Delay and slew grow with load along every row.
        assert all(row == sorted(row) for row in values)


def test_slow_corner_is_slower():
    _, _, typical = table(cell_group(TT_LIB, "ek_inv_2"), "Y", "cell_fall")
    _, _, slow = table(cell_group(SS_LIB, "ek_inv_2"), "Y", "cell_fall")
    assert all(s > t for row_s, row_t in zip(slow, typical) for s, t in zip(row_s, row_t))


# HAND CALCULATION
@pytest.fixture(scope="module")
def inverter_netlist(built_layout) -> Path:
    return extract(["ek_inv_2"], "ember_keep", "build/test_library") / "ek_inv_2.spice"


def drive_currents(netlist: Path, run_dir: Path) -> dict[str, float]:
    """Mean device current over the first half of each output swing: Y held at its start and at VDD/2."""
    deck = f"""* ek_inv_2 drive currents at tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
VDD vdd 0 {VDD}
VHIGH high 0 {VDD}
VLOW low 0 0
VFALLSTART fallstart 0 {VDD}
VFALLHALF fallhalf 0 {VDD / 2}
VRISESTART risestart 0 0
VRISEHALF risehalf 0 {VDD / 2}
XFALLSTART high fallstart vdd 0 ek_inv_2
XFALLHALF high fallhalf vdd 0 ek_inv_2
XRISESTART low risestart vdd 0 ek_inv_2
XRISEHALF low risehalf vdd 0 ek_inv_2
.control
set num_threads=1
op
let fall_a = -(i(vfallstart) + i(vfallhalf)) / 2
let rise_a = (i(vrisestart) + i(vrisehalf)) / 2
echo "fall_a = $&fall_a"
echo "rise_a = $&rise_a"
.endc
.end
"""
    values = spice.run_deck(deck, run_dir, "drive")
    return {"fall": values["fall_a"], "rise": values["rise_a"]}


@pytest.mark.tools
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_delay_agrees_with_hand_calculation(inverter_netlist, tmp_path, edge):
    """t = C x VDD/2 / I at the fastest input and the largest load, where the input edge is a step.

    The two edges differ by 25% at this point, so a band of 12% also catches swapped tables.
    """
    index_1, index_2, values = table(cell_group(TT_LIB, "ek_inv_2"), "Y", f"cell_{edge}")
    # The A to Y capacitor counts twice for its Miller swing.
    capacitance = index_2[-1] * 1e-12 + node_capacitance(inverter_netlist, "Y", "A")
    hand = capacitance * VDD / 2 / drive_currents(inverter_netlist, tmp_path)[edge]
    table_delay = values[0][-1] * 1e-9
    assert index_1[0] == pytest.approx(0.0186)
    assert 0.88 < table_delay / hand < 1.12, f"table {table_delay:.3e} s, hand {hand:.3e} s"


# INPUTS
def test_corners_of_lock_and_project_add_up():
    corners = library.corners(configuration("ember_keep"))
    assert [corner.name for corner in corners] == ["tt", "ss"]
    assert corners[1] == Corner("ss", "ss", 1.08, 125.0)
    assert corners[1].tag == "ss_1p08V_125C"


def test_corner_without_supply_raises():
    with pytest.raises(BuildError, match="corner ff has no 'vdd'"):
        library.corners({"corner": [{"name": "ff", "process": "ff", "temp": -40}]})


def test_duplicate_corner_names_raise():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    with pytest.raises(BuildError, match="unique names"):
        library.corners({"corner": [corner, dict(corner)]})


def test_missing_netlist_names_the_step(tmp_path):
    with pytest.raises(BuildError, match="no extracted netlist.*make extract"):
        library.netlist("ek_inv_2", tmp_path)


def test_netlist_older_than_layout_is_refused(tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    netlist = tmp_path / "build" / "extracted" / "ek_inv_2.spice"
    layout = tmp_path / "build" / "gds" / "ek_inv_2.gds"
    netlist.write_text("* old\n")
    layout.write_bytes(b"")
    netlist.touch()
    import os
    os.utime(layout, (netlist.stat().st_mtime + 10, netlist.stat().st_mtime + 10))
    with pytest.raises(BuildError, match="older than"):
        library.netlist("ek_inv_2", tmp_path)


def test_lef_without_size_is_refused(tmp_path):
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "ek_inv_2.lef").write_text("MACRO ek_inv_2\nEND ek_inv_2\n")
    with pytest.raises(BuildError, match="no SIZE"):
        library.area("ek_inv_2", tmp_path)


def test_unknown_cell_is_refused(capsys):
    assert library.main(["ek_inv_9"]) == 1
    assert re.search(r"ek_inv_9 not in the library", capsys.readouterr().err)


def test_function_that_disagrees_with_pins_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(library, "entry", lambda cell, root=None: {
        "name": cell, "function": "Y = !B", "pins": {"A": "input", "Y": "output"}})
    with pytest.raises(BuildError, match="does not match pins"):
        library.logic_of("ek_inv_2", tmp_path)


# POOL
@pytest.mark.tools
def test_pool_runs_every_planned_run_and_rebuilds_the_committed_table(inverter_netlist, capsys):
    """Smoke run of the worker pool on two workers: ek_inv_2 at tt only."""
    corner = library.corners(configuration("ember_keep"))[0]
    folder = str(inverter_netlist.parent.relative_to(ROOT))
    built = library.characterise(["ek_inv_2"], set(), [corner], library.TARGETS["ember_keep"], 2, ROOT, folder)
    printed = capsys.readouterr().out
    assert re.search(r"characterise: 100/100 runs", printed)
    cell = built[0].cells[0]
    fall = next(arc for arc in cell.pins[-1].timing if arc.related_pin == "A").tables["cell_fall"]
    _, _, committed = table(cell_group(TT_LIB, "ek_inv_2"), "Y", "cell_fall")
    for row, committed_row in zip(fall.values, committed):
        assert row == pytest.approx(committed_row, rel=0.01)


def test_latch_asked_for_by_name_is_refused(capsys):
    assert library.main(["ek_dice_dlhq_1"]) == 1
    assert "ek_dice_dlhq_1: the DICE cells are not characterised yet" in capsys.readouterr().err
