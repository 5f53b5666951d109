import copy
import tomllib

import pytest

from emberkeep import BuildError
from emberkeep.tech import budget_problems, nm, rules, template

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
    (1, []), (2, []), (12, []), (13, []), (14, [12]), (16, [12]), (25, [12]), (26, [12, 24]),
    (48, [12, 24, 36]), (49, [12, 24, 36]), (50, [12, 24, 36, 48]),
])
def test_inner_columns_get_strips_unless_in_the_last_site(sites, strips):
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


def test_missing_column_rule_raises(tmp_path):
    (tmp_path / "tech").mkdir()
    text = (ROOT / "tech" / "template.toml").read_text()
    (tmp_path / "tech" / "template.toml").write_text(text.replace("inner_strip_sites_right = 1\n", ""))
    with pytest.raises(BuildError, match="missing key 'inner_strip_sites_right'"):
        template(tmp_path)
