import math
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.characterise import combinational
from emberkeep.characterise.combinational import Candidate, Logic
from emberkeep.characterise.fixture import subckt_ports
from emberkeep.characterise.model import LOADS_PF, SLEWS_NS, Corner, Pin
from emberkeep.characterise.pool import run_jobs
from emberkeep.characterise.sweep import Point

CASES = Path(__file__).parent / "cases" / "characterise"
TT = Corner("tt", "tt", 1.2, 25)
BUFFER = Logic("Y", ("A",), lambda values: values["A"])
AOI21 = Logic("Y", ("A", "B", "C"), lambda values: not (values["A"] or (values["B"] and values["C"])))
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


def point(delay_ps: float, slew_ps: float = 10.0) -> Point:
    return Point(delay_ps * 1e-12, slew_ps * 1e-12, 0.0, 0.0, 1e-9, 0.0)


def rc_crossing(fraction: float, ramp: float, tau: float, rising: bool = True) -> float:
    """Time after the ramp starts at which an RC-filtered full-swing ramp crosses fraction of the swing."""
    def level(t: float) -> float:
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    target = fraction if rising else 1 - fraction
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < target else (low, middle)
    return (low + high) / 2


# SIDE STATES
def test_inverter_has_one_state_each_edge():
    logic = Logic("Y", ("A",), lambda values: not values["A"])
    candidates = combinational.side_states(logic, "A")
    assert [(c.input_rising, c.output_rising) for c in candidates] == [(True, False), (False, True)]
    assert combinational.sense(candidates) == "negative_unate"


def test_aoi21_input_a_toggles_in_three_states():
    candidates = combinational.side_states(AOI21, "A")
    states = sorted({candidate.state for candidate in candidates})
    assert states == [(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0))]


def test_when_limits_the_states():
    candidates = combinational.side_states(AOI21, "A", lambda values: values["B"] and not values["C"])
    assert {candidate.state for candidate in candidates} == {(("B", 1), ("C", 0))}


def test_when_that_admits_no_toggling_state_raises():
    with pytest.raises(BuildError, match="never changes Y"):
        combinational.side_states(AOI21, "A", lambda values: values["B"] and values["C"])


def test_xor_is_non_unate():
    logic = Logic("Y", ("A", "B"), lambda values: values["A"] != values["B"])
    assert combinational.sense(combinational.side_states(logic, "A")) == "non_unate"


def test_unknown_pin_raises():
    with pytest.raises(BuildError, match="not an input"):
        combinational.side_states(AOI21, "D")


# SLOWEST SIDE STATE
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slowest_is_picked_in_either_order(order):
    delays = {"slow": 30.0, "fast": 20.0}
    tables = [(label, [[point(delays[label])]]) for label in order]
    chosen, labels = combinational.slowest(tables)
    assert labels == [["slow"]]
    assert chosen[0][0].delay == pytest.approx(30e-12)


def test_slowest_is_picked_point_by_point():
    first = [[point(10), point(40)]]
    second = [[point(20), point(30)]]
    chosen, labels = combinational.slowest([("first", first), ("second", second)])
    assert labels == [["second", "first"]]
    assert [p.delay for p in chosen[0]] == pytest.approx([20e-12, 40e-12])


def test_slowest_keeps_the_slew_of_the_slowest_state():
    chosen, _ = combinational.slowest([("a", [[point(10, slew_ps=99)]]), ("b", [[point(11, slew_ps=5)]])])
    assert chosen[0][0].slew == pytest.approx(5e-12)


def test_slowest_refuses_unequal_shapes():
    with pytest.raises(BuildError, match="shape"):
        combinational.slowest([("a", [[point(1)]]), ("b", [[point(1), point(2)]])])


# PIN CAPACITANCE
def charged(femtocoulombs: float) -> Point:
    return Point(10e-12, 10e-12, 0.0, femtocoulombs * 1e-15, 1e-9, 0.0)


def charge_grid(slews_ns, loads_pf, rising: bool) -> list[list[Point]]:
    """Made-up sweep whose input charge at (row, column) is 10 x row + column + 1 fC, negative on a falling edge."""
    sign = 1 if rising else -1
    return [[charged(sign * (10 * row + column + 1)) for column in range(len(loads_pf))]
            for row in range(len(slews_ns))]


