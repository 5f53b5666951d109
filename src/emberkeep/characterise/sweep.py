import math
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError
from .fixture import MARKS, Fixture
from .model import DELAY_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT
from .session import Session

EDGE_AT_S = 20e-12          # every measured input edge starts here
SETTLED = 0.05              # output within 5% of its rail at the end of a run
STEPS_PER_SLEW = 20         # time steps across the faster of input and output slew
STEP_FLOOR_S = 0.1e-12
RETRIES = 3                 # doublings of a run that ended before the output settled

# STEP WINDOWS
# At 20 ps outside the windows the hold of a slow rising D of sg13g2_dfrbp_1 at a 0.33 ns clock came
# out 4.9 ps from a run at the fine step throughout, at 10 ps 2.0 ps.
COARSE_STEP_S = 10e-12      # largest step outside the windows
MARK_SPACING = 1.5          # fine steps between two breakpoints
STEPS_PER_MARK = 4          # our estimate of the steps ngspice takes between two breakpoints
DRIVE_S = 300e-12           # drive window past the end of the input ramp
EDGE_SPAN = 2.0             # edge window either side of the expected 50% crossing, in output slews
EDGE_MARGIN = 10            # and past that, in fine steps
EDGE_SHARE = 0.1            # and a share of the forecast delay


class Progress:
    """Runs done out of runs planned, shared by every worker."""

    def __init__(self, planned: int, label: str = "characterise", every: int = 1):
        self.planned = planned
        self.done = 0
        self.label = label
        self.every = max(1, every)
        self.lock = threading.Lock()
        self.start = time.monotonic()

    def add(self, planned: int) -> None:
        with self.lock:
            self.planned += planned

    def tick(self, runs: int = 1) -> None:
        with self.lock:
            self.done += runs
            if self.done // self.every != (self.done - runs) // self.every or self.done >= self.planned:
                print(f"{self.label}: {self.done}/{self.planned} runs, {time.monotonic() - self.start:.1f} s",
                      flush=True)


@dataclass
class Point:
    """One grid point of one edge: delay and 20-80% slew in s, charges in C.

    Charges are taken over the measured window, which opens EDGE_AT_S before
    the measured edge and closes at the end of the run.
    """

    delay: float
    slew: float
    supply_charge: float     # drawn from VDD over the window
    input_charge: float      # delivered by the switching input's source
    stop: float              # window length, for the leakage share of the supply charge
    initial: float           # output voltage as the measured edge starts


@dataclass(frozen=True)
class Window:
    """A stretch of a run that needs time steps no longer than `step`."""

    start: float
    end: float
    step: float

    def holds(self, *times: float) -> bool:
        return all(self.start <= time <= self.end for time in times)


def window_parameters(name: str, window: Window | None) -> dict[str, float]:
    """Start, spacing and count of the breakpoints that hold the step inside a window.

    ngspice lands on every breakpoint, so their spacing bounds the step. At
    three fine steps apart a 15 ps slew of sg13g2_dfrbp_1 read 1.4% long, at
    1.5 within 0.1%. A window too long for MARKS breakpoints gets them
    spread wider, and one whose breakpoints would stand the coarse step apart
    gets none.
    """
    if window is None or window.end <= window.start:
        return {f"{name}_start": 0.0, f"{name}_spacing": 1e-12, f"{name}_count": 0}
    if not window.step > 0:
        raise BuildError(f"{name} window needs a positive step, not {window.step!r}")
    spacing = max(MARK_SPACING * window.step, (window.end - window.start) / MARKS)
    if spacing >= COARSE_STEP_S:
        return window_parameters(name, None)
    count = min(MARKS, math.ceil((window.end - window.start) / spacing))
    return {f"{name}_start": max(0.0, window.start), f"{name}_spacing": spacing, f"{name}_count": count}


def step_plan(drive: Window, edge: Window, step: float, stop: float) -> tuple[dict[str, float], float]:
    """Window parameters and largest step of a run: the windows where they take fewer steps, else none.

    ngspice restarts small after each breakpoint, so it takes several steps
    between two of them, and a run whose windows cover most of it is cheaper
    at the fine step throughout.
    """
    windowed = {**window_parameters("drive", drive), **window_parameters("edge", edge)}
    largest = max(step, COARSE_STEP_S)
    marks = windowed["drive_count"] + windowed["edge_count"]
    covered = marks * MARK_SPACING * step
    if STEPS_PER_MARK * marks + max(0.0, stop - covered) / largest < stop / step:
        return windowed, largest
    return {**window_parameters("drive", None), **window_parameters("edge", None)}, step


def windows(edge_at: float, ramp: float, input_step: float, output_step: float, expected_delay: float,
            expected_slew: float) -> tuple[Window, Window]:
    """The drive window over the input ramp and what follows it, and the edge window around the output's edge."""
    middle = edge_at + ramp / 2 + expected_delay
    reach = EDGE_SPAN * expected_slew + EDGE_MARGIN * output_step + EDGE_SHARE * expected_delay
    edge = Window(middle - reach, middle + reach, output_step)
    drive = Window(edge_at, min(edge_at + ramp + DRIVE_S, edge.start), input_step)
    return drive, edge


