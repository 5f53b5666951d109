import shutil
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.checks import klvs, pending

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "klvs"
SCHEMATIC = ROOT / "schematics" / "ek_inv_2.cdl"


@pytest.fixture
def inverter_gds(built_layout, tmp_path) -> Path:
    # Copied so that a layout rebuilt meanwhile cannot pull the file away mid-run.
    gds = tmp_path / "ek_inv_2.gds"
    shutil.copyfile(built_layout / "gds" / "ek_inv_2.gds", gds)
    return gds


# REAL RUNS
@pytest.mark.tools
def test_inverter_matches(inverter_gds, tmp_path):
    result = klvs.run_cell("ek_inv_2", inverter_gds, SCHEMATIC, tmp_path / "run")
    assert result.matched, result.detail
    assert (tmp_path / "run" / "ek_inv_2.lvsdb").is_file()


@pytest.mark.tools
def test_narrow_pmos_mismatches(inverter_gds, tmp_path):
    text = SCHEMATIC.read_text()
    planted = text.replace("w=2.24u", "w=1.12u")
    assert planted != text
    cdl = tmp_path / "ek_inv_2.cdl"
    cdl.write_text(planted)
    result = klvs.run_cell("ek_inv_2", inverter_gds, cdl, tmp_path / "run")
    assert not result.matched
    assert "sg13_lv_pmos parameters differ" in result.detail
    assert "W=2.24" in result.detail and "W=1.12" in result.detail


@pytest.mark.tools
def test_garbled_schematic_raises(inverter_gds, tmp_path):
    with pytest.raises(BuildError, match=r"ek_inv_2: the kit's LVS failed .*Expected '\)'"):
        klvs.run_cell("ek_inv_2", inverter_gds, CASES / "garbled.cdl", tmp_path / "run")


@pytest.mark.tools
def test_tap_cell_gets_the_verdict_the_pending_list_expects(built_layout, tmp_path):
    gds = tmp_path / "ek_tap_1.gds"
    shutil.copyfile(built_layout / "gds" / "ek_tap_1.gds", gds)
    result = klvs.run_cell("ek_tap_1", gds, ROOT / "schematics" / "ek_tap_1.cdl", tmp_path / "run")
    listed_miss = "klvs:ek_tap_1" in pending.rows(ROOT / "signoff" / "pending")
    assert result.cell == "ek_tap_1"
    assert result.matched is not listed_miss, result.detail