def buffer_results(slews_ns, loads_pf) -> tuple[list[Candidate], dict]:
    candidates = combinational.side_states(BUFFER, "A")
    return candidates, {c.label: charge_grid(slews_ns, loads_pf, c.input_rising) for c in candidates}


def capacitance_of(candidates, results, slews_ns, loads_pf) -> Pin:
    pin = Pin("A", "input")
    combinational.input_capacitance(pin, candidates, results, slews_ns, loads_pf, TT.vdd)
    return pin


def test_capacitance_is_read_at_its_point_on_our_grid():
    candidates, results = buffer_results(SLEWS_NS, LOADS_PF)
    assert (SLEWS_NS[1], LOADS_PF[1]) == (0.0966, 0.0234)
    pin = capacitance_of(candidates, results, SLEWS_NS, LOADS_PF)
    assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx((12e-3 / 1.2, 12e-3 / 1.2))


def test_capacitance_is_read_where_the_grid_holds_the_point():
    slews, loads = (0.0186, 0.05, 0.0966, 0.174), (0.0234, 0.039, 0.108)
    candidates, results = buffer_results(slews, loads)
    assert combinational.capacitance_place(slews, loads) == (2, 0)
    pin = capacitance_of(candidates, results, slews, loads)
    assert pin.capacitance == pytest.approx(21e-3 / 1.2)   # (1, 1) holds 12 fC and (0, 2) 3 fC


def test_capacitance_comes_from_its_own_sweep_on_a_grid_without_the_point():
    candidates, results = buffer_results(KIT_SLEWS_NS, KIT_LOADS_PF)
    extra = {True: 6.0, False: -3.0}
    for candidate in candidates:
        results[f"capacitance_{candidate.label}"] = [[charged(extra[candidate.input_rising])]]
    pin = capacitance_of(candidates, results, KIT_SLEWS_NS, KIT_LOADS_PF)
    assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx((6e-3 / 1.2, 3e-3 / 1.2))
    assert pin.capacitance == pytest.approx(4.5e-3 / 1.2)


def test_grid_without_the_point_and_no_sweep_of_it_raises():
    candidates, results = buffer_results(KIT_SLEWS_NS, KIT_LOADS_PF)
    with pytest.raises(BuildError, match="A: the grid holds no point at 0.0966 ns and 0.0234 pF, and "
                                         "A_rise_alone has no capacitance sweep"):
        capacitance_of(candidates, results, KIT_SLEWS_NS, KIT_LOADS_PF)


def test_one_missing_sweep_of_the_point_raises():
    candidates, results = buffer_results(KIT_SLEWS_NS, KIT_LOADS_PF)
    results["capacitance_A_rise_alone"] = [[charged(6.0)]]
    with pytest.raises(BuildError, match="A_fall_alone has no capacitance sweep"):
        capacitance_of(candidates, results, KIT_SLEWS_NS, KIT_LOADS_PF)


@pytest.mark.parametrize("slew, load, place", [
    (0.0966 + 0.9e-6, 0.0234, (1, 1)),
    (0.0966 - 0.9e-6, 0.0234 + 0.9e-6, (1, 1)),
    (0.0966 + 1.1e-6, 0.0234, None),
    (0.0966 - 1.1e-6, 0.0234, None),
    (0.0966, 0.0234 + 1.1e-6, None),
    (0.0966, 0.0234 - 1.1e-6, None),
])
def test_capacitance_point_is_matched_within_a_micro_unit(slew, load, place):
    assert combinational.capacitance_place((0.0186, slew, 0.174), (0.001, load, 0.039)) == place


def test_capacitance_sweeps_only_where_the_grid_lacks_the_point():
    candidates = combinational.side_states(BUFFER, "A")
    assert combinational.capacitance_jobs("rc_buffer", CASES / "rc_buffer.spice", TT, BUFFER, candidates,
                                          SLEWS_NS, LOADS_PF, Path("unused")) == []
    jobs = combinational.capacitance_jobs("rc_buffer", CASES / "rc_buffer.spice", TT, BUFFER, candidates,
                                          KIT_SLEWS_NS, KIT_LOADS_PF, Path("unused"))
    assert [(job.label, job.kind, job.planned) for job in jobs] == [
        ("capacitance_A_rise_alone", "capacitance", 1), ("capacitance_A_fall_alone", "capacitance", 1)]