def thresholds(vdd: float) -> tuple[float, float, float]:
    return vdd * DELAY_PCT / 100, vdd * SLEW_LOWER_PCT / 100, vdd * SLEW_UPPER_PCT / 100


def edge_word(rising: bool) -> str:
    return "rise" if rising else "fall"


def measures(pin: str, output: str, input_rising: bool, output_rising: bool, vdd: float, stop: float,
             edge_at: float = EDGE_AT_S) -> list[str]:
    half, lower, upper = thresholds(vdd)
    into, out = edge_word(input_rising), edge_word(output_rising)
    after = f"td={edge_at:.6g}"
    start = edge_at - EDGE_AT_S
    return [
        f"meas tran delay trig v({pin}) val={half:.6g} {after} {into}=1 "
        f"targ v({output}) val={half:.6g} {after} {out}=1",
        f"meas tran t_lower when v({output})={lower:.6g} {after} {out}=1",
        f"meas tran t_upper when v({output})={upper:.6g} {after} {out}=1",
        f"meas tran supply integ i(VVDD) from={start:.6g} to={stop:.6g}",
        f"meas tran drawn integ i(V{pin}) from={start:.6g} to={stop:.6g}",
        f"meas tran final find v({output}) at={stop * 0.9999:.6g}",
        f"meas tran initial find v({output}) at={edge_at:.6g}",
    ]


RESULTS = ["delay", "t_lower", "t_upper", "supply", "drawn", "final", "initial"]


def settled(final: float | None, rising: bool, vdd: float) -> bool:
    if final is None:
        return False
    return final >= (1 - SETTLED) * vdd if rising else final <= SETTLED * vdd


def run_point(session: Session, parameters: dict[str, float], pin: str, output: str, input_rising: bool,
              output_rising: bool, vdd: float, expected_slew: float, expected_span: float,
              edge_at_s: float = EDGE_AT_S, windowed: bool = False,
              forecast: tuple[float, float] | None = None) -> Point:
    """Run one grid point; the step follows the expected slew and the run is lengthened until the output settles.

    The measured edge of `pin` starts at edge_at_s. A windowed run, whose deck
    carries window_sources(), takes the fine step only over the input ramp
    and the output's edge and COARSE_STEP_S elsewhere; an edge that falls
    outside its window is run again with the window moved onto it. The
    window is placed by `forecast` (delay, slew) where one is given.
    """
    ramp = parameters["slew"] / 0.6
    input_step = max(STEP_FLOOR_S, parameters["slew"] / STEPS_PER_SLEW)
    output_step = max(STEP_FLOOR_S, expected_slew / STEPS_PER_SLEW)
    step = min(input_step, output_step)
    stop = edge_at_s + ramp + max(3 * expected_span, 100e-12)
    middle = edge_at_s + ramp / 2 + max(expected_span - expected_slew, 0.0)
    edge_slew = expected_slew
    if forecast is not None:
        middle = edge_at_s + ramp / 2 + forecast[0]
        edge_slew = max(forecast[1], expected_slew)
    for attempt in range(RETRIES + 2):
        stop = float(f"{stop:.4g}")
        largest = step
        run_parameters = parameters
        if windowed:
            drive, edge = windows(edge_at_s, ramp, input_step, output_step, middle - edge_at_s - ramp / 2,
                                  edge_slew)
            marks, largest = step_plan(drive, edge, step, stop)
            run_parameters = {**parameters, **marks}
        values = session.run(run_parameters, f"tran {step:.4g} {stop:.4g} 0 {largest:.4g}",
                             measures(pin, output, input_rising, output_rising, vdd, stop, edge_at_s), RESULTS)
        complete = all(values[name] is not None for name in RESULTS)
        if complete and settled(values["final"], output_rising, vdd):
            slew = abs(values["t_upper"] - values["t_lower"])
            finest = output_step if windowed else step
            if slew < STEPS_PER_SLEW / 2 * finest and finest > STEP_FLOOR_S and attempt <= RETRIES:
                output_step = max(STEP_FLOOR_S, slew / STEPS_PER_SLEW)
                step = min(input_step, output_step)
                edge_slew = slew
                middle = (values["t_upper"] + values["t_lower"]) / 2
                continue
            if largest > step and not edge.holds(values["t_lower"], values["t_upper"]):
                if attempt > RETRIES:
                    raise BuildError(f"{session.name}: {output} crosses 20% and 80% at {values['t_lower']:.4g} s "
                                     f"and {values['t_upper']:.4g} s, outside its step window "
                                     f"{edge.start:.4g} s to {edge.end:.4g} s at {format_point(parameters)}; "
                                     f"log in {session.log.name}")
                edge_slew = slew
                middle = (values["t_upper"] + values["t_lower"]) / 2
                continue
            if values["delay"] <= 0:
                raise BuildError(f"{session.name}: {pin} to {output} has a negative delay "
                                 f"{values['delay']:.3g} s at {format_point(parameters)}")
            return Point(values["delay"], slew, -values["supply"], -values["drawn"], stop - edge_at_s + EDGE_AT_S,
                         values["initial"])
        if attempt >= RETRIES:
            break
        stop = edge_at_s + ramp + 2 * (stop - edge_at_s - ramp)
    missing = [name for name in RESULTS if values[name] is None]
    reason = f"no {', '.join(missing)}" if missing else f"{output} ends at {values['final']:.3g} V"
    raise BuildError(f"{session.name}: {output} did not {edge_word(output_rising)} after {pin} "
                     f"{edge_word(input_rising)} at {format_point(parameters)} ({reason}, run of {stop:.3g} s); "
                     f"log in {session.log.name}")


