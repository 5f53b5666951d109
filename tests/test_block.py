import json
import re
import subprocess
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.flow import block

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "block"
TEMPLATE_CASES = ROOT / "tests" / "cases" / "template"
RUNS = ROOT / "build" / "test_block"
SITE_NM = 480


# DEF READING FOR THE TESTS
def rows_and_cells(def_path: Path) -> tuple[dict[int, str], list[tuple[str, str, int, int, str]]]:
    """Row orientation by y, and (instance, master, x, y, orientation) of every component."""
    text = def_path.read_text()
    rows = {int(y): orient for y, orient in re.findall(r"^ROW \S+ \S+ -?\d+ (-?\d+) (\S+)", text, re.M)}
    cells = [(name, master, int(x), int(y), orient) for name, master, x, y, orient in re.findall(
        r"^\s+- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", text, re.M)]
    assert rows and cells, f"{def_path}: no ROW or no placed component"
    return rows, cells


def widths(lef_folder: Path) -> dict[str, int]:
    sizes = {}
    for lef in lef_folder.glob("ek_*.lef"):
        match = re.search(r"MACRO (\S+).*?SIZE ([\d.]+) BY", lef.read_text(), re.S)
        if match:
            sizes[match.group(1)] = round(float(match.group(2)) * 1000)
    return sizes


def one_site_gaps(cells, sizes, tap: str) -> list[tuple[str, str]]:
    """Pairs of cells other than the tap that one tap of one site parts in a row."""
    by_row: dict[int, list] = {}
    for name, master, x, y, _ in cells:
        by_row.setdefault(y, []).append((x, name, master))
    gaps = []
    for row in by_row.values():
        row.sort()
        for left, middle, right in zip(row, row[1:], row[2:]):
            if (left[2] != tap and right[2] != tap and middle[2] == tap and sizes[tap] == SITE_NM
                    and left[0] + sizes[left[2]] == middle[0] and middle[0] + SITE_NM == right[0]):
                gaps.append((left[1], right[1]))
    return gaps


def flipped_rows_used(rows, cells, tap: str) -> set[int]:
    return {y for _, master, _, y, _ in cells if master != tap and rows.get(y) == "FS"}


