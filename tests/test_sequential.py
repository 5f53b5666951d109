import itertools
from functools import cache
from pathlib import Path
from types import SimpleNamespace

import pytest

from emberkeep import BuildError
from emberkeep.characterise import pool, search, sequential
from emberkeep.characterise.model import Corner
from emberkeep.characterise.sweep import EDGE_AT_S, Point, Progress
from emberkeep.flow.extract import extract

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sequential"
FOLDER = "build/test_sequential"
KIT_FLOP = "sg13g2_dfrbp_1"
FLOP = sequential.FlipFlop("CLK", "D", "RESET_B", (("Q", True), ("Q_N", False)))
TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2
FASTEST_S = 0.0186e-9

# A netlist with the flip-flop's ports whose devices name no model of the kit
BAD_MODEL = CASES / "bad_model.spice"


@cache
def kit_flop() -> Path:
    """sg13g2_dfrbp_1 extracted once per session into a folder of its own."""
    return extract([KIT_FLOP], out=FOLDER, root=ROOT) / f"{KIT_FLOP}.spice"


def check(label: str) -> sequential.Check:
    return next(item for item in sequential.checks(FLOP) if item.label == label)


def scene(label: str) -> sequential.Scene:
    return next(item for item in sequential.scenes(FLOP) if item.label == label)


# CONSTRAINT SEARCH
# Figures of this engine on sg13g2_dfrbp_1 at tt, searched from the default bracket. A 30% or a
# 100% delay criterion gives a setup of 250.3 or 229.5 ps at the unequal point, far outside the
# tolerance.
TOLERANCE_PS = 3.0
SETUP_UNEQUAL_PS = 285.08   # D rising at 0.3294 ns, CLK at 0.0186 ns
ONE_POINT_PS = {"hold_rising_D_rise": -14.79, "hold_rising_D_fall": -29.58, "recovery_rising_RESET_B_rise": 172.54,
                "removal_rising_RESET_B_rise": -113.38}


def unequal_setup(netlist: Path, run_dir: Path) -> float:
    setup = check("setup_rising_D_rise")
    with sequential.Bench(KIT_FLOP, netlist, TT, FLOP, setup, run_dir) as bench:
        probe = bench.at(0.3294e-9, FASTEST_S)
        result = search.search(probe, probe.reference.delay, None, probe.default, sequential.WIDEN_FLOOR_S)
    return setup.table_value(result.value_s) * 1e12


@pytest.fixture(scope="module")
def searched(tmp_path_factory) -> dict[str, float]:
    """Each check on its one-point grid and the unequal setup, on two workers, as table values in ps."""
    folder = tmp_path_factory.mktemp("searched")
    netlist = kit_flop()   # extracted once, before the workers start
    jobs = [pool.Job(label, "bisection step", 11,
                     lambda counter, label=label: sequential.sweep_check(KIT_FLOP, netlist, TT, FLOP, check(label),
                                                                         (0.0186,), folder, counter))
            for label in ONE_POINT_PS]
    jobs.append(pool.Job("unequal", "bisection step", 11, lambda counter: unequal_setup(netlist, folder / "unequal")))
    pool.run_jobs(jobs, 2)
    found = {job.label: check(job.label).table_value(job.result[0][0].value_s) * 1e12 for job in jobs[:-1]}
    return {**found, "unequal": jobs[-1].result}


@pytest.mark.tools
def test_setup_at_unequal_slews_holds_its_figure(searched):
    assert searched["unequal"] == pytest.approx(SETUP_UNEQUAL_PS, abs=TOLERANCE_PS)


@pytest.mark.tools
@pytest.mark.parametrize("label", sorted(ONE_POINT_PS))
def test_check_on_a_one_point_grid_holds_its_figure(searched, label):
    assert searched[label] == pytest.approx(ONE_POINT_PS[label], abs=TOLERANCE_PS)