@pytest.mark.tools
def test_grid_without_the_point_gets_the_same_capacitance_as_one_with_it(tmp_path):
    candidates = combinational.side_states(AOI21, "A", lambda values: values["B"] and not values["C"])
    netlist = CASES / "aoi21.spice"
    on_grid = {c.label: combinational.sweep_candidate("aoi21", netlist, TT, AOI21, c, (0.0966,), (0.0234,),
                                                      tmp_path / "on_grid")
               for c in candidates}
    off_grid = {c.label: combinational.sweep_candidate("aoi21", netlist, TT, AOI21, c, (0.0186,), (0.001,),
                                                       tmp_path / "off_grid")
                for c in candidates}
    jobs = combinational.capacitance_jobs("aoi21", netlist, TT, AOI21, candidates, (0.0186,), (0.001,),
                                          tmp_path / "off_grid")
    run_jobs(jobs, 2)
    off_grid.update({job.label: job.result for job in jobs})

    expected = Pin("A", "input")
    combinational.input_capacitance(expected, candidates, on_grid, (0.0966,), (0.0234,), TT.vdd)
    pin = Pin("A", "input")
    combinational.input_capacitance(pin, candidates, off_grid, (0.0186,), (0.001,), TT.vdd)
    assert expected.rise_capacitance > 0 and expected.fall_capacitance > 0
    assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx(
        (expected.rise_capacitance, expected.fall_capacitance), rel=1e-6)


# NETLISTS
def test_ports_come_in_subckt_order():
    assert subckt_ports(CASES / "aoi21.spice", "aoi21") == ["A", "B", "C", "Y", "VDD", "VSS"]


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BuildError, match="not found"):
        subckt_ports(tmp_path / "none.spice", "ek_inv_2")


def test_garbled_netlist_raises():
    with pytest.raises(BuildError, match="holds no .subckt"):
        subckt_ports(CASES / "garbled.spice", "ek_inv_2")


def test_netlist_cut_off_before_ends_raises(tmp_path):
    cut = tmp_path / "aoi21.spice"
    cut.write_text((CASES / "aoi21.spice").read_text().replace(".ends aoi21", ""))
    with pytest.raises(BuildError, match="no .ends"):
        subckt_ports(cut, "aoi21")


# THRESHOLDS
@pytest.mark.tools
@pytest.mark.parametrize("rising", [True, False])
def test_rc_buffer_delay_and_slew_match_the_formula(tmp_path, rising):
    slews, loads = (0.0186, 0.3294), (0.001,)
    candidate = Candidate("A", (), rising, rising)
    table = combinational.sweep_candidate("rc_buffer", CASES / "rc_buffer.spice", TT, BUFFER, candidate,
                                          slews, loads, tmp_path)
    tau = 10e3 * (1e-15 + loads[0] * 1e-12)
    for row, slew_ns in enumerate(slews):
        ramp = slew_ns * 1e-9 / 0.6
        delay = rc_crossing(0.5, ramp, tau) - ramp / 2
        slew = rc_crossing(0.8, ramp, tau) - rc_crossing(0.2, ramp, tau)
        measured = table[row][0]
        assert measured.delay == pytest.approx(delay, rel=0.01, abs=0.2e-12)
        assert measured.slew == pytest.approx(slew, rel=0.01, abs=0.2e-12)


@pytest.mark.tools
def test_output_settled_just_inside_the_limit_passes(tmp_path):
    candidate = Candidate("A", (), True, True)
    table = combinational.sweep_candidate("short_buffer_951", CASES / "short_buffer.spice", TT, BUFFER,
                                          candidate, (0.0186,), (0.001,), tmp_path)
    assert table[0][0].delay > 0


@pytest.mark.tools
def test_output_settled_just_outside_the_limit_raises(tmp_path):
    candidate = Candidate("A", (), True, True)
    with pytest.raises(BuildError, match="did not rise.*ends at"):
        combinational.sweep_candidate("short_buffer_949", CASES / "short_buffer.spice", TT, BUFFER,
                                      candidate, (0.0186,), (0.001,), tmp_path)


