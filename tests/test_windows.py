import math
import re
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.characterise import combinational, sweep
from emberkeep.characterise.combinational import Candidate, Logic
from emberkeep.characterise.fixture import MARKS, window_sources
from emberkeep.characterise.model import Corner
from emberkeep.characterise.session import Session, last_point
from emberkeep.characterise.sweep import Point, Window, forecast, window_parameters, windows

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
BUFFER = Logic("Y", ("A",), lambda state: state["A"])


# BREAKPOINT WINDOWS
def test_short_window_takes_breakpoints_one_and_a_half_steps_apart():
    parameters = window_parameters("edge", Window(100e-12, 160e-12, 1e-12))
    assert parameters["edge_spacing"] == pytest.approx(1.5e-12)
    assert parameters["edge_count"] == 40
    assert parameters["edge_start"] == 100e-12


def test_long_window_spreads_its_breakpoints():
    parameters = window_parameters("drive", Window(0.0, 1.5e-9, 1e-12))
    assert parameters["drive_count"] == MARKS
    assert parameters["drive_spacing"] == pytest.approx(1.5e-9 / MARKS)


def test_window_whose_breakpoints_would_stand_the_coarse_step_apart_takes_none():
    assert window_parameters("drive", Window(0.0, MARKS * sweep.COARSE_STEP_S * 1.01, 1e-12))["drive_count"] == 0
    assert window_parameters("drive", Window(0.0, MARKS * sweep.COARSE_STEP_S * 0.99, 1e-12))["drive_count"] > 0


@pytest.mark.parametrize("window", [None, Window(200e-12, 200e-12, 1e-12), Window(300e-12, 200e-12, 1e-12)])
def test_empty_window_parks_every_breakpoint(window):
    assert window_parameters("edge", window)["edge_count"] == 0


def test_window_without_a_step_fails():
    with pytest.raises(BuildError, match="positive step"):
        window_parameters("edge", Window(0.0, 1e-9, 0.0))


def corner_times(parameters: dict[str, float], name: str) -> list[float]:
    """Evaluate the breakpoint times of one window source as ngspice would."""
    line = next(line for line in window_sources((name,)) if line.startswith(f"VMARK{name.upper()}"))
    times = []
    for expression in re.findall(r"\{([^}]*)\}", line):
        times.append(eval(expression, {"min": min, "max": max}, parameters))
    return times


def test_breakpoints_rise_through_the_window_and_park_past_it():
    parameters = window_parameters("edge", Window(100e-12, 160e-12, 1e-12))
    times = corner_times(parameters, "edge")
    assert len(times) == MARKS
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    inside = [time for time in times if time <= 160e-12 + 1e-15]
    assert len(inside) == parameters["edge_count"]
    assert min(times[len(inside):]) >= 1.0


def test_edge_window_holds_the_forecast_crossing_and_the_drive_window_ends_where_it_starts():
    drive, edge = windows(20e-12, 31e-12, 0.93e-12, 1e-12, 160e-12, 20e-12)
    middle = 20e-12 + 31e-12 / 2 + 160e-12
    assert edge.holds(middle - 2 * 20e-12, middle + 2 * 20e-12)
    assert not edge.holds(middle + 2 * 20e-12 + 10e-12 + 0.1 * 160e-12 + 1e-15)
    assert drive.start == 20e-12 and drive.end == edge.start


# FORECAST
def made_up(delay_ps: float, slew_ps: float) -> Point:
    return Point(delay_ps * 1e-12, slew_ps * 1e-12, 0.0, 0.0, 1e-9, 0.0)


SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9)
LOADS = (1e-15, 23.4e-15, 39e-15)


def test_forecast_draws_a_line_through_the_two_loads_before():
    points = [made_up(100, 10), made_up(200, 30)]
    delay, slew = forecast([], points, SLEWS, LOADS, 0, 2)
    share = (39 - 23.4) / (23.4 - 1)
    assert delay == pytest.approx((200 + share * 100) * 1e-12)
    assert slew == pytest.approx((30 + share * 20) * 1e-12)


def test_forecast_moves_the_point_above_as_its_left_neighbour_moved():
    table = [[made_up(100, 10), made_up(180, 25)]]
    delay, slew = forecast(table, [made_up(130, 12)], SLEWS, LOADS, 1, 1)
    assert (delay, slew) == pytest.approx((210e-12, 27e-12))


