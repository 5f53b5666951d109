import math

import pytest

from emberkeep import BuildError
from emberkeep.characterise import search
from emberkeep.characterise.search import BracketError, Result

PS = 1e-12
D0 = 50 * PS
LIMIT = 133.3 * PS
DEFAULT = (-200 * PS, 500 * PS)


class Cell:
    """Delay d0 with a long setup, rising steeply below the limit and never switching far below it.

    The criterion is crossed exactly at the limit. With sign -1 the cell is
    hold-like, passing below minus the limit.
    """

    def __init__(self, limit: float = LIMIT, sign: float = 1.0, never_below: float = 30 * PS):
        self.limit = limit
        self.sign = sign
        self.never_below = never_below
        self.offsets: list[float] = []

    def __call__(self, offset_s: float) -> float | None:
        self.offsets.append(offset_s)
        short = self.limit - self.sign * offset_s
        if short > self.never_below:
            return None
        return D0 * (1 + 0.1 * math.exp(short / (2 * PS)))


def step_cell(limit: float):
    return lambda offset_s: D0 if offset_s >= limit else 2 * D0


def neighbour(value_s: float, sense: float = 1.0) -> Result:
    return Result(value_s, (value_s - sense * 0.5 * PS, value_s), 8, 10, "resolution")


# CRITERION
@pytest.mark.parametrize("ratio, passes", [(1.0999, True), (1.1001, False), (1.0, True), (0.5, True)])
def test_criterion_just_past_margin(ratio, passes):
    assert search.criterion(ratio * D0, D0) is passes


def test_no_output_edge_fails():
    assert search.criterion(None, D0) is False


@pytest.mark.parametrize("reference", [0.0, -D0, math.nan, math.inf])
def test_reference_delay_must_be_positive(reference):
    with pytest.raises(BuildError, match="reference delay"):
        search.criterion(D0, reference)
    with pytest.raises(BuildError, match="reference delay"):
        search.bisect(Cell(), reference, DEFAULT)


def test_nan_delay_is_refused():
    with pytest.raises(BuildError, match="NaN"):
        search.bisect(lambda offset_s: math.nan, D0, DEFAULT)


# BISECTION
def test_finds_limit_on_passing_side():
    result = search.bisect(Cell(), D0, (LIMIT - 100 * PS, LIMIT + 150 * PS))
    assert LIMIT <= result.value_s <= LIMIT + PS
    assert result.value_s == result.bracket[1]
    assert result.bracket[0] < LIMIT
    assert result.stopped_by == "resolution"
    assert result.probes == result.steps + 2


def test_finds_limit_through_no_output_edge():
    cell = Cell(never_below=0.1 * PS)
    result = search.bisect(cell, D0, (LIMIT - 100 * PS, LIMIT + 150 * PS))
    assert LIMIT <= result.value_s <= LIMIT + PS
    assert cell(result.bracket[0]) is None


def test_both_orientations_give_the_same_value():
    setup = search.bisect(Cell(), D0, (LIMIT - 100 * PS, LIMIT + 150 * PS))
    hold = search.bisect(Cell(sign=-1.0), D0, (-LIMIT + 100 * PS, -LIMIT - 150 * PS))
    assert hold.value_s == -setup.value_s
    assert hold.bracket == (-setup.bracket[0], -setup.bracket[1])
    assert (hold.steps, hold.probes) == (setup.steps, setup.probes)


@pytest.mark.parametrize("width_ps, steps", [(1.001, 1), (0.999, 0), (1.0, 0)])
def test_stops_at_resolution(width_ps, steps):
    bracket = (LIMIT - 0.5 * PS, LIMIT - 0.5 * PS + width_ps * PS)
    result = search.bisect(step_cell(LIMIT), D0, bracket)
    assert (result.steps, result.probes, result.stopped_by) == (steps, steps + 2, "resolution")


@pytest.mark.parametrize("width_ps, stopped_by", [(256.1, "count"), (256.0, "resolution")])
def test_stops_after_eight_steps(width_ps, stopped_by):
    result = search.bisect(step_cell(100.3 * PS), D0, (0.0, width_ps * PS))
    assert (result.steps, result.probes, result.stopped_by) == (8, 10, stopped_by)
    assert abs(result.bracket[1] - result.bracket[0]) == pytest.approx(width_ps * PS / 256)