@pytest.mark.tools
def test_command_line_on_inverter(built_layout, capsys, monkeypatch):
    monkeypatch.setenv("JOBS", "1")
    assert klvs.main(["ek_inv_2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("klvs 1/1 ek_inv_2: match (")
    assert lines[-1].startswith("klvs: 1 cells in ")


# GUARDS
def test_missing_layout_raises(tmp_path):
    with pytest.raises(BuildError, match=r"ek_inv_2: layout .*nothing\.gds is missing"):
        klvs.run_cell("ek_inv_2", tmp_path / "nothing.gds", SCHEMATIC, tmp_path / "run")


def test_missing_schematic_raises(tmp_path):
    gds = tmp_path / "ek_inv_2.gds"
    gds.write_bytes(b"")
    with pytest.raises(BuildError, match=r"ek_inv_2: schematic .*nothing\.cdl is missing"):
        klvs.run_cell("ek_inv_2", gds, tmp_path / "nothing.cdl", tmp_path / "run")


# VERDICT PARSER
def test_log_without_verdict_raises():
    with pytest.raises(BuildError, match="ek_inv_2: no verdict in"):
        klvs.parse_verdict("ek_inv_2", CASES / "no_verdict_log.txt", CASES / "paired.lvsdb")


def test_log_with_both_verdicts_raises(tmp_path):
    log = tmp_path / "both.log"
    log.write_text((CASES / "match_log.txt").read_text() + "x : ERROR : Netlists don't match\n")
    with pytest.raises(BuildError, match="both a match and a mismatch"):
        klvs.parse_verdict("ek_inv_2", log, CASES / "paired.lvsdb")


def test_missing_report_raises(tmp_path):
    with pytest.raises(BuildError, match="ek_inv_2: the kit's LVS wrote no report"):
        klvs.parse_verdict("ek_inv_2", CASES / "match_log.txt", tmp_path / "ek_inv_2.lvsdb")


def test_report_that_is_not_one_raises():
    with pytest.raises(BuildError, match="ek_inv_2: cannot read report"):
        klvs.parse_verdict("ek_inv_2", CASES / "match_log.txt", CASES / "garbled.cdl")


def test_match_without_compared_circuit_raises():
    with pytest.raises(BuildError, match="reports a match, but .* compares no circuit ek_inv_2"):
        klvs.parse_verdict("ek_inv_2", CASES / "match_log.txt", CASES / "empty.lvsdb")


def test_paired_report_and_match_log_match():
    assert klvs.parse_verdict("ek_inv_2", CASES / "match_log.txt", CASES / "paired.lvsdb").matched


def test_ports_without_layout_nets_do_not_match():
    verdict = klvs.parse_verdict("ek_tap_1", CASES / "match_log.txt", CASES / "portless.lvsdb")
    assert not verdict.matched
    assert verdict.detail == "ports without a counterpart: VDD, VSS"


def test_label_on_an_inner_node_matches():
    assert klvs.parse_verdict("ek_dor4_foot_1", CASES / "match_log.txt", CASES / "inner_label.lvsdb").matched


@pytest.mark.parametrize("case", ["misplaced_label", "port_unpaired"])
def test_label_on_another_net_or_a_port_does_not_match(case):
    verdict = klvs.parse_verdict("ek_dor4_foot_1", CASES / "match_log.txt", CASES / f"{case}.lvsdb")
    assert not verdict.matched
    assert verdict.detail == "ports without a counterpart: DYN"


def fake_project(tmp_path, monkeypatch, pending_text: str, matched: dict[str, bool]):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ember_keep.toml").write_text('[library]\ncells = ["ek_inv_2", "ek_tap_1"]\n')
    (tmp_path / "signoff" / "pending").write_text(pending_text)
    monkeypatch.setattr(klvs, "project_root", lambda: tmp_path)

    def run(cell, gds, cdl, run_dir, timeout_s=0):
        return klvs.Result(cell, matched[cell], 0.1, "" if matched[cell] else "made-up mismatch", run_dir)

    monkeypatch.setattr(klvs, "run_cell", run)


def test_listed_miss_does_not_fail(tmp_path, monkeypatch, capsys):
    fake_project(tmp_path, monkeypatch, "klvs:ek_tap_1  no devices to compare\n", {"ek_inv_2": True, "ek_tap_1": False})
    assert klvs.main([]) == 0
    assert "listed miss: no devices to compare" in capsys.readouterr().out


def test_unlisted_mismatch_fails(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch, "klvs:ek_tap_1  no devices to compare\n", {"ek_inv_2": False, "ek_tap_1": False})
    assert klvs.main([]) == 1


def test_miss_for_a_cell_outside_the_library_fails(tmp_path, monkeypatch, capsys):
    fake_project(tmp_path, monkeypatch, "klvs:ek_no_such_cell  made up\n", {"ek_inv_2": True, "ek_tap_1": True})
    assert klvs.main([]) == 1
    assert "klvs:ek_no_such_cell names a cell that is not in [library]" in capsys.readouterr().err


def test_listed_miss_that_matches_fails(tmp_path, monkeypatch, capsys):
    fake_project(tmp_path, monkeypatch, "klvs:ek_tap_1  no devices to compare\n", {"ek_inv_2": True, "ek_tap_1": True})
    assert klvs.main([]) == 1
    assert "remove klvs:ek_tap_1" in capsys.readouterr().out