def signoff_routed(block_folder: str) -> dict:
    """signoff's routed check on build/BLOCK_FOLDER through the [vars] entry block."""
    result = subprocess.run(["signoff", "run", "signoff/ember_keep.toml", "--only", "routed",
                             "-D", f"block={block_folder}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    report = json.loads((ROOT / "build" / "signoff" / "ember_keep" / "report.json").read_text())
    return report["checks"]["routed"]


# THE BLOCK USES EVERY ROW CELL
LATCH_STAND_INS = pytest.mark.xfail(
    strict=True, reason="listed miss: the block captures its hits with ek_inv_2 stand-ins until the latch has "
                        "Liberty for the block's timing (signoff/pending, ember_keep:routed:uses/ek_dice_dlhq_1)")


@LATCH_STAND_INS
def test_routed_block_uses_every_row_cell():
    # make block wrote the routed netlist, taps included
    assert block.missing_cells("ember_keep", ROOT, ROOT / "build" / "block" / "6_final.v") == []


@LATCH_STAND_INS
def test_hand_netlist_leaves_only_the_tap_to_the_flow():
    assert block.missing_cells("ember_keep", ROOT, ROOT / "block" / "hit_or16.v") == ["ek_tap_1"]


@LATCH_STAND_INS
def test_netlist_without_a_listed_row_cell_is_caught():
    # the test case holds every row cell but the tap
    assert block.missing_cells("ember_keep", ROOT, CASES / "gap.v") == ["ek_tap_1"]


def test_row_cells_leave_out_a_block(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ember_keep.toml").write_text(
        '[library]\ncells = ["ek_inv_2", "ek_slice"]\n[[cell]]\nname = "ek_slice"\nrow = false\n')
    assert block.row_cells("ember_keep", tmp_path) == ["ek_inv_2"]


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="not found"):
        block.missing_cells("ember_keep", ROOT, tmp_path / "none.v")
    empty = tmp_path / "empty.v"
    empty.write_text("module empty (a);\n  input a;\nendmodule\n")
    with pytest.raises(BuildError, match="no cell instance"):
        block.missing_cells("ember_keep", ROOT, empty)


def test_instances_are_counted_with_comments_and_escaped_names():
    text = ("module m (a, y);\n  input a; output y;\n  // ek_buf_2 u_note (.A(a));\n"
            "  ek_inv_2 \\u[0] (.A(a), .Y(n));\n  ek_inv_2 u1 (.A(n), .Y(y));\n  ek_tap_1 t ();\nendmodule\n")
    assert block.instance_masters(text) == {"ek_inv_2": 2, "ek_tap_1": 1}


# FLIPPED ROWS AND ONE-SITE GAPS THROUGH SIGNOFF
@pytest.fixture(scope="module")
def gap_block():
    out = RUNS / "gap"
    block.build(ROOT, out, "gap", "tests/cases/block/gap.v", "tests/cases/block/gap.sdc",
                "tests/cases/block/gap_place.tcl")
    return out


def test_gap_case_has_flipped_rows_and_one_site_gaps(gap_block):
    rows, cells = rows_and_cells(gap_block / "6_final.def")
    gaps = one_site_gaps(cells, widths(ROOT / "lef"), "ek_tap_1")
    assert ("u0", "u1") in gaps and ("u2", "u3") in gaps
    assert ("u1", "d0") in gaps and ("u3", "d1") in gaps
    assert flipped_rows_used(rows, cells, "ek_tap_1")
    orientations = {name: orient for name, _, _, _, orient in cells}
    assert [orientations[name] for name in ("u0", "u1", "u2", "u3", "u4", "u5")] == ["N", "FN", "FS", "S", "N", "FN"]


@pytest.fixture(scope="module")
def gap_routed(gap_block):
    return signoff_routed(str(gap_block.relative_to(ROOT / "build")))


def test_gap_case_passes_the_kits_drc_and_lvs_in_signoff(gap_routed):
    items = {item["name"]: item["status"] for item in gap_routed["items"]}
    assert items.get("drc/KLayout") == "pass", gap_routed
    assert items.get("lvs") == "pass", gap_routed


@LATCH_STAND_INS
def test_gap_case_passes_the_routed_check(gap_routed):
    assert gap_routed["status"] == "pass", gap_routed


def test_strip_case_has_flipped_rows_and_one_site_gaps():
    out = RUNS / "strips"
    views = block.views("template", ROOT)
    block.place_and_route(ROOT, out, "strips", "tests/cases/template/strips.v", "tests/cases/template/strips.sdc",
                          "tests/cases/template/strips_place.tcl", views)
    rows, cells = rows_and_cells(out / "6_final.def")
    gaps = one_site_gaps(cells, widths(ROOT / views.lef), views.tap)
    assert ("s0", "s1") in gaps and ("s2", "s3") in gaps and ("s6", "s7") in gaps
    assert flipped_rows_used(rows, cells, views.tap)
    placed = {name: (x, y, orient) for name, _, x, y, orient in cells}
    (left, row, left_orient), (right, right_row, right_orient) = placed["s8"], placed["s9"]
    assert (left_orient, right_orient) == ("N", "FN") and row == right_row
    assert right == left + widths(ROOT / views.lef)["ek_strip_25"]


def test_one_site_gap_finder_needs_exactly_one_site():
    sizes = {"ek_inv_2": 2400, "ek_tap_1": 480}
    one = [("a", "ek_inv_2", 0, 0, "N"), ("t", "ek_tap_1", 2400, 0, "N"), ("b", "ek_inv_2", 2880, 0, "N")]
    two = [("a", "ek_inv_2", 0, 0, "N"), ("t", "ek_tap_1", 2400, 0, "N"), ("t2", "ek_tap_1", 2880, 0, "N"),
           ("b", "ek_inv_2", 3360, 0, "N")]
    assert one_site_gaps(one, sizes, "ek_tap_1") == [("a", "b")]
    assert one_site_gaps(two, sizes, "ek_tap_1") == []


# THE RUN REPEATS
def test_block_run_repeats_with_its_fixed_seed():
    views = block.views("ember_keep", ROOT)
    defs = []
    for run in ("a", "b"):
        out = RUNS / f"repeat_{run}"
        block.place_and_route(ROOT, out, block.TOP, block.NETLIST, block.SDC, None, views)
        defs.append([line for line in (out / "6_final.def").read_text().splitlines()
                     if not line.startswith(("DATE", "#"))])
    assert defs[0] == defs[1]


# FIGURE FILES
FIGURES = """die_um 60.48 64.68
core_um 40.32 41.16
rows 7
cell ek_inv_2 38 2.4 5.88
cell ek_tap_1 398 0.48 5.88
signal_nets 2
route_violations 0
"""
WIRES = "tool net total_wl #pins \ndrt: a 10.5 2\ndrt: b 2.25 3\ndrt: VDD 0 440\n"


def write_run(folder: Path, figures: str = FIGURES, wires: str = WIRES) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text(figures)
    (folder / "wire_length.txt").write_text(wires)
    return folder


def test_figures_are_read(tmp_path):
    figures = block.read_figures(write_run(tmp_path))
    assert figures.cells["ek_inv_2"] == (38, 2.4, 5.88)
    assert figures.wire_um == {"a": 10.5, "b": 2.25}
    assert figures.area(["ek_inv_2"]) == pytest.approx(38 * 2.4 * 5.88)
    text = block.report("t", figures, 1.0, 2.0, ("ek_tap_1",))
    assert "utilisation 32.3%" in text and "detailed route wire 12.8 um" in text


@pytest.mark.parametrize("figures, wires, message", [
    (FIGURES.replace("rows 7\n", ""), WIRES, "no rows line"),
    (FIGURES.replace("rows 7", "rows seven"), WIRES, "is not a number"),
    (FIGURES + "utilisation 0.3\n", WIRES, "cannot read"),
    (FIGURES.replace("signal_nets 2", "signal_nets 3"), WIRES, "2 signal nets, but the block has 3"),
    (FIGURES.replace("route_violations 0", "route_violations 1"), WIRES, "left 1 violations"),
    (FIGURES, WIRES.replace("total_wl", "length"), "no header"),
    (FIGURES, WIRES + "drt: c\n", "cannot read"),
])
def test_garbled_figures_fail(tmp_path, figures, wires, message):
    with pytest.raises(BuildError, match=message):
        block.read_figures(write_run(tmp_path, figures, wires))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(BuildError, match="not written"):
        block.read_figures(tmp_path)
    (tmp_path / "figures.txt").write_text(FIGURES)
    with pytest.raises(BuildError, match="wire_length.txt: not written"):
        block.read_figures(tmp_path)


# VIEWS FROM THE CONFIGURATION
def test_views_come_from_the_configurations():
    library = block.views("ember_keep", ROOT)
    assert (library.lef, library.tap, library.liberty) == ("lef", "ek_tap_1", "lib/ember_keep_tt_1p20V_25C.lib")
    template = block.views("template", ROOT)
    assert (template.lef, template.tap) == ("build/template/lef", "ek_strip_1")


def test_configuration_without_a_tap_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ember_keep.toml").write_text(
        '[[corner]]\nname = "tt"\nlib = ["lib/x.lib"]\n[library]\ncells = ["ek_inv_2"]\n'
        'layout = "build/gds/{cell}.gds"\nlef = ["lef/{cell}.lef", "lef/ek_site.lef"]\n')
    with pytest.raises(BuildError, match="no tap"):
        block.views("ember_keep", tmp_path)


def test_missing_netlist_stops_before_openroad(tmp_path):
    with pytest.raises(BuildError, match="no_such.v: not found"):
        block.place_and_route(ROOT, tmp_path, "x", "tests/cases/block/no_such.v", "tests/cases/block/gap.sdc",
                              None, block.views("ember_keep", ROOT))


# TOOL RUNS
def test_hung_tool_is_stopped_and_fails(tmp_path):
    with pytest.raises(BuildError, match="did not finish in 1 s"):
        block.run(["sleep", "30"], tmp_path / "sleep.log", 1, "sleep", tmp_path)


def test_failing_tool_fails_with_its_log(tmp_path):
    with pytest.raises(BuildError, match="exit status 3"):
        block.run(["sh", "-c", "echo pnr: start; exit 3"], tmp_path / "tool.log", 10, "tool", tmp_path, echo="pnr:")
    assert "pnr: start" in (tmp_path / "tool.log").read_text()
