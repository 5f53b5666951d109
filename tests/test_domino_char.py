import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from emberkeep import BuildError, spice
from emberkeep.characterise import combinational, domino, library, liberty, sweep, verilog
from emberkeep.characterise.combinational import Internal, Logic
from emberkeep.characterise.function import Function
from emberkeep.characterise.model import Corner, Leakage, Library
from emberkeep.characterise.pool import run_jobs
from emberkeep.characterise.sweep import Point

from conftest import ROOT, node_capacitance

CASES = Path(__file__).parent / "cases" / "characterise"
NETLIST = CASES / "dor4_foot.spice"
CELL = "ek_dor4_foot_1"
FUNCTION = Function.parse("X = CLK & (A | B | C | D)")
GATE = domino.domino_of(Logic("X", FUNCTION.inputs, FUNCTION.evaluate))
TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2
SLEWS = (0.0966,)
LOADS = (0.0234, 0.108)
SINGLE = "A&!B&!C&!D|!A&B&!C&!D|!A&!B&C&!D|!A&!B&!C&D"


def point(delay_ps: float) -> Point:
    return Point(delay_ps * 1e-12, 20e-12, 1e-15, 1e-16, 1e-9, 0.0)


# END TO END ON A 1 BY 2 GRID
@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """Every job of the hand-written OR4 at tt on one slew and two loads, on two workers."""
    run_dir = tmp_path_factory.mktemp("domino")
    item = domino.plan(CELL, NETLIST, TT, GATE, run_dir, SLEWS, LOADS)
    run_jobs(item.jobs, 2)
    results = {job.label: job.result for job in item.jobs}
    cell = domino.build_cell(item, 20.0, FUNCTION.liberty(), results)
    return item, results, cell


def timing_groups(text: str) -> list:
    parsed = parse_liberty(text).get_groups("cell")[0]
    output = [pin for pin in parsed.get_groups("pin") if pin.args[0] == "X"][0]
    return output.get_groups("timing")


@pytest.mark.tools
def test_every_arc_type_reaches_liberty(characterised):
    _, results, cell = characterised
    text = liberty.write(Library(TT, [cell]))
    arcs = {(str(group["related_pin"]).strip('"'), str(group["timing_type"])): group
            for group in timing_groups(text)}
    assert set(arcs) == {("A", "combinational_rise"), ("B", "combinational_rise"), ("C", "combinational_rise"),
                         ("D", "combinational_rise"), ("CLK", "combinational_rise"), ("CLK", "combinational_fall")}

    def tables(group) -> set[str]:
        return {table.group_name for table in group.groups}

    def first_row(group, name: str) -> list[float]:
        values = group.get_groups(name)[0]["values"]
        return [float(value) for value in str(values[0]).strip('"').split(",")]

    for pin in GATE.inputs:
        group = arcs[(pin, "combinational_rise")]
        assert str(group["when"]).strip('"') == "CLK"
        assert str(group["timing_sense"]) == "positive_unate"
        assert tables(group) == {"cell_rise", "rise_transition"}
    evaluate, precharge = arcs[("CLK", "combinational_rise")], arcs[("CLK", "combinational_fall")]
    assert str(evaluate["when"]).strip('"') == SINGLE
    assert tables(evaluate) == {"cell_rise", "rise_transition"}
    assert str(precharge["when"]).strip('"') == "A&B&C&D"
    assert tables(precharge) == {"cell_fall", "fall_transition"}

    held = [p.delay * 1e9 for p in results["CLK_fall_A1B1C1D1"][0]]
    assert first_row(precharge, "cell_fall") == pytest.approx(held, rel=1e-5)
    input_a = [p.delay * 1e9 for p in results["A_rise_CLK1B0C0D0"][0]]
    assert first_row(arcs[("A", "combinational_rise")], "cell_rise") == pytest.approx(input_a, rel=1e-5)

    parsed = parse_liberty(text).get_groups("cell")[0]
    assert len(parsed.get_groups("leakage_power")) == 32
    # Charge over swing in pF, from the charges that the plain decks below check.
    for pin in parsed.get_groups("pin"):
        name = pin.args[0]
        if name == "X":
            continue
        charges = results[f"capacitance_{name}"]
        rise = sum(charge for rising, charge in charges if rising) / sum(rising for rising, _ in charges)
        fall = sum(charge for rising, charge in charges if not rising) / sum(not rising for rising, _ in charges)
        assert float(pin["rise_capacitance"]) == pytest.approx(rise / VDD * 1e12, rel=1e-5)
        assert float(pin["fall_capacitance"]) == pytest.approx(-fall / VDD * 1e12, rel=1e-5)
        assert float(pin["capacitance"]) == pytest.approx((rise - fall) / 2 / VDD * 1e12, rel=1e-5)
    assert [power.group_name for power in parsed.get_groups("pin")[-1].get_groups("internal_power")[0].groups] == \
        ["rise_power"]