def test_forecast_of_the_first_column_follows_the_two_rows_above():
    table = [[made_up(100, 10)], [made_up(120, 11)]]
    delay, _ = forecast(table, [], SLEWS, LOADS, 2, 0)
    assert delay == pytest.approx((120 + 20 * (0.174 - 0.0966) / (0.0966 - 0.0186)) * 1e-12)


@pytest.mark.parametrize("row, column", [(0, 0), (0, 1), (1, 0)])
def test_no_forecast_without_two_points_to_draw_from(row, column):
    table = [[made_up(100, 10), made_up(180, 25)]] if row else []
    points = [made_up(100, 10)] if column else []
    assert forecast(table, points, SLEWS, LOADS, row, column) is None


def test_forecast_never_falls_below_half_the_last_point():
    points = [made_up(300, 40), made_up(100, 10)]
    delay, slew = forecast([], points, SLEWS, LOADS, 0, 2)
    assert (delay, slew) == pytest.approx((50e-12, 5e-12))


# RE-RUN OUTSIDE THE WINDOW
class Scripted:
    """Stands in for a session: answers each run from a script and keeps the parameters it was given."""

    name = "scripted"
    log = type("Log", (), {"name": "scripted.log"})

    def __init__(self, answers: list[dict]):
        self.answers = list(answers)
        self.given = []
        self.runs = 0

    def run(self, parameters, analysis, measures, results):
        self.given.append((dict(parameters), analysis))
        self.runs += 1
        return self.answers.pop(0)


def answer(lower_s: float, upper_s: float) -> dict:
    return {"delay": (lower_s + upper_s) / 2 - 35e-12, "t_lower": lower_s, "t_upper": upper_s, "supply": -1e-15,
            "drawn": -1e-15, "final": 1.2, "initial": 0.0}


def test_an_edge_outside_its_window_is_run_again_with_the_window_on_it():
    late = answer(600e-12, 615e-12)
    session = Scripted([late, late])
    point = sweep.run_point(session, {"slew": 18.6e-12}, "A", "Y", True, True, 1.2, 15e-12, 2e-9,
                            windowed=True, forecast=(160e-12, 15e-12))
    assert session.runs == 2
    first, second = (parameters for parameters, _ in session.given)
    assert first["edge_start"] + first["edge_count"] * first["edge_spacing"] < 600e-12
    assert second["edge_start"] < 600e-12 < 615e-12 < second["edge_start"] + second["edge_count"] * second["edge_spacing"]
    assert point.slew == pytest.approx(15e-12)


def test_an_edge_inside_its_window_is_run_once_with_the_coarse_step_outside():
    session = Scripted([answer(200e-12, 215e-12)])
    sweep.run_point(session, {"slew": 18.6e-12}, "A", "Y", True, True, 1.2, 15e-12, 2e-9, windowed=True,
                    forecast=(160e-12, 15e-12))
    (_, analysis), = session.given
    assert session.runs == 1
    assert float(analysis.split()[-1]) == sweep.COARSE_STEP_S


def test_an_edge_outside_the_windows_of_a_run_at_the_fine_step_is_not_run_again():
    late = answer(600e-12, 615e-12)
    session = Scripted([late])
    sweep.run_point(session, {"slew": 18.6e-12}, "A", "Y", True, True, 1.2, 15e-12, 100e-12, windowed=True,
                    forecast=(160e-12, 15e-12))
    (parameters, analysis), = session.given
    assert parameters["edge_count"] == 0
    assert float(analysis.split()[-1]) == float(analysis.split()[1])


def test_a_run_without_windows_keeps_its_step_throughout():
    session = Scripted([answer(200e-12, 215e-12)])
    sweep.run_point(session, {"slew": 18.6e-12}, "A", "Y", True, True, 1.2, 15e-12, 200e-12)
    (parameters, analysis), = session.given
    assert "edge_start" not in parameters
    step = float(analysis.split()[1])
    assert float(analysis.split()[-1]) == step == pytest.approx(15e-12 / sweep.STEPS_PER_SLEW)