# AOI21 SIDE STATES
@pytest.mark.tools
def test_aoi21_rising_output_is_slowest_through_one_pmos(tmp_path):
    candidates = [c for c in combinational.side_states(AOI21, "A") if c.output_rising]
    results = {c.label: combinational.sweep_candidate("aoi21", CASES / "aoi21.spice", TT, AOI21, c,
                                                      (0.0966,), (0.0234,), tmp_path)
               for c in candidates}
    _, labels = combinational.slowest(list(results.items()))
    delays = {label: table[0][0].delay for label, table in results.items()}
    # Both PMOS on in B0C0, so that state is the fastest pull-up; the two one-PMOS states are slower.
    assert labels[0][0] != "A_fall_B0C0"
    assert delays[labels[0][0]] > delays["A_fall_B0C0"] * 1.05


# FAILED RUNS
@pytest.mark.tools
def test_unknown_model_fails_with_its_name(tmp_path):
    candidate = Candidate("A", (), True, False)
    with pytest.raises(BuildError, match="ngspice failed"):
        combinational.sweep_candidate("bad_model", CASES / "bad_model.spice", TT, BUFFER, candidate,
                                      (0.0186,), (0.001,), tmp_path)


@pytest.mark.tools
def test_missing_subckt_fails_before_ngspice(tmp_path):
    candidate = Candidate("A", (), True, False)
    with pytest.raises(BuildError, match="holds no .subckt ek_inv_9"):
        combinational.sweep_candidate("ek_inv_9", CASES / "aoi21.spice", TT, BUFFER, candidate,
                                      (0.0186,), (0.001,), tmp_path)


# WHEN
@pytest.mark.tools
def test_arc_with_when_holds_its_own_state_and_reaches_liberty(tmp_path):
    from liberty.parser import parse_liberty

    from emberkeep.characterise import liberty
    from emberkeep.characterise.model import Cell, Library, Pin

    when = "B&!C"
    candidates = combinational.side_states(AOI21, "A", lambda values: values["B"] and not values["C"])
    results = {c.label: combinational.sweep_candidate("aoi21", CASES / "aoi21.spice", TT, AOI21, c,
                                                      (0.0966,), (0.0234,), tmp_path)
               for c in candidates}
    timing, power = combinational.arcs("A", candidates, results, (0.0966,), (0.0234,), TT.vdd, 0.0, when)
    output = Pin("Y", "output", function="!(A|(B&C))", timing=[timing], power=[power])
    inputs = [Pin(name, "input", capacitance=0.002) for name in ("A", "B", "C")]
    text = liberty.write(Library(TT, [Cell("aoi21", 1.0, [*inputs, output])]))

    parsed = parse_liberty(text).get_groups("cell")[0]
    arc = [pin for pin in parsed.get_groups("pin") if pin.args[0] == "Y"][0].get_groups("timing")[0]
    assert str(arc["when"]).strip('"') == when
    fall = float(str(arc.get_groups("cell_fall")[0]["values"][0]).strip('"'))
    assert fall * 1e-9 == pytest.approx(results["A_rise_B1C0"][0][0].delay, rel=1e-5)


# TIME STEP
@pytest.mark.tools
def test_step_is_refined_when_the_output_is_faster_than_expected(tmp_path):
    from emberkeep.characterise.session import Session
    from emberkeep.characterise.sweep import run_point

    candidate = Candidate("A", (("B", 0), ("C", 0)), True, False)
    deck = combinational.fixture("aoi21", CASES / "aoi21.spice", TT, AOI21, candidate).deck("aoi21 step")
    parameters = {"slew": 2.5074e-9, "load": 1e-15}
    with Session(deck, tmp_path / "guided", "guided") as session:
        guided = run_point(session, parameters, "A", "Y", True, False, TT.vdd, 5e-12, 200e-12)
        assert session.runs == 1
    with Session(deck, tmp_path / "misled", "misled") as session:
        # A guide of 1 ns gives a 50 ps step, too coarse for this output, so the point is run again.
        misled = run_point(session, parameters, "A", "Y", True, False, TT.vdd, 1e-9, 200e-12)
        assert session.runs == 2
    assert misled.slew == pytest.approx(guided.slew, rel=0.02)
    assert misled.delay == pytest.approx(guided.delay, rel=0.02)