@pytest.mark.tools
def test_input_arc_rises_from_the_precharged_state(characterised):
    _, results, _ = characterised
    for pin in GATE.inputs:
        for measured in results[f"{pin}_rise_CLK1" + "".join(f"{other}0" for other in GATE.inputs if other != pin)][0]:
            assert abs(measured.initial) < 0.005 * VDD
            assert 20e-12 < measured.delay < 1e-9
    precharge = results["CLK_fall_A1B1C1D1"][0][0]
    assert precharge.initial > 0.995 * VDD


@pytest.mark.tools
def test_verilog_paths_lie_in_their_tables(characterised, tmp_path):
    _, _, cell = characterised
    text = verilog.write(cell, FUNCTION, "lib/ember_keep_tt_1p20V_25C.lib")
    paths = re.findall(r"^    (if .*\(\w+ => X\) = \(([0-9.]+)\);)$", text, re.M)
    assert all(path.startswith(f"if (CLK) ({pin} => X)") for (path, _), pin in zip(paths, GATE.inputs))
    assert len(paths) == 6
    # The states that no condition names take the slowest delay of each edge.
    rise = max(value for path, value in paths if "(CLK => X)" in path and "A & B & C & D" not in path)
    fall = next(value for path, value in paths if "if (A & B & C & D) (CLK => X)" in path)
    assert f"    ifnone (CLK => X) = ({rise}, {fall});" in text.splitlines()
    assert [line.split("(")[1].split()[0] for line in text.splitlines() if "ifnone" in line] == [*GATE.inputs, "CLK"]
    arcs = cell.pins[-1].timing
    for (path, value), arc in zip(paths, arcs):
        table = arc.tables["cell_rise" if "cell_rise" in arc.tables else "cell_fall"]
        values = [value for row in table.values for value in row]
        assert float(value) == pytest.approx(verilog.middle(table), abs=5e-5), path
        assert min(values) <= verilog.middle(table) <= max(values), path
    if shutil.which("iverilog"):
        (tmp_path / f"{CELL}.v").write_text(text)
        result = subprocess.run(["iverilog", "-Wall", "-gspecify", "-o", "/dev/null", str(tmp_path / f"{CELL}.v")],
                                capture_output=True, text=True, timeout=30)
        assert result.returncode == 0 and not result.stderr, result.stderr


def test_input_edge_starts_once_the_clock_has_settled():
    fixture, at = domino.scene_fixture(CELL, NETLIST, TT, GATE, domino.input_scene(GATE, "B"))
    [clock] = fixture.edges["CLK"]
    assert fixture.initial["CLK"] == 0 and clock.level == 1
    assert float(clock.at) + float(clock.ramp) + domino.SETTLE_S == pytest.approx(at, rel=1e-6)
    assert [edge.at for edge in fixture.edges["B"]] == ["t0"] and fixture.parameters["t0"] == at
    assert {name: fixture.initial[name] for name in GATE.inputs} == {"A": 0, "B": 0, "C": 0, "D": 0}