@pytest.mark.tools
def test_failed_ngspice_run_names_the_model(tmp_path):
    with pytest.raises(BuildError, match=r"ngspice failed \(.*sg13_lv_nmosx"):
        sequential.Bench("bad_model", BAD_MODEL, TT, FLOP, check("setup_rising_D_rise"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match=r"netlist .*absent\.spice not found"):
        sequential.Bench(KIT_FLOP, tmp_path / "absent.spice", TT, FLOP, check("setup_rising_D_rise"), tmp_path)


def test_netlist_without_ends_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(BAD_MODEL.read_text().replace(".ends", ""))
    with pytest.raises(BuildError, match="no .ends"):
        sequential.Bench("bad_model", garbled, TT, FLOP, check("setup_rising_D_rise"), tmp_path)


def test_holds_and_removal_pass_late_and_give_the_offset_negated():
    checks = {item.label: item for item in sequential.checks(FLOP)}
    late = {"hold_rising_D_rise", "hold_rising_D_fall", "removal_rising_RESET_B_rise"}
    early = {"setup_rising_D_rise", "setup_rising_D_fall", "recovery_rising_RESET_B_rise"}
    assert set(checks) == late | early
    for label in late:
        assert checks[label].late_passes
        assert checks[label].table_value(-30e-12) == 30e-12
    for label in early:
        assert not checks[label].late_passes
        assert checks[label].table_value(30e-12) == 30e-12


@pytest.mark.parametrize("neighbour", [(0.3294e-9, 0.0186e-9), (0.0186e-9, 0.3294e-9)])
def test_widening_grows_with_either_slew(neighbour):
    assert sequential.widening((0.0186e-9, 0.0186e-9), (0.0186e-9, 0.0186e-9)) == sequential.WIDEN_FLOOR_S
    assert sequential.widening((0.0186e-9, 0.0186e-9), neighbour) == pytest.approx(
        sequential.WIDEN_FLOOR_S + sequential.WIDEN_PER_SLEW * 0.3108e-9)


class ScriptedBench:
    """Stands in for a constraint bench: each run answers from a script."""

    def __init__(self, label: str, script: list[dict]):
        self.check = check(label)
        self.ff = FLOP
        self.corner = TT
        self.output = "Q"
        self.old_value = FLOP.value("Q", self.check.stored)
        self.new_value = self.old_value if self.check.keeps else 1 - self.old_value
        self.expected_slew = 5e-12
        self.session = ScriptedSession(script)

    def tick(self, runs_before: int) -> None:
        pass


def scripted_probe(monkeypatch, label: str, script: list[dict]) -> sequential.Probe:
    bench = ScriptedBench(label, script)
    rising = bench.check.keeps or bench.new_value == 1
    reference_point = Point(150e-12, 15e-12, 0.0, 0.0, 1e-9, 0.0 if rising else VDD)
    monkeypatch.setattr(sequential, "run_point", lambda *args, **kwargs: reference_point)
    return sequential.Probe(bench, 0.3294e-9, FASTEST_S)


def outcome(delay: float | None, final: float, initial: float = 0.0, moved: float | None = None) -> dict:
    return {"delay": delay, "moved": moved, "initial": initial, "final": final}


@pytest.mark.parametrize("answer, expected", [
    (outcome(160e-12, 0.95 * VDD), 160e-12),
    (outcome(160e-12, 0.94 * VDD), None),
    (outcome(None, VDD), None),
])
def test_probe_needs_the_output_at_its_new_rail(monkeypatch, answer, expected):
    probe = scripted_probe(monkeypatch, "setup_rising_D_rise", [answer])
    assert probe(100e-12) == expected


@pytest.mark.parametrize("answer, expected", [
    (outcome(None, 0.0), 0.0),
    (outcome(None, 0.0, moved=300e-12), None),
    (outcome(None, 0.06 * VDD), None),
])
def test_removal_passes_only_where_the_output_stays_cleared(monkeypatch, answer, expected):
    probe = scripted_probe(monkeypatch, "removal_rising_RESET_B_rise", [answer])
    assert probe(-100e-12) == expected


def test_probe_with_the_output_off_its_rail_fails(monkeypatch):
    probe = scripted_probe(monkeypatch, "setup_rising_D_fall", [outcome(160e-12, 0.0, initial=0.9 * VDD)])
    with pytest.raises(BuildError, match="not at its rail.*not held"):
        probe(100e-12)


@pytest.mark.parametrize("label, default_sign", [("setup_rising_D_rise", -1), ("hold_rising_D_rise", 1),
                                                 ("recovery_rising_RESET_B_rise", -1),
                                                 ("removal_rising_RESET_B_rise", 1)])
def test_default_bracket_puts_the_fail_end_on_the_failing_side(monkeypatch, label, default_sign):
    probe = scripted_probe(monkeypatch, label, [])
    fail_end, pass_end = probe.default
    assert fail_end == default_sign * probe.long == -pass_end


@pytest.mark.parametrize("offset_s", [-2e-9, -30e-12, 0.0, 45e-12, 3e-9])
def test_probe_offset_is_between_the_half_crossings_and_the_earlier_edge_starts_the_run(monkeypatch, offset_s):
    probe = scripted_probe(monkeypatch, "setup_rising_D_rise", [])
    clock_at, constrained_at = probe.times(offset_s)
    assert min(clock_at, constrained_at) == pytest.approx(EDGE_AT_S)
    half_crossings = (clock_at + probe.clock_ramp / 2) - (constrained_at + probe.constrained_ramp / 2)
    assert half_crossings == pytest.approx(offset_s)


# PREPARATION
def test_cleared_flop_cannot_store_one():
    with pytest.raises(BuildError, match="cannot store 1"):
        sequential.preparation(FLOP, 1, {"CLK": 0, "D": 1, "RESET_B": 0})


def test_levels_must_name_every_input():
    with pytest.raises(BuildError, match="levels must be given"):
        sequential.preparation(FLOP, 0, {"CLK": 0, "D": 1})


@pytest.mark.parametrize("stored, levels", sequential.states(FLOP))
def test_preparation_reaches_the_state_before_it_is_ready(stored, levels):
    prepared = sequential.preparation(FLOP, stored, levels)
    for pin, level in levels.items():
        edges = prepared.edges.get(pin, [])
        times = [float(edge.at) for edge in edges]
        assert times == sorted(times)
        assert all(time + sequential.prepare_ramp() < prepared.ready for time in times)
        assert (edges[-1].level if edges else prepared.initial[pin]) == level
    writes = [edge for edge in prepared.edges.get("CLK", []) if edge.level == 1]
    assert len(writes) == (1 if levels["RESET_B"] and (stored or levels["CLK"]) else 0)
    if writes:
        assert prepared.initial["D"] == stored


@pytest.mark.parametrize("initial, rising, expected", [
    (0.0049 * VDD, True, True),
    (0.0051 * VDD, True, False),
    (0.9951 * VDD, False, True),
    (0.9949 * VDD, False, False),
    (None, True, False),
])
def test_output_must_start_within_half_a_percent_of_its_rail(initial, rising, expected):
    assert sequential.started(initial, rising, VDD) is expected


# DELAY ARCS
def test_scenes_follow_each_output_polarity():
    assert scene("CLK_rise_Q_rise_D1RESET_B1").stored == 0
    assert scene("CLK_rise_Q_N_fall_D1RESET_B1").stored == 0
    assert scene("CLK_rise_Q_fall_D0RESET_B1").stored == 1
    presets = [item for item in sequential.scenes(FLOP) if item.timing_type == "preset"]
    clears = [item for item in sequential.scenes(FLOP) if item.timing_type == "clear"]
    assert {item.output for item in presets} == {"Q_N"} and len(presets) == 4
    assert {item.output for item in clears} == {"Q"} and len(clears) == 4
    assert all(item.stored == 1 and item.output_rising for item in presets)
    assert all(item.stored == 1 and not item.output_rising for item in clears)


def made_up(delay_s: float) -> Point:
    return Point(delay_s, 10e-12, 0.0, 0.0, 1e-9, 0.0)


def test_clear_takes_the_slowest_side_state_at_each_point():
    clears = [item for item in sequential.scenes(FLOP) if item.output == "Q" and item.timing_type == "clear"]
    delays = ([100e-12, 300e-12], [200e-12, 150e-12], [50e-12, 60e-12], [60e-12, 50e-12])
    results = {item.label: [[made_up(delay) for delay in row]] for item, row in zip(clears, delays)}
    arcs = sequential.delay_arcs(FLOP, clears, results, (0.0186,), (0.001, 0.0234), VDD, 0.0)
    (timing,), _ = arcs["Q"]
    assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("RESET_B", "clear", "positive_unate")
    assert timing.tables["cell_fall"].values[0] == pytest.approx((0.2, 0.3))


class QuietSession:
    """Stands in for an ngspice session where the runs themselves are replaced."""

    def __init__(self, deck: str = "", run_dir: Path | None = None, name: str = "quiet"):
        self.name = name
        self.runs = 0
        self.log = SimpleNamespace(name=f"{name}.log")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def fake_points(monkeypatch, initials: list[float]) -> list[float]:
    """Replace run_point with one that starts the output at each level in turn; returns the edge times asked for."""
    edges = []

    def run_point(session, parameters, pin, output, input_rising, output_rising, vdd, expected_slew, span,
                  edge_at_s, windowed=False, forecast=None):
        edges.append(edge_at_s)
        session.runs += 1
        return Point(100e-12, 10e-12, 0.0, 0.0, 1e-9, initials[len(edges) - 1])

    monkeypatch.setattr(sequential, "Session", QuietSession)
    monkeypatch.setattr(sequential, "run_point", run_point)
    monkeypatch.setattr(sequential, "written_state", lambda *args: {"net1": "0"})
    return edges


def sweep_points(item: sequential.Scene, tmp_path: Path, progress: Progress | None = None):
    return sequential.sweep_scene("bad_model", BAD_MODEL, TT, FLOP, item, (0.0186,), (0.001, 0.0234), tmp_path,
                                  progress)


def test_every_point_starts_from_the_written_state_at_the_first_edge_time(monkeypatch, tmp_path):
    edges = fake_points(monkeypatch, [1.2, 1.2])
    progress = Progress(2)
    sweep_points(scene("CLK_rise_Q_fall_D0RESET_B1"), tmp_path, progress)
    assert edges == [EDGE_AT_S, EDGE_AT_S]
    assert (progress.done, progress.planned) == (2, 2)


@pytest.mark.parametrize("label, initials", [("CLK_rise_Q_fall_D0RESET_B1", [1.2, 1.19]),
                                             ("CLK_rise_Q_rise_D1RESET_B1", [0.0, 0.1])])
def test_output_off_its_rail_as_the_edge_starts_fails_at_once(monkeypatch, tmp_path, label, initials):
    edges = fake_points(monkeypatch, initials)
    with pytest.raises(BuildError, match=f"Q is at {initials[1]:g} V, not at its rail"):
        sweep_points(scene(label), tmp_path)
    assert len(edges) == 2


def test_held_fixture_holds_the_written_levels_and_leakage_only_guesses_them(monkeypatch, tmp_path):
    monkeypatch.setattr(sequential, "written_state", lambda *args: {"net12": "0.777"})
    levels = {"CLK": 0, "D": 0, "RESET_B": 1}
    held = sequential.written_fixture("bad_model", BAD_MODEL, TT, FLOP, 1, levels, {}, {"Q": "load", "Q_N": "load"},
                                      {"load": 1e-15}, tmp_path, "held").deck("held")
    guessed = sequential.written_fixture("bad_model", BAD_MODEL, TT, FLOP, 1, levels, {}, {"Q": "load", "Q_N": "load"},
                                         {"load": 1e-15, "level_clk": 0, "level_d": 0, "level_reset_b": 1.2},
                                         tmp_path, "guessed", windowed=False, static=True).deck("guessed")
    assert ".ic v(XDUT.net12)={0.777}" in held and ".nodeset" not in held
    assert ".nodeset v(XDUT.net12)={0.777}" in guessed and ".ic " not in guessed
    assert "VMARKEDGE" in held and "VMARKEDGE" not in guessed


# LEAKAGE
class ScriptedSession(QuietSession):
    def __init__(self, script: list[dict]):
        super().__init__(name="leakage")
        self.script = list(script)
        self.analyses = []
        self.measures = []

    def run(self, parameters, analysis, measures, results):
        self.runs += 1
        self.analyses.append(analysis)
        self.measures.append(measures)
        return self.script.pop(0)


def rest(monkeypatch, script: list[dict], state=(1, {"CLK": 0, "D": 0, "RESET_B": 1})) -> ScriptedSession:
    session = ScriptedSession(script)
    monkeypatch.setattr(sequential, "Session", lambda *args: session)
    monkeypatch.setattr(sequential, "written_state", lambda *args: {"net1": "0"})
    monkeypatch.setattr(sequential, "states", lambda ff: [state])
    return session


def drawn(vdd_a: float, clock_a: float = 0.0, data_a: float = 0.0, clear_a: float = 0.0, q: float = VDD,
          q_n: float = 0.0) -> dict:
    return {"drawn_vdd": vdd_a, "drawn_clk": clock_a, "drawn_d": data_a, "drawn_reset_b": clear_a,
            "q_level": q, "q_n_level": q_n}


def test_leakage_counts_every_source_at_its_level(monkeypatch, tmp_path):
    session = rest(monkeypatch, [drawn(1e-9, clock_a=5e-12, data_a=7e-12, clear_a=3e-12)],
                   (1, {"CLK": 1, "D": 0, "RESET_B": 1}))
    (state,) = sequential.leakage("bad_model", BAD_MODEL, TT, FLOP, tmp_path)
    assert state.when == "CLK&!D&RESET_B&Q&!Q_N"
    # D is held at 0 V, so its source delivers no power whatever current it carries.
    assert state.value == pytest.approx((1e-9 + 5e-12 + 3e-12) * VDD * 1e12)
    assert session.analyses == ["op"]


def test_leakage_in_the_wrong_state_fails(monkeypatch, tmp_path):
    rest(monkeypatch, [drawn(1e-9, q=0.0, q_n=VDD)])
    with pytest.raises(BuildError, match="Q is at 0 V at rest, not 1"):
        sequential.leakage("bad_model", BAD_MODEL, TT, FLOP, tmp_path)


def test_leakage_without_a_measure_fails(monkeypatch, tmp_path):
    rest(monkeypatch, [{**drawn(1e-9), "drawn_clk": None}])
    with pytest.raises(BuildError, match="no drawn_clk"):
        sequential.leakage("bad_model", BAD_MODEL, TT, FLOP, tmp_path)


# PIN CAPACITANCE
@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_quiet_states_keep_the_stored_value(pin):
    quiet = sequential.quiet_states(FLOP, pin)
    assert quiet
    for stored, levels in quiet:
        assert levels[pin] == (1 if pin == "RESET_B" else 0)
        if pin == "CLK" and levels["RESET_B"]:
            assert levels["D"] == stored
        if pin == "RESET_B":
            assert stored == 0


def test_capacitance_is_the_mean_charge_over_swing_for_each_edge():
    pin = sequential.Pin("D", "input")
    sequential.capacitance(pin, [(1.2e-15, -2.4e-15), (3.6e-15, -1.2e-15)], VDD)
    assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx((0.002, 0.0015))
    assert pin.capacitance == pytest.approx(0.00175)


def test_capacitance_needs_a_quiet_state():
    with pytest.raises(BuildError, match="no quiet state"):
        sequential.capacitance(sequential.Pin("D", "input"), [], VDD)


def test_every_rest_state_is_listed_once():
    rests = sequential.states(FLOP)
    assert len(rests) == 12
    assert len({(stored, tuple(levels.items())) for stored, levels in rests}) == 12
    assert all(stored == 0 for stored, levels in rests if not levels["RESET_B"])


def test_follower_output_is_the_one_that_follows_data():
    assert FLOP.follower == "Q"
    inverted = sequential.FlipFlop("CLK", "D", "RESET_B", (("Q_N", False),))
    with pytest.raises(BuildError, match="follows D"):
        inverted.follower
    assert [FLOP.value(output, stored) for output, stored in itertools.product(("Q", "Q_N"), (0, 1))] == [0, 1, 1, 0]


# ASSEMBLY
def made_up_results(item: sequential.Plan, offsets_s: dict[str, float]) -> dict[str, object]:
    """Results of every job of a one-point plan: delays by scene, constraint offsets by check."""
    results = {}
    for number, item_scene in enumerate(item.scenes):
        results[item_scene.label] = [[Point((100 + number) * 1e-12, 20e-12, 10e-15, 0.0, 1e-9, 0.0)]]
    for item_check in item.checks:
        value = offsets_s[item_check.label]
        results[item_check.label] = [[search.Result(value, (value - 1e-12, value), 8, 11, "resolution")]]
    results["leakage"] = [sequential.Leakage(sequential.state_text(FLOP, stored, levels), 100.0 + number)
                          for number, (stored, levels) in enumerate(sequential.states(FLOP))]
    for pin in FLOP.inputs:
        results[f"capacitance_{pin}"] = [(1.2e-15, -2.4e-15)]
    return results


OFFSETS = {"setup_rising_D_rise": 150e-12, "setup_rising_D_fall": 120e-12, "hold_rising_D_rise": 20e-12,
           "hold_rising_D_fall": -30e-12, "recovery_rising_RESET_B_rise": 90e-12,
           "removal_rising_RESET_B_rise": 40e-12}


def one_point_plan() -> sequential.Plan:
    return sequential.plan(KIT_FLOP, 12.5, BAD_MODEL, TT, FLOP, Path("unused"), (0.0186,), (0.001,), (0.0186,))


def test_build_cell_puts_every_result_in_its_arc():
    item = one_point_plan()
    cell = sequential.build_cell(item, made_up_results(item, OFFSETS))
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["CLK"].clock and not pins["D"].clock
    constraints = {(pin.name, arc.timing_type): arc for pin in cell.pins for arc in pin.timing
                   if arc.timing_type.endswith("_rising")}
    assert set(constraints) == {("D", "setup_rising"), ("D", "hold_rising"), ("RESET_B", "recovery_rising"),
                                ("RESET_B", "removal_rising")}
    assert constraints["D", "setup_rising"].tables["rise_constraint"].values == ((0.15,),)
    assert constraints["D", "setup_rising"].tables["fall_constraint"].values == ((0.12,),)
    # Holds and removal pass late, so the table holds the offset negated.
    assert constraints["D", "hold_rising"].tables["rise_constraint"].values == ((-0.02,),)
    assert constraints["D", "hold_rising"].tables["fall_constraint"].values == ((0.03,),)
    assert constraints["RESET_B", "recovery_rising"].tables["rise_constraint"].values == ((0.09,),)
    assert constraints["RESET_B", "removal_rising"].tables["rise_constraint"].values == ((-0.04,),)
    assert pins["Q"].function == "IQ" and pins["Q_N"].function == "IQN"
    clear = next(arc for arc in pins["Q"].timing if arc.timing_type == "clear")
    assert clear.related_pin == "RESET_B" and set(clear.tables) == {"cell_fall", "fall_transition"}
    assert cell.cell_leakage_power == pytest.approx(sum(100.0 + number for number in range(12)) / 12)
    assert pins["D"].rise_capacitance == pytest.approx(0.001) and pins["D"].fall_capacitance == pytest.approx(0.002)
    assert cell.area == 12.5 and cell.sequential.kind == "ff"


@pytest.mark.parametrize("label", sorted(OFFSETS))
def test_preparation_must_exceed_every_constraint_by_half(label):
    item = one_point_plan()
    limit = FLOP.prepare_s / sequential.PREPARATION_MARGIN
    check_item = check(label)
    inside = dict(OFFSETS)
    inside[label] = check_item.table_value(limit - 1e-12)
    sequential.check_preparation(item, made_up_results(item, inside))
    past = dict(OFFSETS)
    past[label] = check_item.table_value(limit + 1e-12)
    with pytest.raises(BuildError, match=f"{label} is .* too close to the preparation step"):
        sequential.build_cell(item, made_up_results(item, past))


# WRITTEN STATE
@pytest.mark.tools
def test_a_held_run_starts_from_every_written_level(tmp_path):
    levels = {"CLK": 0, "D": 0, "RESET_B": 1}
    written = sequential.written_state(KIT_FLOP, kit_flop(), TT, FLOP, 1, levels, tmp_path, "stored1")
    assert {"net5", "net12"} <= set(written)
    fixture = sequential.written_fixture(KIT_FLOP, kit_flop(), TT, FLOP, 1, levels, {}, {"Q": "load", "Q_N": "load"},
                                         {"load": 1e-15}, tmp_path, "held", windowed=False)
    names = sorted(written)
    # A standalone operating point ignores .ic, so the levels are read at the first point of a transient.
    with sequential.Session(fixture.deck("held"), tmp_path / "start", "start") as session:
        values = session.run({}, "tran 1p 2p", [f"let level_{name} = v(XDUT.{name})[0]" for name in names] +
                             ["let q_level = v(Q)[0]"], [f"level_{name}" for name in names] + ["q_level"])
    for name in names:
        assert values[f"level_{name}"] == pytest.approx(float(written[name]), abs=1e-3), name
    assert values["q_level"] == pytest.approx(VDD, abs=0.01)
