import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.benches import dice_sizing, domino, latch, upset
from emberkeep.cells.dice_sizes import LATCH, ROLES, DiceSizes

ROOT = Path(__file__).resolve().parents[1]
LATCH_CDL = ROOT / "schematics" / "ek_dice_dlhq_1.cdl"
SS = domino.corners()["ss"]
TT = domino.corners()["tt"]


# SCHEMATIC
def expected_devices() -> dict[str, tuple[str, str, str, str]]:
    """Drain, gate, source and bulk of every device, from the circuit description."""
    out = {}

    def inverter(stem, a, y):
        out[f"MN{stem}"] = (y, a, "VSS", "VSS")
        out[f"MP{stem}"] = (y, a, "VDD", "VDD")

    for node in range(1, 5):
        before, after = (node + 2) % 4 + 1, node % 4 + 1
        inverter(f"CKB{node}", "GATE", f"GB{node}")
        inverter(f"CK{node}", f"GB{node}", f"G{node}")
        if node in (1, 3):
            inverter(f"DB{node}", "D", f"DB{node}")
            inverter(f"DI{node}", f"DB{node}", f"DI{node}")
        else:
            inverter(f"DI{node}", "D", f"DI{node}")
        out[f"MNT{node}"] = (f"X{node}", f"G{node}", f"DI{node}", "VSS")
        out[f"MPT{node}"] = (f"X{node}", f"GB{node}", f"DI{node}", "VDD")
        out[f"MPL{node}"] = (f"X{node}", f"X{before}", "VDD", "VDD")
        out[f"MNL{node}"] = (f"X{node}", f"X{after}", "VSS", "VSS")
    inverter("Q1", "X1", "NQ")
    inverter("Q", "NQ", "Q")
    inverter("Q3", "X3", "NQ3")
    return out


def width_mismatches(path: Path, sizes: DiceSizes) -> list[str]:
    schematic = domino.read_schematic(path)
    if set(schematic.devices) != set(ROLES):
        raise BuildError(f"{path.name}: devices differ from the roles of DiceSizes")
    return [name for name, device in schematic.devices.items()
            if not math.isclose(device.microns("w"), sizes.width(name), abs_tol=1e-6)]


def test_schematic_is_the_planned_circuit():
    schematic = domino.read_schematic(LATCH_CDL)
    assert schematic.name == "ek_dice_dlhq_1" and schematic.ports == ["D", "GATE", "Q", "VDD", "VSS"]
    assert len(schematic.devices) == 50
    assert {name: device.nets for name, device in schematic.devices.items()} == expected_devices()
    for name, device in schematic.devices.items():
        assert device.model == ("sg13_lv_nmos" if name.startswith("MN") else "sg13_lv_pmos")
        assert device.microns("l") == pytest.approx(0.13) and device.params["ng"] == "1" and device.params["m"] == "1"


def test_schematic_widths_equal_the_sizes():
    assert width_mismatches(LATCH_CDL, LATCH) == []


def test_a_resized_device_is_found(tmp_path):
    copy = domino.write_variant(LATCH_CDL, tmp_path / "latch.cdl", {"MNQ3": {"w": "0.31u"}})
    assert width_mismatches(copy, LATCH) == ["MNQ3"]
    assert width_mismatches(LATCH_CDL, replace(LATCH, out2_n=0.60)) == ["MNQ"]


@pytest.mark.parametrize("role, width, fits", [
    ("loop_n", 0.29, False), ("loop_n", 0.30, True), ("loop_n", 1.08, True), ("loop_n", 1.09, False),
    ("loop_p", 1.09, False), ("loop_p", 1.10, True), ("loop_p", 1.88, True), ("loop_p", 1.89, False),
])
def test_widths_held_to_the_layout_limits(role, width, fits):
    if fits:
        assert getattr(replace(LATCH, **{role: width}), role) == width
    else:
        with pytest.raises(BuildError, match=role):
            replace(LATCH, **{role: width})


# SIZING BENCH
def test_skew_is_symmetric_and_refuses_a_zero_delay():
    assert dice_sizing.skew(300e-12, 330e-12) == dice_sizing.skew(330e-12, 300e-12) == pytest.approx(30 / 315)
    with pytest.raises(BuildError, match="not positive"):
        dice_sizing.skew(0.0, 300e-12)