# SLOWEST SIDE STATE
@pytest.mark.parametrize("delays", [(10, 20, 40, 30), (40, 30, 20, 10)], ids=["C_slowest", "A_slowest"])
def test_clock_rise_takes_the_slowest_single_input(delays):
    item = domino.plan(CELL, NETLIST, TT, GATE, Path("unused"), (0.0966,), (0.0234,))
    results: dict[str, object] = {scene.label: [[point(100)]] for scene in domino.scenes(GATE)}
    for scene, delay in zip(domino.evaluate_scenes(GATE), delays):
        results[scene.label] = [[point(delay)]]
    results["leakage"] = [Leakage("CLK", 1.0)]
    for pin in (*GATE.inputs, GATE.clock):
        results[f"capacitance_{pin}"] = [(True, 1e-15), (False, -1e-15)]
    cell = domino.build_cell(item, 20.0, FUNCTION.liberty(), results)
    rise = next(arc for arc in cell.pins[-1].timing if arc.related_pin == "CLK" and arc.timing_type.endswith("rise"))
    assert rise.tables["cell_rise"].values[0][0] == pytest.approx(max(delays) * 1e-3)


# PRECHARGE SIDE STATES (R9)
@pytest.mark.parametrize("delays, fails", [
    ({"held": 120e-12, "one": 111e-12, "falling": 94e-12}, None),
    ({"held": 120e-12, "one": 119.9e-12, "falling": 94e-12}, None),
    ({"held": 120e-12, "one": 120.1e-12, "falling": 94e-12}, "one 120.1 ps"),
    ({"held": 120e-12, "one": 111e-12, "falling": 120.1e-12}, "falling 120.1 ps"),
    ({"held": 94e-12, "one": 111e-12, "falling": 120e-12}, "one 111.0 ps, falling 120.0 ps"),
])
def test_held_inputs_must_be_the_slowest_precharge(delays, fails):
    if fails is None:
        domino.check_precharge_states(delays)
    else:
        with pytest.raises(BuildError, match=re.escape(fails)):
            domino.check_precharge_states(delays)


@pytest.mark.parametrize("delays, message", [
    ({"held": 120e-12, "one": 111e-12}, "not held, one and falling"),
    ({"held": None, "one": 111e-12, "falling": 94e-12}, "held is None"),
])
def test_incomplete_precharge_delays_are_refused(delays, message):
    with pytest.raises(BuildError, match=message):
        domino.check_precharge_states(delays)