def format_point(parameters: dict[str, float]) -> str:
    return ", ".join(f"{key} {value:.4g}" for key, value in parameters.items())


def guide(table: list[list[Point]], points: list[Point], slews_s: tuple[float, ...], loads_f: tuple[float, ...],
          row: int, column: int) -> tuple[float, float]:
    """Expected output slew and span (delay plus slew) of the next point, from the point before it.

    A smaller load, or a faster input, gives a faster output, so the
    neighbour's slew is a safe step guide.
    """
    if column:
        before = points[column - 1]
        span = (before.delay + before.slew) * (loads_f[column] + 5e-15) / (loads_f[column - 1] + 5e-15)
        return before.slew, span
    if row:
        before = table[row - 1][0]
        return before.slew, before.delay + before.slew + slews_s[row]
    return 5e-12, 200e-12


def forecast(table: list[list[Point]], points: list[Point], slews_s: tuple[float, ...], loads_f: tuple[float, ...],
             row: int, column: int) -> tuple[float, float] | None:
    """Delay and slew of the next point, drawn straight from the two points before it, or None.

    Along a row the two loads before it are used, and across rows the point
    above moved as its left neighbour moved. The first column is drawn from
    the two rows above it.
    """
    def line(first: Point, second: Point, low: float, high: float, at: float) -> tuple[float, float]:
        share = (at - high) / (high - low)
        delay = second.delay + share * (second.delay - first.delay)
        slew = second.slew + share * (second.slew - first.slew)
        return max(delay, second.delay / 2), max(slew, second.slew / 2)

    if column >= 2:
        return line(points[column - 2], points[column - 1], loads_f[column - 2], loads_f[column - 1], loads_f[column])
    if column == 1 and row >= 1:
        above, corner, left = table[row - 1][1], table[row - 1][0], points[0]
        return (max(left.delay + above.delay - corner.delay, left.delay / 2),
                max(left.slew + above.slew - corner.slew, left.slew / 2))
    if column == 0 and row >= 2:
        return line(table[row - 2][0], table[row - 1][0], slews_s[row - 2], slews_s[row - 1], slews_s[row])
    return None


def counted(progress: Progress | None, session: Session, runs_before: int) -> None:
    """Tick the runs a point took, adding any retries to the plan of one run."""
    if progress:
        runs = session.runs - runs_before
        if runs != 1:
            progress.add(runs - 1)
        progress.tick(runs)


def sweep_table(session: Session, slews_s: tuple[float, ...], loads_f: tuple[float, ...], load_parameter: str,
                pin: str, output: str, input_rising: bool, output_rising: bool, vdd: float,
                progress: Progress | None = None, edge_at_s: float = EDGE_AT_S) -> list[list[Point]]:
    """Every point of a slew by load table in one session, loads rising along each row.

    The measured edge starts at edge_at_s, the same at every point.
    """
    table: list[list[Point]] = []
    for row, slew in enumerate(slews_s):
        points: list[Point] = []
        for column, load in enumerate(loads_f):
            expected_slew, span = guide(table, points, slews_s, loads_f, row, column)
            runs_before = session.runs
            point = run_point(session, {"slew": slew, load_parameter: load}, pin, output, input_rising,
                              output_rising, vdd, expected_slew, span, edge_at_s)
            points.append(point)
            counted(progress, session, runs_before)
        table.append(points)
    return table


def round_trip(fixture: Fixture, pin: str, start: int, times: tuple[float, float, float], step: float,
               run_dir: Path, label: str, progress: Progress | None = None) -> tuple[float, float]:
    """Charge delivered by the pin's source on its rising and on its falling edge, in one run.

    The pin leaves `start` at the first of `times`, comes back at the second,
    and the run stops at the third; each charge is taken from EDGE_AT_S
    before its edge.
    """
    first, second, stop = times
    measures = [f"meas tran first integ i(V{pin}) from={first - EDGE_AT_S:.6g} to={second - EDGE_AT_S:.6g}",
                f"meas tran second integ i(V{pin}) from={second - EDGE_AT_S:.6g} to={stop:.6g}"]
    with Session(fixture.deck(f"{fixture.cell} {label} at {fixture.corner.name}"), run_dir, label) as session:
        values = session.run({}, f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", measures, ["first", "second"])
        if values["first"] is None or values["second"] is None:
            raise BuildError(f"{label}: no input charge; log in {session.log.name}")
        counted(progress, session, 0)
    # The source delivers charge as its pin rises and takes it back as it falls.
    delivered = (-values["first"], -values["second"])
    return delivered if start == 0 else delivered[::-1]