def sweep_point(sizes: DiceSizes, skew_tt: float, written: bool = True) -> dice_sizing.Point:
    delays = {"tt": dice_sizing.ClockToQ(100e-12 * (1 + skew_tt), 100e-12), "ss": dice_sizing.ClockToQ(1e-10, 1e-10)}
    levels = {node: 0.0 if level == 0 or not written else SS.vdd
              for node, level in dice_sizing.expected(1).items()}
    return dice_sizing.Point(sizes, delays, {1: dice_sizing.Write(1e-9, 1, levels, SS.vdd),
                                             0: dice_sizing.Write(1e-9, 1, levels, SS.vdd)})


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_total_that_meets(order):
    small, large = replace(LATCH, out2_n=0.40), replace(LATCH, out2_n=0.70)
    points = [sweep_point(large, 0.05), sweep_point(small, 0.05)][::order]
    assert dice_sizing.pick(points).sizes == small
    points = [sweep_point(large, 0.05), sweep_point(small, 0.11)][::order]
    assert dice_sizing.pick(points).sizes == large
    points = [sweep_point(large, 0.05, written=False), sweep_point(small, 0.11)][::order]
    assert dice_sizing.pick(points) is None


@pytest.mark.parametrize("level, off", [(0.101, True), (0.099, False)])
def test_a_node_off_its_rail_by_more_than_the_margin_is_not_written(level, off):
    levels = {node: value * SS.vdd for node, value in dice_sizing.expected(0).items()}
    levels["X3"] = level * SS.vdd
    assert dice_sizing.off_nodes(levels, 0, SS.vdd) == (["X3"] if off else [])


def fake_writes(monkeypatch, least_setup_s: float):
    def write(netlist, corner, run_dir, value, setup_s=1e-9, progress=None, name=""):
        level = value if setup_s >= least_setup_s else 1 - value
        levels = {node: (bit if level == value else 1 - bit) * corner.vdd
                  for node, bit in dice_sizing.expected(value).items()}
        return dice_sizing.Write(setup_s, value, levels, corner.vdd)
    monkeypatch.setattr(dice_sizing, "write", write)


def test_least_setup_is_bracketed_and_bisected(monkeypatch, tmp_path):
    fake_writes(monkeypatch, 0.1234e-9)
    search = dice_sizing.least_setup(LATCH_CDL, SS, tmp_path, 1, steps=8)
    assert search.runs == 10 and search.bracket[1] < 0.1234e-9 <= search.value
    assert search.value - search.bracket[1] == pytest.approx(1.3e-9 / 2 ** 8)


@pytest.mark.parametrize("least, message", [(2e-9, "no passing end"), (-1e-9, "no failing end")])
def test_setup_bracket_without_a_crossing_raises(monkeypatch, tmp_path, least, message):
    fake_writes(monkeypatch, least)
    with pytest.raises(BuildError, match=message):
        dice_sizing.least_setup(LATCH_CDL, SS, tmp_path, 0)


@pytest.mark.parametrize("levels, message", [
    ((0.0, 1.2, 1.2, 0.0), None),
    ((1.2, 1.2, 1.2, 0.0), "low to high"),       # Q already high before GATE rises
    ((0.0, 1.2, 0.0, 0.0), "high to low"),       # Q never high, so the falling edge is some other edge
])
def test_clock_to_q_checks_each_output_edge(monkeypatch, tmp_path, levels, message):
    rise_before, rise_after, fall_before, fall_after = levels
    values = {"q_rise_before": rise_before, "q_rise_after": rise_after, "q_fall_before": fall_before,
              "q_fall_after": fall_after, "t_rise": 3e-10, "t_fall": 3.2e-10}
    monkeypatch.setattr(dice_sizing, "run_deck", lambda deck, run_dir, name: values)
    if message is None:
        assert dice_sizing.clock_to_q(LATCH_CDL, TT, tmp_path).fall_s == 3.2e-10
    else:
        with pytest.raises(BuildError, match=message):
            dice_sizing.clock_to_q(LATCH_CDL, TT, tmp_path)


# UPSET DECK
def exp_sources(deck: str) -> list[tuple[str, float, float, float, float]]:
    pattern = re.compile(r"^IHIT\d+ 0 (\S+) EXP\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", re.M)
    return [(net, float(peak), float(delay), float(rise), float(fall))
            for net, peak, delay, rise, _, fall in pattern.findall(deck)]


def pulse_charge(peak: float, rise: float, fall: float) -> float:
    step = rise / 50
    return sum(peak * (math.exp(-index * step / fall) - math.exp(-index * step / rise)) * step
               for index in range(int(40 * fall / step)))


