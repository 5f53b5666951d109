import dataclasses
import math
from collections.abc import Callable
from dataclasses import dataclass

from .. import BuildError

RESOLUTION_S = 1e-12
MAX_STEPS = 8
MARGIN = 0.10
WIDENINGS = 4

# Allow for rounding, so that a bracket halved to exactly the resolution stops by resolution.
ROUNDING = 1e-9

Probe = Callable[[float], float | None]


class BracketError(BuildError):
    """A bracket whose fail end passes or whose pass end fails."""


@dataclass(frozen=True)
class Result:
    """Offsets are of the constrained edge before the reference edge, in seconds."""

    value_s: float                    # pass end of the final bracket
    bracket: tuple[float, float]      # fail end, pass end
    steps: int                        # probes in the halving loop
    probes: int                       # every probe, bracket checks and widenings included
    stopped_by: str                   # resolution, count
    widenings: int = 0
    start: str = "given"              # given, neighbour, default


def picoseconds(seconds: float) -> str:
    return f"{seconds * 1e12:.3f} ps"


# CRITERION
def check_reference(reference_delay: float, margin: float) -> None:
    if not isinstance(reference_delay, (int, float)) or not 0 < reference_delay < math.inf:
        raise BuildError(f"reference delay must be a positive number of seconds, not {reference_delay!r}")
    if not isinstance(margin, (int, float)) or not 0 <= margin < math.inf:
        raise BuildError(f"delay margin must be a fraction of at least 0, not {margin!r}")


def criterion(delay: float | None, reference_delay: float, margin: float = MARGIN) -> bool:
    """True when the output reached its new value within (1 + margin) times the long-setup delay."""
    check_reference(reference_delay, margin)
    if delay is None:
        return False
    if math.isnan(delay):
        raise BuildError("probe gave a delay of NaN; it must give seconds, or None when the output never switched")
    return delay <= (1 + margin) * reference_delay


class Outcomes:
    """Delays by offset, so that a search never probes one offset twice."""

    def __init__(self, probe: Probe, reference_delay: float, margin: float):
        check_reference(reference_delay, margin)
        self.probe = probe
        self.reference_delay = reference_delay
        self.margin = margin
        self.delays: dict[float, float | None] = {}

    @property
    def calls(self) -> int:
        return len(self.delays)

    def delay(self, offset_s: float) -> float | None:
        if offset_s not in self.delays:
            self.delays[offset_s] = self.probe(offset_s)
        return self.delays[offset_s]

    def passes(self, offset_s: float) -> bool:
        return criterion(self.delay(offset_s), self.reference_delay, self.margin)

    def describe(self, offset_s: float) -> str:
        delay = self.delay(offset_s)
        measured = "no output edge" if delay is None else f"delay {picoseconds(delay)}"
        return f"{'passes' if self.passes(offset_s) else 'fails'} ({measured})"

    def no_crossing(self, fail_end: float, pass_end: float) -> str:
        limit = (1 + self.margin) * self.reference_delay
        return (f"bracket (fail end {picoseconds(fail_end)}, pass end {picoseconds(pass_end)}) holds no crossing: "
                f"fail end {self.describe(fail_end)}, pass end {self.describe(pass_end)}, "
                f"limit {picoseconds(limit)}")


# CHECKS
def check_limits(resolution_s: float, max_steps: int) -> None:
    if not isinstance(resolution_s, (int, float)) or not 0 < resolution_s < math.inf:
        raise BuildError(f"resolution must be a positive number of seconds, not {resolution_s!r}")
    if isinstance(max_steps, bool) or not isinstance(max_steps, int) or max_steps < 1:
        raise BuildError(f"step count must be a whole number of at least 1, not {max_steps!r}")


def checked_bracket(bracket: tuple[float, float]) -> tuple[float, float]:
    if len(bracket) != 2 or not all(isinstance(end, (int, float)) and math.isfinite(end) for end in bracket):
        raise BuildError(f"bracket must be two finite offsets in seconds (fail end, pass end), not {bracket!r}")
    fail_end, pass_end = (float(end) for end in bracket)
    if fail_end == pass_end:
        raise BuildError(f"bracket ends are both {picoseconds(fail_end)}")
    return fail_end, pass_end


def direction(bracket: tuple[float, float]) -> float:
    """+1 when the pass end is the later offset, -1 when it is the earlier."""
    fail_end, pass_end = checked_bracket(bracket)
    return 1.0 if pass_end > fail_end else -1.0


