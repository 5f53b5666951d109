import os
import time
from pathlib import Path

import pytest

from emberkeep import BuildError, spice
from emberkeep.characterise import drive

CASES = Path(__file__).parent / "cases" / "spice"

# Total widths of schematics/ek_inv_2.cdl, two fingers each
NMOS_WIDTH_UM = 1.48
PMOS_WIDTH_UM = 2.24


def made_up(cell: str, weaker: float = 0.0) -> drive.Drive:
    """Kit-like figures, with our cell weaker by a fraction: delays times 1 + weaker, currents times 1 - weaker."""
    return drive.Drive(cell, 56e-12 * (1 + weaker), 61e-12 * (1 + weaker),
                       507e-6 * (1 - weaker), 387e-6 * (1 - weaker))


KIT = made_up("kit")


# COMPARISON
@pytest.mark.parametrize("weaker, passes", [
    (0.105, False),
    (-0.105, False),
    (0.095, True),
    (-0.095, True),
    (0.10, True),
    (-0.10, True),
])
def test_limit_in_both_directions(weaker, passes):
    both = made_up("ours", weaker)
    delays = drive.Drive("ours", both.fall_delay_s, both.rise_delay_s, KIT.pull_down_a, KIT.pull_up_a)
    currents = drive.Drive("ours", KIT.fall_delay_s, KIT.rise_delay_s, both.pull_down_a, both.pull_up_a)
    for ours in (both, delays, currents):
        comparison = drive.compare(ours, KIT)
        assert comparison.worst.deviation == pytest.approx(abs(weaker))
        assert comparison.passed is passes


@pytest.mark.parametrize("fall, rise, edge, deviation", [
    (1.04, 1.08, "rise", 0.08),
    (1.08, 1.04, "fall", 0.08),
    (1.05, 1.12, "rise", 0.12),
    (1.12, 1.05, "fall", 0.12),
    (0.88, 1.09, "fall", 0.12),
    (1.09, 0.88, "rise", 0.12),
])
def test_worst_edge_is_picked(fall, rise, edge, deviation):
    delays = drive.Drive("ours", KIT.fall_delay_s * fall, KIT.rise_delay_s * rise,
                         KIT.pull_down_a, KIT.pull_up_a)
    currents = drive.Drive("ours", KIT.fall_delay_s, KIT.rise_delay_s,
                           KIT.pull_down_a * fall, KIT.pull_up_a * rise)
    for ours, figure in ((delays, "delay"), (currents, "pull-down" if edge == "fall" else "pull-up")):
        comparison = drive.compare(ours, KIT)
        assert (comparison.worst.edge, comparison.worst.figure) == (edge, figure)
        assert comparison.worst.deviation == pytest.approx(deviation)
        assert comparison.passed is (deviation <= 0.10)


@pytest.mark.parametrize("field", ["fall_delay_s", "rise_delay_s", "pull_down_a", "pull_up_a"])
def test_one_figure_alone_fails(field):
    figures = {name: getattr(KIT, name) for name in ("fall_delay_s", "rise_delay_s", "pull_down_a", "pull_up_a")}
    figures[field] *= 1.105
    comparison = drive.compare(drive.Drive("ours", **figures), KIT)
    assert not comparison.passed
    assert comparison.worst.ratio == pytest.approx(1.105)


def test_ratio_is_ours_over_kit():
    ours = drive.Drive("ours", 60e-12, 61e-12, 507e-6, 387e-6)
    fall_delay = drive.compare(ours, KIT).ratios[0]
    assert (fall_delay.edge, fall_delay.figure) == ("fall", "delay")
    assert fall_delay.ratio == pytest.approx(60 / 56)


# NETLISTS
def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BuildError, match="no extracted netlist"):
        drive.measure("ek_inv_2", root=tmp_path)


def test_stale_netlist_raises(tmp_path):
    netlist = tmp_path / drive.EXTRACT_FOLDER / "netlists" / "ek_inv_2.spice"
    layout = tmp_path / "build" / "gds" / "ek_inv_2.gds"
    for path in (netlist, layout):
        path.parent.mkdir(parents=True)
        path.write_text("")
    os.utime(netlist, (time.time() - 60, time.time() - 60))
    with pytest.raises(BuildError, match="older than"):
        drive.netlist("ek_inv_2", tmp_path)


def test_port_order_follows_subckt_line(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n.SUBCKT cell Y\n+ A VDD\n+ VSS\nX0 Y A VSS VSS n\n.ends\n")
    ports = drive.subckt_ports(path, "cell")
    assert ports == ["Y", "A", "VDD", "VSS"]
    assert "XDELAY y a vdd vss cell" in drive.deck("cell", ports)


def test_unexpected_ports_raise(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VPWR VGND\n.ends\n")
    with pytest.raises(BuildError, match="expected"):
        drive.subckt_ports(path, "cell")


def test_deck_runs_one_thread():
    spice.check_threads(drive.deck("cell", list(drive.PORTS)), "cell")


# SIMULATION
@pytest.fixture(scope="module")
def drives() -> dict[str, drive.Drive]:
    drive.extract([drive.OURS, drive.KIT])
    return {cell: drive.measure(cell) for cell in (drive.OURS, drive.KIT)}


@pytest.mark.tools
def test_drive_against_kit(drives):
    comparison = drive.compare(drives[drive.OURS], drives[drive.KIT])
    print(drive.report(list(drives.values()), comparison))
    assert comparison.passed, drive.report(list(drives.values()), comparison)


@pytest.mark.tools
def test_currents_scale_with_width(drives, tmp_path):
    # Hand check: on-current of a 1 um device times the drawn width.
    per_um = spice.run_deck((CASES / "device_current.sp").read_text(), tmp_path, "device_current")
    pull_down = per_um["nmos_per_um"] * NMOS_WIDTH_UM
    pull_up = per_um["pmos_per_um"] * PMOS_WIDTH_UM
    ours = drives[drive.OURS]
    assert ours.pull_down_a == pytest.approx(pull_down, rel=0.10)
    assert ours.pull_up_a == pytest.approx(pull_up, rel=0.10)

    # The check must tell the edges apart.
    assert ours.pull_up_a != pytest.approx(pull_down, rel=0.10)
    assert ours.pull_down_a != pytest.approx(pull_up, rel=0.10)

    # Weaker pull-up, so slower rise
    assert ours.rise_delay_s > ours.fall_delay_s


def test_command_exit_code(monkeypatch, capsys):
    monkeypatch.setattr(drive, "measure", lambda cell: made_up(cell, 0.2 if cell == drive.OURS else 0.0))
    assert drive.main([]) == 1
    assert "FAIL" in capsys.readouterr().out
    monkeypatch.setattr(drive, "measure", lambda cell: made_up(cell))
    assert drive.main([]) == 0