@pytest.mark.tools
def test_r9_command_prints_three_delays(tmp_path, capsys):
    assert domino.main(["--r9", CELL, "--netlist", str(NETLIST), "--runs", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    delays = {name: float(value) for name, value in
              re.findall(r"X fall, (every data input held high|A alone held high|every data input falling "
                         r"with CLK): ([0-9.]+) ps", printed)}
    assert len(delays) == 3
    assert delays["every data input held high"] > delays["A alone held high"] > \
        delays["every data input falling with CLK"]
    assert "slowest precharge" in printed


# LEAKAGE
@pytest.mark.tools
def test_held_precharged_state_keeps_dyn_high(characterised):
    _, results, _ = characterised
    states = {state.when: state.value for state in results["leakage"]}
    assert len(states) == 32
    # A DYN half way down would let the output stage conduct, some 1 uW against 0.1 nW.
    assert states["CLK&!A&!B&!C&!D"] < 3 * states["!CLK&!A&!B&!C&!D"]


@pytest.mark.tools
def test_operating_point_from_a_low_dyn_is_caught(tmp_path):
    low = Internal("DYN", domino.dynamic_net(GATE).high, "0")
    with pytest.raises(BuildError, match=r"DYN rests at 0\.\d+ V in state CLK&!A&!B&!C&!D, not high"):
        combinational.leakage(CELL, NETLIST, TT, GATE.logic, tmp_path, None, (low,))


# REFUSALS
def test_missing_port_fails(tmp_path):
    netlist = tmp_path / "no_clock.spice"
    netlist.write_text(NETLIST.read_text().replace("A B C D CLK X VDD VSS", "A B C D X VDD VSS"))
    with pytest.raises(BuildError, match=r"no_clock.spice has no port CLK"):
        domino.sweep_scene(CELL, netlist, TT, GATE, domino.precharge_scene(GATE), SLEWS, LOADS, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match=r"garbled.spice holds no .subckt ek_dor4_foot_1"):
        domino.sweep_scene(CELL, CASES / "garbled.spice", TT, GATE, domino.precharge_scene(GATE), SLEWS, LOADS,
                           tmp_path)


@pytest.mark.tools
def test_edge_with_no_crossing_fails(tmp_path, monkeypatch):
    # With every data input low, the clock's rise leaves X low. One run is enough to show it.
    monkeypatch.setattr(sweep, "RETRIES", 0)
    idle = domino.Scene("evaluate", "CLK", tuple((name, 0) for name in GATE.inputs), True, True)
    with pytest.raises(BuildError, match=r"X did not rise after CLK rise .*\(no delay"):
        domino.sweep_scene(CELL, NETLIST, TT, GATE, idle, SLEWS, (0.0234,), tmp_path)


def test_output_off_its_rail_as_the_edge_starts_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(domino, "Session", FakeSession)
    monkeypatch.setattr(domino, "sweep_table", lambda *args: [[Point(50e-12, 20e-12, 0, 0, 1e-9, 0.3)]])
    with pytest.raises(BuildError, match=r"X is at 0.3 V as A starts to rise .* not at the rail of a precharged"):
        domino.sweep_scene(CELL, NETLIST, TT, GATE, domino.input_scene(GATE, "A"), SLEWS, (0.0234,), tmp_path)


class FakeSession:
    def __init__(self, deck: str, run_dir: Path, name: str):
        self.name = name
        self.log = run_dir / f"{name}.log"

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def test_function_that_is_no_domino_or_is_refused():
    xor = Function.parse("X = CLK & (A ^ B)")
    with pytest.raises(BuildError, match="not a clock and the OR of the other inputs"):
        domino.domino_of(Logic("X", xor.inputs, xor.evaluate))


def test_library_takes_domino_families_through_their_own_plan(tmp_path):
    shutil.copyfile(NETLIST, tmp_path / f"{CELL}.spice")
    [item] = library.plan([CELL], set(), [TT], ROOT, str(tmp_path))
    assert isinstance(item, domino.Plan)
    assert item.domino == GATE
    assert sum(job.kind == "table point" for job in item.jobs) == 9


# SECOND SIMULATION
PLAIN = """* {title}
.lib {models} mos_tt
.temp 25
.include {netlist}
VVDD vdd 0 1.2
VVSS vss 0 0
{sources}
CLOAD x 0 23.4f
XDUT a b c d clk x vdd vss ek_dor4_foot_1
.control
set num_threads=1
tran 0.2p 3n
meas tran delay trig v({pin}) val=0.6 {edge}=1 targ v(x) val=0.6 {edge}=1
meas tran drawn integ i(v{pin}) from={start:.6g} to=3n
.endc
.end
"""
RAMP_S = 0.0966e-9 / 0.6


def ramp(start_s: float, level: int) -> str:
    """A clock or input edge at the slew of the compared grid point."""
    return f"{start_s:.6g} {(1 - level) * VDD:g} {start_s + RAMP_S:.6g} {level * VDD:g}"


def sources(levels: dict[str, str]) -> str:
    return "\n".join(f"V{name} {name.lower()} 0 {level}" for name, level in levels.items())


# Label of the compared sweep, switching pin and edge, sources, start of the charge window, and that sweep's
# place among the pin's capacitance charges
PLAIN_CASES = {
    # The clock rises 450 ps before A, not 200 ps as in the characteriser.
    "A_rise_CLK1B0C0D0": ("a", "rise", {"CLK": "PWL(0 0 100p 0 130p 1.2)", "A": f"PWL(0 0 {ramp(580e-12, 1)})",
                                        "B": "0", "C": "0", "D": "0"}, 560e-12, 0),
    "CLK_rise_A1B0C0D0": ("clk", "rise", {"CLK": f"PWL(0 0 {ramp(100e-12, 1)})", "A": "1.2", "B": "0", "C": "0",
                                          "D": "0"}, 80e-12, 0),
    # The gate evaluates first, where the characteriser starts from an operating point.
    "CLK_fall_A1B1C1D1": ("clk", "fall", {"CLK": f"PWL(0 0 100p 0 130p 1.2 {ramp(1e-9, 0)})", "A": "1.2",
                                          "B": "1.2", "C": "1.2", "D": "1.2"}, 980e-12, 4),
}


@pytest.mark.tools
@pytest.mark.parametrize("label", PLAIN_CASES)
def test_one_delay_of_each_arc_type_matches_a_plain_deck(characterised, tmp_path, label):
    """The delay at 0.0966 ns and 0.0234 pF, and the input charge behind the pin capacitance at that point."""
    pin, edge, levels, start, place = PLAIN_CASES[label]
    _, results, _ = characterised
    deck = PLAIN.format(title=f"{CELL} {label}", models=spice.model_lib(), netlist=NETLIST.resolve(),
                        sources=sources(levels), pin=pin, edge=edge, start=start)
    plain = spice.run_deck(deck, tmp_path, label)
    table = results[label][0][0].delay
    assert table == pytest.approx(plain["delay"], rel=0.01, abs=0), \
        f"table {table * 1e12:.1f} ps, plain deck {plain['delay'] * 1e12:.1f} ps"
    rising, charge = results[f"capacitance_{pin.upper()}"][place]
    assert rising == (edge == "rise")
    # approx's own floor of 1e-12 would pass any charge of a few fC.
    assert charge == pytest.approx(-plain["drawn"], rel=0.02, abs=0)


# HAND ESTIMATE
DRIVE = """* ek_dor4_foot_1 output pull-down, precharged, X held at VDD and at VDD/2
.lib {models} mos_tt
.temp 25
.include {netlist}
VVDD vdd 0 1.2
VVSS vss 0 0
VLOW low 0 0
VSTART start 0 1.2
VHALF half 0 0.6
XSTART low low low low low start vdd vss ek_dor4_foot_1
XHALF low low low low low half vdd vss ek_dor4_foot_1
.control
set num_threads=1
op
let pull_a = -(i(vstart) + i(vhalf)) / 2
echo "pull_a = $&pull_a"
.endc
.end
"""


@pytest.mark.tools
def test_precharge_delay_agrees_with_hand_estimate(tmp_path):
    """t = C x VDD / 2 / I at the fastest clock edge and the largest load.

    DYN rises within a few ps of the clock there, so the output NMOS
    discharging the load is nearly the whole delay. A band of 20% catches a
    factor of 2.
    """
    measured = domino.sweep_scene(CELL, NETLIST, TT, GATE, domino.precharge_scene(GATE), (0.0186,), (0.3,),
                                  tmp_path / "sweep")[0][0].delay
    current = spice.run_deck(DRIVE.format(models=spice.model_lib(), netlist=NETLIST.resolve()), tmp_path / "drive",
                             "drive")["pull_a"]
    hand = (0.3e-12 + node_capacitance(NETLIST, "X", "DYN")) * VDD / 2 / current
    assert 0.8 < measured / hand < 1.2, f"sweep {measured * 1e12:.1f} ps, hand {hand * 1e12:.1f} ps"