# BISECTION
def halve(outcomes: Outcomes, bracket: tuple[float, float], resolution_s: float, max_steps: int) -> Result:
    check_limits(resolution_s, max_steps)
    fail_end, pass_end = checked_bracket(bracket)

    fail_end_passes = outcomes.passes(fail_end)
    pass_end_passes = outcomes.passes(pass_end)
    if fail_end_passes or not pass_end_passes:
        raise BracketError(outcomes.no_crossing(fail_end, pass_end))

    steps = 0
    stopped_by = "resolution"
    while abs(pass_end - fail_end) > resolution_s * (1 + ROUNDING):
        if steps == max_steps:
            stopped_by = "count"
            break
        middle = (fail_end + pass_end) / 2
        steps += 1
        if outcomes.passes(middle):
            pass_end = middle
        else:
            fail_end = middle
    return Result(pass_end, (fail_end, pass_end), steps, outcomes.calls, stopped_by)


def bisect(probe: Probe, reference_delay: float, bracket: tuple[float, float],
           resolution_s: float = RESOLUTION_S, max_steps: int = MAX_STEPS, margin: float = MARGIN) -> Result:
    """Least passing offset within bracket (fail end, pass end), whichever way round the ends lie."""
    return halve(Outcomes(probe, reference_delay, margin), bracket, resolution_s, max_steps)


# NEIGHBOUR SEARCH
def neighbour_bracket(previous: Result | None, default: tuple[float, float],
                      widen_s: float) -> tuple[float, float]:
    """widen_s either side of the neighbouring grid point's value, oriented as default."""
    if previous is None:
        return checked_bracket(default)
    if not isinstance(widen_s, (int, float)) or not 0 < widen_s < math.inf:
        raise BuildError(f"widening must be a positive number of seconds, not {widen_s!r}")
    sense = direction(default)
    if direction(previous.bracket) != sense:
        raise BuildError(f"neighbour bracket {previous.bracket!r} and default {default!r} "
                         f"put the pass end on opposite sides")
    return checked_bracket((previous.value_s - sense * widen_s, previous.value_s + sense * widen_s))


def search(probe: Probe, reference_delay: float, previous: Result | None, default: tuple[float, float],
           widen_s: float, resolution_s: float = RESOLUTION_S, max_steps: int = MAX_STEPS,
           margin: float = MARGIN) -> Result:
    """Bisection from the neighbour's bracket, widened up to WIDENINGS times, then from default.

    A widening doubles the bracket's width and moves it past whichever end
    failed the check, keeping that end as the new opposite end. It never
    reaches beyond the default's own end on that side.
    """
    outcomes = Outcomes(probe, reference_delay, margin)
    check_limits(resolution_s, max_steps)
    default = checked_bracket(default)
    if previous is None:
        return dataclasses.replace(halve(outcomes, default, resolution_s, max_steps), start="default")

    fail_end, pass_end = neighbour_bracket(previous, default, widen_s)
    sense = direction(default)

    # WIDENING
    widenings = 0
    while True:
        fail_end_passes = outcomes.passes(fail_end)
        pass_end_passes = outcomes.passes(pass_end)
        if pass_end_passes and not fail_end_passes:
            result = halve(outcomes, (fail_end, pass_end), resolution_s, max_steps)
            return dataclasses.replace(result, widenings=widenings, start="neighbour")
        if widenings == WIDENINGS or fail_end_passes and not pass_end_passes:
            break

        # Work along the pass direction, where the fail end is the lesser offset.
        width = abs(pass_end - fail_end)
        if fail_end_passes:
            reach = sense * default[0]
            end = sense * fail_end
            if end <= reach:
                break
            fail_end, pass_end = sense * max(end - 2 * width, reach), fail_end
        else:
            reach = sense * default[1]
            end = sense * pass_end
            if end >= reach:
                break
            fail_end, pass_end = pass_end, sense * min(end + 2 * width, reach)
        widenings += 1

    # DEFAULT
    try:
        result = halve(outcomes, default, resolution_s, max_steps)
    except BracketError as error:
        raise BracketError(f"default {error}; nor did the neighbour bracket around "
                           f"{picoseconds(previous.value_s)} after {widenings} widenings") from None
    return dataclasses.replace(result, widenings=widenings, start="default")