def test_step_count_is_a_parameter():
    result = search.bisect(Cell(), D0, (0.0, 400 * PS), max_steps=3)
    assert (result.steps, result.stopped_by) == (3, "count")
    assert result.bracket == (100 * PS, 150 * PS)


@pytest.mark.parametrize("bracket, fail_end, pass_end", [
    ((LIMIT + 10 * PS, LIMIT + 20 * PS), "passes", "passes"),
    ((LIMIT - 20 * PS, LIMIT - 10 * PS), "fails", "fails"),
    ((LIMIT + 10 * PS, LIMIT - 10 * PS), "passes", "fails"),
])
def test_bracket_without_crossing(bracket, fail_end, pass_end):
    with pytest.raises(BracketError, match=f"holds no crossing: fail end {fail_end} .*, pass end {pass_end} "):
        search.bisect(Cell(), D0, bracket)


def test_no_output_edge_at_pass_end_fails():
    with pytest.raises(BracketError, match=r"pass end fails \(no output edge\)"):
        search.bisect(Cell(), D0, (LIMIT - 80 * PS, LIMIT - 40 * PS))


@pytest.mark.xfail(strict=True, reason="bisection trusts one crossing in its bracket, so a passing window "
                                       "below the limit is taken for the limit")
def test_passing_window_below_limit():
    def probe(offset_s: float) -> float | None:
        return D0 if offset_s >= LIMIT or LIMIT - 100 * PS <= offset_s <= LIMIT - 30 * PS else None

    result = search.bisect(probe, D0, (LIMIT - 150 * PS, LIMIT + 50 * PS))
    assert LIMIT <= result.value_s <= LIMIT + PS


# BAD INPUT
@pytest.mark.parametrize("resolution", [0.0, -PS, math.nan])
def test_resolution_must_be_positive(resolution):
    with pytest.raises(BuildError, match="resolution"):
        search.bisect(Cell(), D0, DEFAULT, resolution_s=resolution)


@pytest.mark.parametrize("max_steps", [0, -1, 2.5, True])
def test_step_count_must_be_at_least_one(max_steps):
    with pytest.raises(BuildError, match="step count"):
        search.bisect(Cell(), D0, DEFAULT, max_steps=max_steps)


@pytest.mark.parametrize("bracket", [(0.0, 0.0), (0.0, math.inf), (0.0,), (math.nan, PS)])
def test_bracket_must_be_two_finite_offsets(bracket):
    with pytest.raises(BuildError, match="bracket"):
        search.bisect(Cell(), D0, bracket)


def test_negative_margin_is_refused():
    with pytest.raises(BuildError, match="margin"):
        search.criterion(D0, D0, margin=-0.01)


def test_probe_error_propagates():
    def probe(offset_s: float) -> float | None:
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        search.bisect(probe, D0, DEFAULT)


def test_bad_input_costs_no_probe():
    cell = Cell()
    for arguments in ({"reference_delay": 0.0}, {"resolution_s": 0.0}, {"max_steps": 0}):
        with pytest.raises(BuildError):
            search.search(cell, **{"reference_delay": D0, "previous": neighbour(LIMIT), "default": DEFAULT,
                                   "widen_s": 10 * PS, **arguments})
    assert cell.offsets == []


# NEIGHBOUR BRACKET
def test_neighbour_bracket_orientation():
    assert search.neighbour_bracket(None, DEFAULT, 10 * PS) == DEFAULT
    assert search.neighbour_bracket(neighbour(100 * PS), DEFAULT, 10 * PS) == pytest.approx((90 * PS, 110 * PS))
    hold = neighbour(-100 * PS, sense=-1.0)
    assert search.neighbour_bracket(hold, (200 * PS, -500 * PS), 10 * PS) == pytest.approx((-90 * PS, -110 * PS))


def test_neighbour_bracket_refuses_opposite_orientation():
    with pytest.raises(BuildError, match="opposite sides"):
        search.neighbour_bracket(neighbour(100 * PS, sense=-1.0), DEFAULT, 10 * PS)