@pytest.mark.tools
@pytest.mark.parametrize("misled", [False, True])
def test_windowed_rc_buffer_matches_the_formula(tmp_path, misled):
    fixture = combinational.fixture("rc_buffer", CASES / "characterise" / "rc_buffer.spice", TT, BUFFER,
                                    Candidate("A", (), True, True))
    fixture.windowed = True
    ramp = 2.5074e-9 / 0.6
    tau = 10e3 * 2e-15
    # A misled guide puts a fast edge 3 ns late, so the first run's window misses the slow one.
    expected_slew, guess = (20e-12, (3e-9, 20e-12)) if misled else (2.5e-9, (tau, 2.5074e-9))
    with Session(fixture.deck("rc buffer in windows"), tmp_path, "windows") as session:
        point = sweep.run_point(session, {"slew": 2.5074e-9, "load": 1e-15}, "A", "Y", True, True, TT.vdd,
                                expected_slew, tau + 2.5e-9, windowed=True, forecast=guess)
        assert session.runs == (2 if misled else 1)
    delay = rc_crossing(0.5, ramp, tau) - ramp / 2
    slew = rc_crossing(0.8, ramp, tau) - rc_crossing(0.2, ramp, tau)
    assert point.delay == pytest.approx(delay, rel=0.01, abs=0.2e-12)
    assert point.slew == pytest.approx(slew, rel=0.01, abs=0.2e-12)


def rc_crossing(share: float, ramp: float, tau: float) -> float:
    """Time at which an RC driven by a 0-to-1 ramp of length `ramp` crosses `share`."""
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if middle <= ramp:
            value = (middle - tau * (1 - math.exp(-middle / tau))) / ramp
        else:
            value = 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-middle / tau)
        low, high = (middle, high) if value < share else (low, middle)
    return (low + high) / 2


# RAW FILES
def test_last_point_gives_every_voltage_at_the_end():
    assert last_point(CASES / "sequential" / "written.raw") == {"v(q)": 1.2, "v(xdut.net12)": 0.777}


def test_raw_file_cut_short_fails():
    with pytest.raises(BuildError, match="unreadable raw file"):
        last_point(CASES / "sequential" / "cut_short.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BuildError, match="no raw file"):
        last_point(tmp_path / "absent.raw")


# WINDOWS OR THE FINE STEP THROUGHOUT
def test_long_run_with_short_windows_takes_the_windows():
    drive, edge = Window(20e-12, 350e-12, 1e-12), Window(900e-12, 1000e-12, 1e-12)
    marks, largest = sweep.step_plan(drive, edge, 1e-12, 7e-9)
    assert largest == sweep.COARSE_STEP_S
    assert marks["drive_count"] > 0 and marks["edge_count"] > 0


def test_run_the_windows_nearly_cover_keeps_the_fine_step_throughout():
    drive, edge = Window(20e-12, 150e-12, 1e-12), Window(150e-12, 300e-12, 1e-12)
    marks, largest = sweep.step_plan(drive, edge, 1e-12, 400e-12)
    assert largest == 1e-12
    assert marks["drive_count"] == marks["edge_count"] == 0


def test_an_edge_that_never_falls_in_its_window_fails(monkeypatch):
    monkeypatch.setattr(sweep.Window, "holds", lambda self, *times: False)
    late = answer(600e-12, 615e-12)
    session = Scripted([late] * (sweep.RETRIES + 2))
    with pytest.raises(BuildError, match="outside its step window"):
        sweep.run_point(session, {"slew": 18.6e-12}, "A", "Y", True, True, 1.2, 15e-12, 2e-9, windowed=True,
                        forecast=(160e-12, 15e-12))
    assert session.runs == sweep.RETRIES + 2


@pytest.mark.parametrize("lower_s, upper_s", [(240e-12, 255e-12), (135e-12, 150e-12)])
def test_either_crossing_outside_the_window_runs_the_point_again(lower_s, upper_s):
    # The forecast window reaches 2 x 15 + 10 x 0.75 + 0.1 x 160 = 53.5 ps either side of 195.5 ps,
    # so each case has one crossing inside it and one outside.
    session = Scripted([answer(lower_s, upper_s)] * 2)
    sweep.run_point(session, {"slew": 18.6e-12}, "A", "Y", True, True, 1.2, 15e-12, 2e-9, windowed=True,
                    forecast=(160e-12, 15e-12))
    assert session.runs == 2


def test_edge_window_reaches_a_tenth_of_the_forecast_delay_past_two_slews():
    _, edge = windows(20e-12, 31e-12, 1e-12, 1e-12, 1e-9, 20e-12)
    middle = 20e-12 + 31e-12 / 2 + 1e-9
    assert edge.end - middle == pytest.approx(2 * 20e-12 + 10 * 1e-12 + 0.1 * 1e-9)
    assert middle - edge.start == pytest.approx(edge.end - middle)
