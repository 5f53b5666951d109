import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError
from .model import DELAY_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT
from .session import Session

EDGE_AT_S = 20e-12          # every measured input edge starts here
SETTLED = 0.05              # output within 5% of its rail at the end of a run
STEPS_PER_SLEW = 20         # time steps across the faster of input and output slew
STEP_FLOOR_S = 0.1e-12
RETRIES = 3                 # doublings of a run that ended before the output settled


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
            if self.done % self.every == 0 or self.done >= self.planned:
                print(f"{self.label}: {self.done}/{self.planned} runs, {time.monotonic() - self.start:.1f} s",
                      flush=True)


@dataclass
class Point:
    """One grid point of one edge: delay and 20-80% slew in s, charges in C."""

    delay: float
    slew: float
    supply_charge: float     # drawn from VDD over the whole run
    input_charge: float      # delivered by the switching input's source
    stop: float              # run length, for the leakage share of the supply charge


def thresholds(vdd: float) -> tuple[float, float, float]:
    return vdd * DELAY_PCT / 100, vdd * SLEW_LOWER_PCT / 100, vdd * SLEW_UPPER_PCT / 100


def edge_word(rising: bool) -> str:
    return "rise" if rising else "fall"


def measures(pin: str, output: str, input_rising: bool, output_rising: bool, vdd: float, stop: float) -> list[str]:
    half, lower, upper = thresholds(vdd)
    into, out = edge_word(input_rising), edge_word(output_rising)
    return [
        f"meas tran delay trig v({pin}) val={half:.6g} {into}=1 targ v({output}) val={half:.6g} {out}=1",
        f"meas tran t_lower when v({output})={lower:.6g} {out}=1",
        f"meas tran t_upper when v({output})={upper:.6g} {out}=1",
        f"meas tran supply integ i(VVDD) from=0 to={stop:.6g}",
        f"meas tran drawn integ i(V{pin}) from=0 to={stop:.6g}",
        f"meas tran final find v({output}) at={stop * 0.9999:.6g}",
    ]


RESULTS = ["delay", "t_lower", "t_upper", "supply", "drawn", "final"]


def settled(final: float | None, rising: bool, vdd: float) -> bool:
    if final is None:
        return False
    return final >= (1 - SETTLED) * vdd if rising else final <= SETTLED * vdd


def run_point(session: Session, parameters: dict[str, float], pin: str, output: str, input_rising: bool,
              output_rising: bool, vdd: float, expected_slew: float, expected_span: float) -> Point:
    """Run one grid point; the step follows the expected slew and the run is lengthened until the output settles."""
    ramp = parameters["slew"] / 0.6
    step = max(STEP_FLOOR_S, min(parameters["slew"], expected_slew) / STEPS_PER_SLEW)
    stop = EDGE_AT_S + ramp + max(3 * expected_span, 100e-12)
    for attempt in range(RETRIES + 2):
        stop = float(f"{stop:.4g}")
        values = session.run(parameters, f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                             measures(pin, output, input_rising, output_rising, vdd, stop), RESULTS)
        complete = all(values[name] is not None for name in RESULTS)
        if complete and settled(values["final"], output_rising, vdd):
            slew = abs(values["t_upper"] - values["t_lower"])
            if slew < STEPS_PER_SLEW / 2 * step and step > STEP_FLOOR_S and attempt <= RETRIES:
                step = max(STEP_FLOOR_S, slew / STEPS_PER_SLEW)
                continue
            if values["delay"] <= 0:
                raise BuildError(f"{session.name}: {pin} to {output} has a negative delay "
                                 f"{values['delay']:.3g} s at {format_point(parameters)}")
            return Point(values["delay"], slew, -values["supply"], -values["drawn"], stop)
        if attempt >= RETRIES:
            break
        stop = EDGE_AT_S + ramp + 2 * (stop - EDGE_AT_S - ramp)
    missing = [name for name in RESULTS if values[name] is None]
    reason = f"no {', '.join(missing)}" if missing else f"{output} ends at {values['final']:.3g} V"
    raise BuildError(f"{session.name}: {output} did not {edge_word(output_rising)} after {pin} "
                     f"{edge_word(input_rising)} at {format_point(parameters)} ({reason}, run of {stop:.3g} s); "
                     f"log in {session.log.name}")


def format_point(parameters: dict[str, float]) -> str:
    return ", ".join(f"{key} {value:.4g}" for key, value in parameters.items())


def sweep_table(session: Session, slews_s: tuple[float, ...], loads_f: tuple[float, ...], load_parameter: str,
                pin: str, output: str, input_rising: bool, output_rising: bool, vdd: float,
                progress: Progress | None = None) -> list[list[Point]]:
    """Every point of a slew by load table in one session, loads rising along each row."""
    table: list[list[Point]] = []
    for row, slew in enumerate(slews_s):
        points: list[Point] = []
        for column, load in enumerate(loads_f):
            # A smaller load, or a faster input, gives a faster output, so the
            # neighbour's slew is a safe step guide.
            if column:
                guide = points[column - 1]
                span = (guide.delay + guide.slew) * (load + 5e-15) / (loads_f[column - 1] + 5e-15)
            elif row:
                guide = table[row - 1][0]
                span = guide.delay + guide.slew + slew
            else:
                guide, span = None, 200e-12
            expected_slew = guide.slew if guide else 5e-12
            point = run_point(session, {"slew": slew, load_parameter: load}, pin, output, input_rising,
                              output_rising, vdd, expected_slew, span)
            points.append(point)
            if progress:
                progress.tick()
        table.append(points)
    return table
