import copy
import subprocess
import tomllib

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.checks.wells import ACTIV, PSD
from emberkeep.flow.magic import magicrc
from emberkeep.tech import GRID_NM, budget_problems, nm, rules, template

from conftest import ROOT


@pytest.fixture()
def raw():
    with open(ROOT / "tech" / "template.toml", "rb") as handle:
        return tomllib.load(handle)


def walk(value):
    if isinstance(value, dict):
        for item in value.values():
            yield from walk(item)
    elif isinstance(value, list):
        for item in value:
            yield from walk(item)
    elif isinstance(value, float):
        yield value


def test_every_length_on_grid(raw):
    for value in walk(raw):
        nm(value)


def test_budget_holds(raw):
    assert budget_problems(raw, rules()) == []


def test_budget_gap_just_short_fails(raw):
    short = copy.deepcopy(raw)
    row = next(row for row in short["budget"] if row["name"] == "ptap_middle")
    row["span"] = [1.995, 2.30]
    problems = budget_problems(short, rules())
    assert len(problems) == 1 and "Gat_d" in problems[0]


def test_budget_unknown_rule_fails(raw):
    broken = copy.deepcopy(raw)
    broken["budget"][2]["rules"] = ["Gat_zz"]
    assert any("unknown rules" in problem for problem in budget_problems(broken, rules()))


def test_off_grid_value_refused():
    with pytest.raises(BuildError, match="grid"):
        nm(0.4825)


def test_row_geometry_agrees():
    t = template()
    assert t.height == 14 * t.m1_pitch
    assert t.site_width == t.m2_pitch and t.m2_offset == t.site_width // 2
    assert t.nwell_overhang == t.strip_width // 2 + nm(rules()["NW_e"])
    assert t.nwell_top == t.height + t.strip_width // 2 + nm(rules()["NW_e"])
    assert t.nwell_bottom == t.ntap_middle[0] - nm(rules()["NW_e"])
    assert t.nwell_bottom - t.ptap_middle[1] >= nm(rules()["NW_f"])
    assert t.m1_tracks()[0] == 2 * t.m1_pitch and t.m1_tracks()[-1] == 12 * t.m1_pitch


# RESERVED COLUMNS
@pytest.mark.parametrize("sites, strips", [
    (1, []), (2, []), (12, []), (13, []), (14, []), (15, [12]), (16, [12]), (25, [12]), (26, [12]),
    (27, [12, 24]), (48, [12, 24, 36]), (49, [12, 24, 36]), (50, [12, 24, 36]), (51, [12, 24, 36, 48]),
])
def test_inner_columns_get_strips_unless_in_the_last_two_sites(sites, strips):
    t = template()
    assert t.contact_columns(sites) == [0]
    assert t.strip_columns(sites) == strips
    assert t.vertical_strips(sites)[1:-1] == [column * t.site_width + t.site_width // 2 for column in strips]


def test_vertical_strips_include_both_edges():
    t = template()
    assert t.vertical_strips(48) == [0, 6000, 11760, 17520, 23040]


@pytest.mark.parametrize("key, value", [("reserved_column_step", 0), ("inner_strip_sites_right", -1)])
def test_unusable_column_rule_raises(tmp_path, key, value):
    (tmp_path / "tech").mkdir()
    text = (ROOT / "tech" / "template.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
    (tmp_path / "tech" / "template.toml").write_text(text.replace(line, f"{key} = {value}"))
    with pytest.raises(BuildError, match=f"tech/template.toml: {key} {value} is below"):
        template(tmp_path)


def edited_template(tmp_path, **values):
    """A copy of tech/template.toml with some keys of the given values, loaded as the template."""
    (tmp_path / "tech").mkdir()
    text = (ROOT / "tech" / "template.toml").read_text()
    for key, value in values.items():
        line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
        text = text.replace(line, f"{key} = {value}")
    (tmp_path / "tech" / "template.toml").write_text(text)
    return template(tmp_path)


def test_strip_one_site_from_the_right_edge_raises(tmp_path):
    # 0.72 um from the edge strip leaves 0.36 um of pSD, which Magic closes.
    with pytest.raises(BuildError, match=r"inner_strip_sites_right 1 is below 2, .* 0\.370 um and less"):
        edited_template(tmp_path, inner_strip_sites_right=1)


@pytest.mark.parametrize("closed_gap, least", [(0.355, 1), (0.36, 2), (0.835, 2), (0.84, 3)])
def test_least_sites_right_follows_the_closed_gap(tmp_path, closed_gap, least):
    # A gap exactly as wide as the closed gap is closed too.
    t = edited_template(tmp_path, closed_gap=closed_gap, inner_strip_sites_right=3)
    assert t.least_sites_right() == least


def test_site_of_no_width_raises(tmp_path):
    with pytest.raises(BuildError, match=r"site width 0\.000 um is not positive"):
        edited_template(tmp_path, width=0.0)


def test_reserved_column_step_of_one_site_raises(tmp_path):
    with pytest.raises(BuildError, match=r"reserved_column_step 1 leaves 0\.120 um of pSD"):
        edited_template(tmp_path, reserved_column_step=1)


@pytest.mark.parametrize("sites", range(2, 100))
def test_neighbouring_ptap_strips_keep_their_psd_apart(sites):
    t = template()
    centres = t.vertical_strips(sites)
    for left, right in zip(centres, centres[1:]):
        assert t.psd_gap(right - left) > t.psd_closed_gap, (sites, left, right)


def magic_psd_pieces(folder, gap: int) -> int:
    """pSD pieces that Magic writes for two parallel ptap strips with the given pSD gap."""
    t = template()
    name = f"ek_gap_{gap}"
    left = t.strip_width + gap + 2 * t.psd_rim
    script = folder / f"{name}.tcl"
    script.write_text("\n".join([
        "drc off", f"load {name} -silent", "snap internal", "units microns",
        f"box values 0 0 {t.strip_width / 1000:.3f} 3.000", "paint psd",
        f"box values {left / 1000:.3f} 0 {(left + t.strip_width) / 1000:.3f} 3.000", "paint psd",
        f"gds write {name}.gds", "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and (folder / f"{name}.gds").is_file(), result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    cell = layout.cell(name)
    assert not db.Region(cell.begin_shapes_rec(layout.find_layer(*ACTIV))).is_empty()
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*PSD))).merged().count()


@pytest.mark.tools
def test_magic_closes_exactly_the_closed_gap(tmp_path):
    t = template()
    assert magic_psd_pieces(tmp_path, t.psd_closed_gap) == 1
    assert magic_psd_pieces(tmp_path, t.psd_closed_gap + GRID_NM) == 2


def test_missing_column_rule_raises(tmp_path):
    (tmp_path / "tech").mkdir()
    text = (ROOT / "tech" / "template.toml").read_text()
    (tmp_path / "tech" / "template.toml").write_text(text.replace("inner_strip_sites_right = 2\n", ""))
    with pytest.raises(BuildError, match="missing key 'inner_strip_sites_right'"):
        template(tmp_path)
