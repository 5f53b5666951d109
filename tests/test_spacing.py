from pathlib import Path

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.checks.spacing import (METAL2, METAL2_TEXT, VIA1, load_rules, main, measure, meets_limit,
                                      spacing_nm)
from emberkeep.checks.ties import CONT, METAL1, METAL1_TEXT
from emberkeep.checks.wells import ACTIV, BOUNDARY, GATPOLY, NWELL, PSD

CELL = "ek_pairs_1"
SITES = 20
HEIGHT = 5880
GATE = 130
CONTACT = 160

RULES = """
[spacing]
min_pair_um = 2.0

[pairs.ek_pairs_1]
{groups}
"""


class Sketch:
    """A small flat test cell drawn in nanometres."""

    def __init__(self, name: str = CELL, sites: int = SITES):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.box(BOUNDARY, 0, 0, sites * 480, HEIGHT)

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))

    def pad(self, net, x, y, label_layer=METAL1_TEXT):
        """A contact at x, y with its Metal1 pad and, if net is given, the label on it."""
        half = CONTACT // 2
        self.box(CONT, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - half - 50, y - half - 50, x + half + 50, y + half + 50)
        if net:
            self.label(label_layer, net, x, y)

    def drain(self, net, left, bottom, right=None, top=None):
        """A contacted drain diffusion, 0.5 um square unless given."""
        right = left + 500 if right is None else right
        top = bottom + 500 if top is None else top
        self.box(ACTIV, left, bottom, right, top)
        self.pad(net, (left + right) // 2, (bottom + top) // 2)

    def write(self, folder: Path) -> Path:
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def rules_file(folder: Path, groups: dict[str, list[str]]) -> Path:
    lines = "\n".join(f"{group} = {nets!r}".replace("'", '"') for group, nets in groups.items())
    path = folder / "hardening.toml"
    path.write_text(RULES.format(groups=lines))
    return path


def run(folder: Path, sketch: Sketch, groups: dict[str, list[str]]):
    rules = load_rules(sketch.name, rules_file(folder, groups))
    return measure(sketch.write(folder), sketch.name, rules)


def bench(folder: Path, sketch: Sketch, groups: dict[str, list[str]], capsys, *extra: str) -> tuple[int, str, str]:
    path = sketch.write(folder)
    status = main([sketch.name, "--gds", str(path), "--rules", str(rules_file(folder, groups)), *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


TWO = {"A": ["A1"], "B": ["B1"]}


# LIMIT
@pytest.mark.parametrize("gap, passes", [(1995, False), (2000, True), (2005, True)])
def test_limit(tmp_path, capsys, gap, passes):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain("B1", 1500 + gap, 1000)
    status, out, _ = bench(tmp_path, sketch, TWO, capsys)
    assert status == 0
    assert out == f"{CELL}_min_pair_um = {gap / 1000:.3f}\n"
    result = run(tmp_path, sketch, TWO)
    assert result.least().spacing == gap
    assert meets_limit(result.least().spacing, result.limit) is passes


@pytest.mark.parametrize("dx, dy, figure, passes", [
    (1200, 1600, "2.000", True),
    (1201, 1599, "1.999", False),  # 1999.8 nm, which rounding to the nearest would pass
    (1195, 1600, "1.997", False),
])
def test_corner_to_corner_is_euclidean(tmp_path, capsys, dx, dy, figure, passes):
    sketch = Sketch()
    sketch.drain("A1", 1000, 500)
    sketch.drain("B1", 1500 + dx, 1000 + dy)
    status, out, _ = bench(tmp_path, sketch, TWO, capsys)
    assert out == f"{CELL}_min_pair_um = {figure}\n"
    assert meets_limit(run(tmp_path, sketch, TWO).least().spacing, 2000) is passes


# LEAST PAIR
@pytest.mark.parametrize("first_gap, second_gap", [(2200, 2400), (2400, 2200)])
def test_least_pair_in_both_orders(tmp_path, first_gap, second_gap):
    sketch = Sketch()
    sketch.drain("A1", 1000, 800)
    sketch.drain("B1", 1500 + first_gap, 800)
    sketch.drain("A2", 1000, 3800)
    sketch.drain("B2", 1500 + second_gap, 3800)
    result = run(tmp_path, sketch, {"A": ["A1", "A2"], "B": ["B1", "B2"]})

    closest = ("A1", "B1") if first_gap < second_gap else ("A2", "B2")
    assert result.least().nets == closest
    assert result.least().spacing == 2200
    assert [pair.nets for pair in result.group_pairs()] == [closest]
    assert [pair.spacing for pair in result.closest_first()] == sorted(pair.spacing for pair in result.pairs)
    assert len(result.pairs) == 4


def test_least_of_each_group_pair(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 500, 800)
    sketch.drain("B1", 3100, 800)     # 2.1 um right of A1
    sketch.drain("C1", 500, 3800)     # 2.5 um above A1
    sketch.drain("B2", 6000, 3800)    # far from C1 and A1
    sketch.drain("C2", 3100 + 500 + 2300, 800)  # 2.3 um right of B1
    result = run(tmp_path, sketch, {"A": ["A1"], "B": ["B1", "B2"], "C": ["C1", "C2"]})
    found = {pair.groups: (pair.nets, pair.spacing) for pair in result.group_pairs()}
    assert found[("A", "B")] == (("A1", "B1"), 2100)
    assert found[("A", "C")] == (("A1", "C1"), 2500)
    assert found[("B", "C")] == (("B1", "C2"), 2300)
    assert result.least().nets == ("A1", "B1")


# DIFFUSION
def test_gate_splits_the_strip(tmp_path):
    sketch = Sketch()
    sketch.box(ACTIV, 1000, 1000, 2500, 1500)
    sketch.box(GATPOLY, 1700, 800, 1700 + GATE, 1700)
    sketch.pad("A1", 1300, 1250)
    sketch.pad("B1", 2200, 1250)
    assert run(tmp_path, sketch, TWO).least().spacing == GATE


def test_source_beyond_the_gate_is_not_drain(tmp_path):
    """The source of A1's device lies nearest B1, but only the drain side is A1's."""
    sketch = Sketch()
    sketch.box(ACTIV, 1000, 1000, 2300, 1500)
    sketch.box(GATPOLY, 1500, 800, 1500 + GATE, 1700)
    sketch.pad("A1", 1250, 1250)
    sketch.pad(None, 2000, 1250)
    sketch.drain("B1", 2300 + 2000, 1000)
    assert run(tmp_path, sketch, TWO).least().spacing == 4300 - 1500


def test_tie_diffusion_is_not_drain(tmp_path):
    """A PMOS drain counts, an n+ tie in the same NWell contacted to the same net does not."""
    sketch = Sketch()
    sketch.box(NWELL, 0, 2500, SITES * 480, HEIGHT)
    sketch.box(PSD, 500, 3500, 1500, 4500)
    sketch.drain("A1", 800, 3800)
    sketch.drain("B1", 800, 500)
    sketch.box(ACTIV, 800, 2800, 1300, 3000)       # n+ tie, 0.8 um from A1
    sketch.pad(None, 1050, 2900)
    sketch.box(METAL1, 970, 800, 1130, 2900)       # joins the tie to B1's pad
    assert run(tmp_path, sketch, TWO).least().spacing == 3800 - 1000


def test_drain_reached_through_metal2(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain(None, 3600, 1000)                 # B1's drain, unlabelled
    sketch.box(VIA1, 3770, 1170, 3930, 1330)
    sketch.box(METAL2, 3700, 1100, 4000, 4500)
    sketch.box(VIA1, 3770, 4270, 3930, 4430)
    sketch.box(METAL1, 3700, 4200, 4000, 4500)
    sketch.label(METAL2_TEXT, "B1", 3850, 3000)
    assert run(tmp_path, sketch, TWO).least().spacing == 2100


def test_drain_reached_through_gatpoly(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain(None, 3600, 1000)                 # B1's drain, unlabelled
    sketch.box(GATPOLY, 3700, 3000, 6000, 3300)    # poly jumper, clear of any Activ
    sketch.box(METAL1, 3720, 1120, 3980, 3280)
    sketch.box(CONT, 3770, 3070, 3930, 3230)
    sketch.pad("B1", 5850, 3150)
    assert run(tmp_path, sketch, TWO).least().spacing == 2100


def test_drain_in_a_subcell(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    child = sketch.layout.create_cell("drain")
    sketch.box(ACTIV, 0, 0, 500, 500, cell=child)
    sketch.box(CONT, 170, 170, 330, 330, cell=child)
    sketch.box(METAL1, 120, 120, 380, 380, cell=child)
    sketch.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(3600, 1000))))
    sketch.label(METAL1_TEXT, "B1", 3850, 1250)
    assert run(tmp_path, sketch, TWO).least().spacing == 2100


# ERRORS
def test_missing_label(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain(None, 3600, 1000)
    with pytest.raises(BuildError, match=f"{CELL}: no label B1 on Metal1 text"):
        run(tmp_path, sketch, TWO)


def test_label_off_metal(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain(None, 3600, 1000)
    sketch.label(METAL1_TEXT, "B1", 5000, 1250)
    with pytest.raises(BuildError, match=f"{CELL}: label B1 on Metal1 text .8/25. at x=5.000 y=1.250 lies on no"):
        run(tmp_path, sketch, TWO)


def test_label_on_metal_without_diffusion(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.box(METAL1, 3600, 1000, 4100, 1500)
    sketch.label(METAL1_TEXT, "B1", 3850, 1250)
    with pytest.raises(BuildError, match=f"{CELL}: net B1 has no drain diffusion"):
        run(tmp_path, sketch, TWO)


def test_only_activ_under_the_gate(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.box(ACTIV, 3600, 1000, 4100, 1500)
    sketch.box(GATPOLY, 3500, 900, 4200, 1600)
    sketch.pad("B1", 3850, 1250)
    with pytest.raises(BuildError, match=f"{CELL}: net B1 has no drain diffusion"):
        run(tmp_path, sketch, TWO)


def test_two_names_on_one_net(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain("B1", 3600, 1000)
    sketch.box(METAL1, 1000, 1200, 4100, 1300)
    with pytest.raises(BuildError, match=f"{CELL}: A1 and B1 are one net"):
        run(tmp_path, sketch, TWO)


def test_one_name_on_two_nets(tmp_path):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain("B1", 3600, 1000)
    sketch.drain("B1", 6200, 1000)
    with pytest.raises(BuildError, match=f"{CELL}: labels B1 lie on 2 separate nets"):
        run(tmp_path, sketch, TWO)


def test_net_in_two_groups(tmp_path):
    with pytest.raises(BuildError, match=f"{CELL}: net A1 is in groups A and B"):
        load_rules(CELL, rules_file(tmp_path, {"A": ["A1"], "B": ["B1", "A1"]}))


def test_damaged_gds(tmp_path, capsys):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain("B1", 3600, 1000)
    path = sketch.write(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    rules = rules_file(tmp_path, TWO)
    with pytest.raises(BuildError, match=f"{CELL}: .*not a readable GDS"):
        measure(path, CELL, load_rules(CELL, rules))
    assert main([CELL, "--gds", str(path), "--rules", str(rules)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a readable GDS" in captured.err


def test_missing_gds(tmp_path, capsys):
    rules = rules_file(tmp_path, TWO)
    path = tmp_path / f"{CELL}.gds"
    with pytest.raises(BuildError, match=f"{CELL}: .*file not found"):
        measure(path, CELL, load_rules(CELL, rules))
    assert main([CELL, "--gds", str(path), "--rules", str(rules)]) != 0
    assert capsys.readouterr().out == ""


def test_error_exits_non_zero(tmp_path, capsys):
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    status, out, err = bench(tmp_path, sketch, TWO, capsys)
    assert status != 0
    assert out == ""
    assert f"error: {CELL}: no label B1" in err


# PROJECT RULES
def test_latch_groups():
    rules = load_rules("ek_dice_dlhq_1")
    assert list(rules.groups) == ["X1", "X2", "X3", "X4"]
    assert rules.limit == 2000
    pairs = rules.pairs()
    assert len(pairs) == 121
    assert len({frozenset((a, b)) for _, a, _, b in pairs}) == 121
    assert all(first != second for first, _, second, _ in pairs)


def test_flip_flop_has_no_groups_yet():
    with pytest.raises(BuildError, match="ek_dice_dfrq_1: .*no node groups"):
        load_rules("ek_dice_dfrq_1")


def test_latch_gds_missing_is_an_error(tmp_path, capsys):
    status = main(["ek_dice_dlhq_1", "--gds", str(tmp_path / "ek_dice_dlhq_1.gds")])
    assert status != 0
    assert "ek_dice_dlhq_1" in capsys.readouterr().err


# REPORTS
def test_reports(tmp_path, capsys):
    sketch = Sketch()
    sketch.drain("A1", 500, 800)
    sketch.drain("B1", 3100, 800)
    sketch.drain("A2", 500, 3800)
    sketch.drain("B2", 3300, 3800)
    groups = {"A": ["A1", "A2"], "B": ["B1", "B2"]}
    summary, listing = tmp_path / "out" / "report.txt", tmp_path / "doc" / "pairs.rst"
    status, out, _ = bench(tmp_path, sketch, groups, capsys, "--report", str(summary), "--pairs", str(listing))
    assert status == 0
    assert out == f"{CELL}_min_pair_um = 2.100\n"

    text = summary.read_text().splitlines()
    assert text[0].startswith(f"# python -m emberkeep.checks.spacing {CELL}")
    assert text[-2].split() == ["A", "B", "2.100", "A1", "B1", "met"]
    assert text[-1].split() == ["least", "2.100", "A1", "B1", "met"]

    document = listing.read_text().splitlines()
    assert document[0].startswith(".. Generated by python -m emberkeep.checks.spacing ")
    assert "--pairs" in document[0]
    rows = [line.split() for line in document if line[:2] in ("A1", "A2")]
    assert [row[:5] for row in rows] == [["A1", "A", "B1", "B", "2.100"], ["A2", "A", "B2", "B", "2.300"],
                                         ["A2", "A", "B1", "B", "3.264"], ["A1", "A", "B2", "B", "3.397"]]


def test_overlap_is_zero():
    square = db.Region(db.Box(0, 0, 500, 500))
    assert spacing_nm(square, db.Region(db.Box(400, 400, 900, 900))) == 0
    assert spacing_nm(square, db.Region(db.Box(500, 0, 900, 500))) == 0


# EXTRACTED NETLIST
NETLIST = """* test
.subckt ek_pairs_1 A1 VDD VSS
X0 b1 G VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u
.ends
"""


def two_drains() -> Sketch:
    sketch = Sketch()
    sketch.drain("A1", 1000, 1000)
    sketch.drain("B1", 3600, 1000)
    return sketch


def test_netlist_holds_every_group_net(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    status, out, _ = bench(tmp_path, two_drains(), TWO, capsys, "--netlist", str(netlist))
    assert status == 0
    assert out == f"{CELL}_min_pair_um = 2.100\n"


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace("b1", "b2"), "has no net B1"),
    (NETLIST.replace(".subckt ek_pairs_1", ".subckt ek_other_1"), "holds no subcircuit ek_pairs_1"),
    (None, "cannot read the extracted netlist"),
])
def test_netlist_mismatch(tmp_path, capsys, text, says):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    status, out, err = bench(tmp_path, two_drains(), TWO, capsys, "--netlist", str(netlist))
    assert status != 0
    assert out == ""
    assert says in err