@pytest.mark.parametrize("value", [0, 1])
def test_chained_deck_hits_every_group_net(tmp_path, value):
    chain = upset.chained_deck(LATCH_CDL, SS, value, 30e-15, tmp_path)
    sources = exp_sources(chain.deck)
    assert len(sources) == len(chain.hits) == 32
    storage = {net: math.copysign(1, peak) for net, peak, *_ in sources if net.startswith("hit_x")}
    stored = dice_sizing.expected(value)
    assert storage == {f"hit_x{node}": (-1 if stored[f"X{node}"] else 1) for node in range(1, 5)}
    others = [(net, math.copysign(1, peak)) for net, peak, *_ in sources if not net.startswith("hit_x")]
    assert len(set(others)) == len(others) == 28
    subckt = (tmp_path / "ek_dice_dlhq_1_hit.sp").read_text()
    assert ".subckt ek_dice_dlhq_1 D GATE Q VDD VSS X1 GB1 G1 DB1 DI1 X2 GB2 G2 DI2" in subckt
    times = [delay for _, _, delay, _, _ in sources]
    assert times == sorted(times) and all(later - earlier >= 2e-9 for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("charge", [30e-15, 300e-15])
def test_hit_charge_is_the_pulse_integral(tmp_path, charge):
    for _, peak, _, rise, fall in exp_sources(upset.chained_deck(LATCH_CDL, TT, 1, charge, tmp_path).deck):
        assert abs(pulse_charge(abs(peak), rise, fall) - charge) <= 0.02 * charge


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" X3 ", " X5 "), "has no net X3"),
    (lambda text: text.replace(".ENDS", ""), "has no .ENDS"),
    (lambda text: text.replace("GATE Q VDD VSS\n", "GATE Q VDD\n", 1), "has no pin VSS"),
    (lambda text: text.replace("MNL4 X4 X1 VSS VSS", "MNL4 X4 X1 VSS"), "four nets"),
    (lambda text: text.replace("* OUTPUT", "K1 L1 L2 0.5"), "not understood"),
])
def test_garbled_netlist_raises(tmp_path, edit, message):
    path = tmp_path / "garbled.cdl"
    path.write_text(edit(LATCH_CDL.read_text()))
    with pytest.raises(BuildError, match=message):
        upset.chained_deck(path, TT, 0, 30e-15, tmp_path / "run")


def check_values(chain: upset.Chain, value: int, vdd: float, wrong: dict[int, str], flagged: set[int]):
    levels = upset.stored_levels(value)
    values = {f"start_{node.lower()}": level * vdd for node, level in levels.items()}
    for index in range(len(chain.hits)):
        for node, level in levels.items():
            flipped = wrong.get(index) == node
            values[f"c{index:02d}_{node.lower()}"] = (1 - level if flipped else level) * vdd
        values[f"c{index:02d}_flag"] = 1.0 if index in flagged else 0.0
    return values


def test_judge_counts_a_flip_and_trusts_no_flag_that_disagrees(tmp_path):
    chain = upset.chained_deck(LATCH_CDL, TT, 1, 30e-15, tmp_path)
    values = check_values(chain, 1, TT.vdd, {5: "X2"}, {5})
    assert upset.judge(chain, values, 1, TT.vdd, "case") == [chain.hits[5]]
    with pytest.raises(BuildError, match="flag disagrees"):
        upset.judge(chain, check_values(chain, 1, TT.vdd, {5: "X2"}, set()), 1, TT.vdd, "case")
    with pytest.raises(BuildError, match="flag disagrees"):
        upset.judge(chain, check_values(chain, 1, TT.vdd, {}, {7}), 1, TT.vdd, "case")
    del values["c31_q"]
    with pytest.raises(BuildError, match="no c31_q"):
        upset.judge(chain, values, 1, TT.vdd, "case")


# SCHEMATIC RUNS
@pytest.mark.tools
def test_schematic_writes_at_ss_and_meets_the_skew(tmp_path):
    for value in (0, 1):
        assert dice_sizing.write(LATCH_CDL, SS, tmp_path / f"write{value}", value).written
    assert dice_sizing.clock_to_q(LATCH_CDL, SS, tmp_path / "clkq").skew <= dice_sizing.SKEW_MAX


# EXTRACTED NETLIST
GROUP_PORTS = "D GATE Q VDD VSS X1 GB1 G1 DB1 DI1 X2 GB2 G2 DI2 X3 GB3 G3 DB3 DI3 X4 GB4 G4 DI4"