@pytest.mark.parametrize("widen", [0.0, -PS, math.inf])
def test_widening_must_be_positive(widen):
    with pytest.raises(BuildError, match="widening"):
        search.neighbour_bracket(neighbour(100 * PS), DEFAULT, widen)


# NEIGHBOUR SEARCH
def test_neighbour_holding_crossing_saves_probes():
    near = search.search(Cell(), D0, neighbour(LIMIT + 3 * PS), DEFAULT, 10 * PS)
    alone = search.search(Cell(), D0, None, DEFAULT, 10 * PS)
    assert (near.start, near.widenings) == ("neighbour", 0)
    assert alone.start == "default"
    assert near.probes < alone.probes
    assert LIMIT <= near.value_s <= LIMIT + PS
    assert LIMIT <= alone.value_s <= LIMIT + PS


def test_no_neighbour_is_plain_bisection():
    alone = search.search(Cell(), D0, None, DEFAULT, 10 * PS)
    plain = search.bisect(Cell(), D0, DEFAULT)
    assert (alone.value_s, alone.bracket, alone.probes) == (plain.value_s, plain.bracket, plain.probes)


@pytest.mark.parametrize("away_ps, widenings", [(40, 1), (-40, 1), (100, 2), (-100, 2)])
def test_widened_when_neighbour_misses(away_ps, widenings):
    cell = Cell()
    result = search.search(cell, D0, neighbour(LIMIT + away_ps * PS), DEFAULT, 10 * PS)
    assert (result.start, result.widenings) == ("neighbour", widenings)
    assert LIMIT <= result.value_s <= LIMIT + PS
    assert result.probes == len(cell.offsets) == len(set(cell.offsets))
    assert result.probes == 2 + widenings + result.steps


def test_widening_stays_inside_default():
    cell = Cell()
    default = (LIMIT - 20 * PS, LIMIT + 500 * PS)
    result = search.search(cell, D0, neighbour(LIMIT + 40 * PS), default, 20 * PS)
    assert (result.start, result.widenings) == ("neighbour", 1)
    assert min(cell.offsets) == default[0]
    assert LIMIT <= result.value_s <= LIMIT + PS


def test_default_as_last_resort():
    cell = Cell()
    result = search.search(cell, D0, neighbour(LIMIT + 300 * PS), DEFAULT, PS)
    assert (result.start, result.widenings) == ("default", search.WIDENINGS)
    assert LIMIT <= result.value_s <= LIMIT + PS
    assert result.probes == len(cell.offsets) == 2 + search.WIDENINGS + 2 + result.steps


def test_hold_search_from_neighbour():
    cell = Cell(sign=-1.0)
    result = search.search(cell, D0, neighbour(-LIMIT - 40 * PS, sense=-1.0), (200 * PS, -500 * PS), 10 * PS)
    assert (result.start, result.widenings) == ("neighbour", 1)
    assert -LIMIT - PS <= result.value_s <= -LIMIT


def test_swapped_neighbour_goes_to_default():
    def probe(offset_s: float) -> float | None:
        return D0 if LIMIT <= offset_s <= LIMIT + 100 * PS else None

    with pytest.raises(BracketError, match="after 0 widenings"):
        search.search(probe, D0, neighbour(LIMIT + 100 * PS), DEFAULT, 10 * PS)


@pytest.mark.parametrize("delay", [D0, None])
def test_nothing_holds_crossing(delay):
    calls = []

    def probe(offset_s: float) -> float | None:
        calls.append(offset_s)
        return delay

    with pytest.raises(BracketError, match=r"default bracket .* holds no crossing.*neighbour bracket around "
                                           r"150\.000 ps after \d widenings"):
        search.search(probe, D0, neighbour(150 * PS), DEFAULT, PS)
    assert len(calls) <= 2 + search.WIDENINGS + 2
    assert len(calls) == len(set(calls))


def test_widenings_are_bounded():
    calls = []

    def probe(offset_s: float) -> float | None:
        calls.append(offset_s)
        return D0

    huge = (-1.0, 1.0)
    with pytest.raises(BracketError, match=f"after {search.WIDENINGS} widenings"):
        search.search(probe, D0, neighbour(0.0), huge, PS)
    assert len(calls) == 2 + search.WIDENINGS + 2