def magic_netlist(root: Path, rename: dict[str, str] | None = None) -> Path:
    """The schematic as Magic writes it: devices X0 onwards, internal nets in lower case, wire capacitors."""
    schematic = domino.read_schematic(LATCH_CDL)
    pins = schematic.ports
    rename = rename or {}
    name = lambda net: net if net in pins else rename.get(net.lower(), net.lower())
    lines = ["* ek_dice_dlhq_1, extracted by Magic", f".subckt ek_dice_dlhq_1 {' '.join(pins)}"]
    for index, device in enumerate(schematic.devices.values()):
        lines.append(f"X{index} {' '.join(name(net) for net in device.nets)} {device.model} "
                     f"w={device.params['w']} l={device.params['l']} pre_layout=0")
    lines += [f"Cw0 D {name('x1')} 6.9e-15", f"Cw1 {name('gb1')} VSS 2.6e-16", ".ends ek_dice_dlhq_1"]
    path = root / "build" / "extracted" / "ek_dice_dlhq_1.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lower_case_extracted_latch_is_found_and_its_ports_extended(tmp_path):
    path = magic_netlist(tmp_path)
    assert latch.latch_netlist("extracted", tmp_path) == path
    chain = upset.chained_deck(latch.latch_netlist("extracted", tmp_path), TT, 1, 30e-15, tmp_path / "run")
    subckt = (tmp_path / "run" / "ek_dice_dlhq_1_hit.sp").read_text()
    assert f".subckt ek_dice_dlhq_1 {GROUP_PORTS}\n" in subckt
    assert "Cw0 D x1 6.9e-15" in subckt and "X49 " in subckt
    assert len(exp_sources(chain.deck)) == 32
    assert "XDUT d gate q vdd vss hit_x1 hit_gb1 hit_g1 hit_db1 hit_di1 hit_x2 " in chain.deck


@pytest.mark.parametrize("net", ["di4", "x3"])
def test_extracted_latch_without_a_group_net_raises(tmp_path, net):
    path = magic_netlist(tmp_path, {net: "a_n120_340#"})
    with pytest.raises(BuildError, match=f"has no net {net.upper()}$"):
        upset.chained_deck(path, SS, 0, 300e-15, tmp_path / "run")


def test_missing_or_stale_extracted_latch_raises(tmp_path):
    with pytest.raises(BuildError, match="no extracted netlist"):
        latch.latch_netlist("extracted", tmp_path)
    path = magic_netlist(tmp_path)
    layout = tmp_path / "build" / "gds" / "ek_dice_dlhq_1.gds"
    layout.parent.mkdir(parents=True)
    layout.write_bytes(b"")
    os.utime(path, (1e9, 1e9))
    with pytest.raises(BuildError, match="older than"):
        latch.latch_netlist("extracted", tmp_path)
    with pytest.raises(BuildError, match="not found"):
        latch.latch_netlist(str(tmp_path / "nokit.spice"), tmp_path)


def netlist_check(tt: tuple[float, float], ss: tuple[float, float], written: bool = True) -> dice_sizing.Check:
    delays = {"tt": dice_sizing.ClockToQ(tt[0] * 1e-12, tt[1] * 1e-12),
              "ss": dice_sizing.ClockToQ(ss[0] * 1e-12, ss[1] * 1e-12)}
    levels = {node: SS.vdd * level for node, level in dice_sizing.expected(1).items()}
    if not written:
        levels["X4"] = SS.vdd
    return dice_sizing.Check(LATCH_CDL, delays, {1: dice_sizing.Write(1e-9, 1, levels, SS.vdd),
                                                 0: dice_sizing.Write(1e-9, 1, dict(levels), SS.vdd)})


# 110.5 ps against 100 ps is a skew of 9.98%, 110.6 ps one of 10.07%.
@pytest.mark.parametrize("inside, past", [((110.5, 100.0), (110.6, 100.0)), ((100.0, 110.5), (100.0, 110.6))])
def test_netlist_check_misses_on_either_corner_just_past_the_skew(inside, past):
    level = (100.0, 101.0)
    assert netlist_check(inside, level).meets and netlist_check(level, inside).meets
    for tt, ss in ((past, level), (level, past)):
        result = netlist_check(tt, ss)
        assert not result.meets
        report = dice_sizing.check_report(result, 1.0, 3)
        assert "misses a target" in report and report.count(" no\n") == 1
    assert not netlist_check(level, level, written=False).meets
