import itertools
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .. import BuildError
from . import search
from .combinational import (CAPACITANCE_LOAD_PF, CAPACITANCE_SLEW_NS, NS, PF, PW, internal_energy, slowest, table,
                            when_text)
from .fixture import Edge, Fixture
from .model import (CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS, Cell, Corner, Leakage, Pin, PowerArc, Sequential,
                    Table, TimingArc)
from .session import Session
from .pool import Job
from .sweep import (DRIVE_S, EDGE_AT_S, EDGE_MARGIN, EDGE_SPAN, STEP_FLOOR_S, STEPS_PER_SLEW, Point,
                    Progress, Window, counted, edge_word, forecast, format_point, guide, round_trip, run_point, settled,
                    step_plan, thresholds)

STARTED = 0.005         # output within 0.5% of its rail as the measured edge starts
WRITE_STEP_S = 10e-12   # largest step while a state is written
WRITE_REST_S = 1e-9     # after the preparation, before the state is read
EDGE_REACH = 1.2        # probe's edge window up to this many reference delays, past the 10% criterion
WIDEN_FLOOR_S = 10e-12  # neighbour bracket half-width at equal slews
WIDEN_PER_SLEW = 0.2    # and its growth with the change in slews
PROBES_PLANNED = 1 + 2 + search.MAX_STEPS   # reference, bracket check, halving
PREPARATION_MARGIN = 1.5   # preparation step over any constraint at the fastest slews


@dataclass(frozen=True)
class FlipFlop:
    """A flip-flop on the rising clock edge with an active-low asynchronous clear."""

    clock: str
    data: str
    clear: str
    outputs: tuple[tuple[str, bool], ...]   # output pin, True where it follows data
    prepare_s: float = 0.6e-9               # each step of the preparation

    @property
    def inputs(self) -> tuple[str, str, str]:
        return self.clock, self.data, self.clear

    @property
    def follower(self) -> str:
        """The output that constraint searches watch."""
        for output, follows in self.outputs:
            if follows:
                return output
        raise BuildError(f"no output of {', '.join(name for name, _ in self.outputs)} follows {self.data}")

    def value(self, output: str, stored: int) -> int:
        follows = dict(self.outputs)
        if output not in follows:
            raise BuildError(f"{output} is not an output of the flip-flop")
        return stored if follows[output] else 1 - stored


def prepare_ramp() -> float:
    """Every preparation edge has the fastest slew of the grid."""
    return SLEWS_NS[0] / NS / 0.6


def other_loads(ff: FlipFlop, output: str) -> dict[str, str]:
    return {name: "load" if name == output else "other" for name, _ in ff.outputs}


# PREPARATION
@dataclass
class Preparation:
    """Input waveforms that leave the flip-flop holding `stored` with the inputs at `levels`.

    The clear is held from the start, so the operating point is cleared. A
    stored 1, or a clock that must end high, is written by a clock edge. The
    state stands from `ready`.
    """

    initial: dict[str, int]
    edges: dict[str, list[Edge]]
    ready: float


def preparation(ff: FlipFlop, stored: int, levels: dict[str, int]) -> Preparation:
    if sorted(levels) != sorted(ff.inputs):
        raise BuildError(f"levels must be given for {', '.join(ff.inputs)}, not {', '.join(levels)}")
    if not levels[ff.clear]:
        if stored:
            raise BuildError(f"a flip-flop held clear by {ff.clear} low cannot store 1")
        return Preparation(dict(levels), {}, EDGE_AT_S)

    ramp = f"{prepare_ramp():.6g}"
    step = ff.prepare_s
    write = bool(stored or levels[ff.clock])
    initial = {ff.clock: 0, ff.data: stored if write else levels[ff.data], ff.clear: 0}
    edges = {ff.clear: [Edge(f"{EDGE_AT_S:.6g}", 1, ramp)]}
    ready = EDGE_AT_S + prepare_ramp() + step
    if write:
        edges[ff.clock] = [Edge(f"{ready:.6g}", 1, ramp)]
        ready += step
        if not levels[ff.clock]:
            edges[ff.clock].append(Edge(f"{ready:.6g}", 0, ramp))
        if levels[ff.data] != stored:
            edges[ff.data] = [Edge(f"{ready:.6g}", levels[ff.data], ramp)]
        ready += step
    return Preparation(initial, edges, ready)


def started(initial: float | None, rising: bool, vdd: float) -> bool:
    """True when an output about to rise is within STARTED of 0 V, or one about to fall of VDD."""
    if initial is None:
        return False
    return initial <= STARTED * vdd if rising else initial >= (1 - STARTED) * vdd


# REST STATE
def written_state(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, stored: int, levels: dict[str, int],
                  run_dir: Path, label: str) -> dict[str, str]:
    """Levels of the cell's own nets WRITE_REST_S after its preparation has written the state.

    Measured runs start from these levels, so none of them carries the
    preparation, and the write itself needs no fine step.
    """
    prepared = preparation(ff, stored, levels)
    loads = {output: "load" for output, _ in ff.outputs}
    fixture = Fixture(cell, netlist, corner, prepared.initial, prepared.edges, loads, {"load": LOADS_PF[0] / PF})
    stop = prepared.ready + WRITE_REST_S
    name = f"{label}_write"
    with Session(fixture.deck(f"{cell} {label} written at {corner.name}"), run_dir / name, name) as session:
        voltages = session.voltages(f"tran {WRITE_STEP_S:.4g} {stop:.4g} {stop - 2 * WRITE_STEP_S:.4g} "
                                    f"{WRITE_STEP_S:.4g}")
        for output, _ in ff.outputs:
            level = voltages.get(f"v({output.lower()})")
            if not settled(level, ff.value(output, stored) == 1, corner.vdd):
                raise BuildError(f"{name}: {output} is at {level} V after the write, not {ff.value(output, stored)}; "
                                 f"log in {session.log.name}")
    inside = {node[len("v(xdut."):-1]: f"{value:.6g}" for node, value in voltages.items()
              if node.startswith("v(xdut.") and node.endswith(")")}
    if not inside:
        raise BuildError(f"{name}: the raw file holds no net inside {cell}")
    return inside


def written_fixture(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, stored: int, levels: dict[str, int],
                    edges: dict[str, list[Edge]], loads: dict[str, str], parameters: dict[str, float], run_dir: Path,
                    label: str, windowed: bool = True, static: bool = False) -> Fixture:
    """The cell in a written state with its inputs at `levels`, then following `edges`.

    A run starts where the preparation left the cell, each net held at its
    written level for the operating point, so a node between two off devices
    keeps the level it had a moment after the write. A static fixture, for
    leakage, only guesses those levels and rests where leakage takes them.
    """
    written = written_state(cell, netlist, corner, ff, stored, levels, run_dir, label)
    guesses = {"nodesets": written} if static else {"held": written}
    return Fixture(cell, netlist, corner, dict(levels), edges, loads, parameters, static=static, windowed=windowed,
                   **guesses)


# DELAY ARCS
@dataclass(frozen=True)
class Scene:
    """One measured edge of the clock or the clear after a preparation: a table sweep of its own."""

    timing_type: str                       # rising_edge, clear, preset
    pin: str
    output: str
    stored: int                            # before the edge
    levels: tuple[tuple[str, int], ...]    # every input just before the edge
    input_rising: bool
    output_rising: bool

    @property
    def label(self) -> str:
        state = "".join(f"{name}{level}" for name, level in self.levels if name != self.pin)
        return f"{self.pin}_{edge_word(self.input_rising)}_{self.output}_{edge_word(self.output_rising)}_{state}"


def scenes(ff: FlipFlop) -> list[Scene]:
    """Clock to every output for both data values, and clear to every output in every clock and data state."""
    result = []
    for output, _ in ff.outputs:
        for data in (1, 0):
            levels = ((ff.clock, 0), (ff.data, data), (ff.clear, 1))
            result.append(Scene("rising_edge", ff.clock, output, 1 - data, levels, True,
                                ff.value(output, data) == 1))
        cleared = ff.value(output, 0)
        for clock, data in itertools.product((0, 1), repeat=2):
            levels = ((ff.clock, clock), (ff.data, data), (ff.clear, 1))
            result.append(Scene("preset" if cleared else "clear", ff.clear, output, 1, levels, False,
                                cleared == 1))
    return result


def scene_fixture(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, scene: Scene, run_dir: Path) -> Fixture:
    edges = {scene.pin: [Edge("t0", 1 if scene.input_rising else 0)]}
    parameters = {"slew": SLEWS_NS[0] / NS, "load": LOADS_PF[0] / PF, "other": LOADS_PF[0] / PF, "t0": EDGE_AT_S}
    return written_fixture(cell, netlist, corner, ff, scene.stored, dict(scene.levels), edges,
                           other_loads(ff, scene.output), parameters, run_dir, scene.label)


def sweep_scene(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, scene: Scene, slews_ns: tuple[float, ...],
                loads_pf: tuple[float, ...], run_dir: Path, progress: Progress | None = None) -> list[list[Point]]:
    """Every point of one scene's slew by load table in one session, each from the written state."""
    fixture = scene_fixture(cell, netlist, corner, ff, scene, run_dir)
    deck = fixture.deck(f"{cell} {scene.label} at {corner.name}")
    slews_s = tuple(s / NS for s in slews_ns)
    loads_f = tuple(c / PF for c in loads_pf)
    table_points: list[list[Point]] = []
    with Session(deck, run_dir / scene.label, scene.label) as session:
        for row, slew in enumerate(slews_s):
            points: list[Point] = []
            for column, load in enumerate(loads_f):
                expected_slew, span = guide(table_points, points, slews_s, loads_f, row, column)
                runs_before = session.runs
                parameters = {"slew": slew, "load": load, "t0": EDGE_AT_S}
                point = run_point(session, parameters, scene.pin, scene.output, scene.input_rising,
                                  scene.output_rising, corner.vdd, expected_slew, span, EDGE_AT_S, windowed=True,
                                  forecast=forecast(table_points, points, slews_s, loads_f, row, column))
                if not started(point.initial, scene.output_rising, corner.vdd):
                    raise BuildError(f"{session.name}: {scene.output} is at {point.initial:.4g} V, not at its "
                                     f"rail, as {scene.pin} starts to {edge_word(scene.input_rising)} at "
                                     f"{format_point(parameters)}; log in {session.log.name}")
                points.append(point)
                counted(progress, session, runs_before)
            table_points.append(points)
    return table_points


def delay_arcs(ff: FlipFlop, scene_list: list[Scene], results: dict[str, list[list[Point]]], slews_ns, loads_pf,
               vdd: float, leakage_w: float) -> dict[str, tuple[list[TimingArc], list[PowerArc]]]:
    """Timing and power arcs by output, each the slowest scene at every point."""
    arcs: dict[str, tuple[list[TimingArc], list[PowerArc]]] = {}
    for output, _ in ff.outputs:
        timing_arcs, power_arcs = [], []
        for timing_type, pin in (("rising_edge", ff.clock), ("clear", ff.clear), ("preset", ff.clear)):
            group = [scene for scene in scene_list if scene.output == output and scene.timing_type == timing_type]
            if not group:
                continue
            sense = {"rising_edge": "non_unate", "clear": "positive_unate", "preset": "negative_unate"}[timing_type]
            timing = TimingArc(pin, timing_type, sense)
            power = PowerArc(pin)
            for rising in (True, False):
                chosen = [(scene.label, results[scene.label]) for scene in group if scene.output_rising == rising]
                if not chosen:
                    continue
                points, _ = slowest(chosen)
                edge = edge_word(rising)
                timing.tables[f"cell_{edge}"] = table(slews_ns, loads_pf, points, lambda p, c: p.delay * NS)
                timing.tables[f"{edge}_transition"] = table(slews_ns, loads_pf, points, lambda p, c: p.slew * NS)
                power.tables[f"{edge}_power"] = table(
                    slews_ns, loads_pf, points,
                    lambda p, c, rising=rising: internal_energy(p, c, vdd, leakage_w, rising))
            timing_arcs.append(timing)
            power_arcs.append(power)
        arcs[output] = (timing_arcs, power_arcs)
    return arcs


# CONSTRAINTS
@dataclass(frozen=True)
class Check:
    """A constraint of one edge of `pin` against the rising clock.

    Offsets are of the constrained edge's 50% crossing before the clock's.
    Hold-like checks pass with the constrained edge late, and their table
    value is the offset negated.
    """

    timing_type: str     # setup_rising, hold_rising, recovery_rising, removal_rising
    pin: str
    rising: bool         # the constrained edge
    stored: int          # before the clock edge
    levels: tuple[tuple[str, int], ...]   # every input before either edge
    late_passes: bool
    keeps: bool = False  # passes when the clock leaves the output as it is

    @property
    def table_name(self) -> str:
        return f"{edge_word(self.rising)}_constraint"

    @property
    def label(self) -> str:
        return f"{self.timing_type}_{self.pin}_{edge_word(self.rising)}"

    def table_value(self, offset_s: float) -> float:
        return -offset_s if self.late_passes else offset_s


def checks(ff: FlipFlop) -> list[Check]:
    """Setup and hold of data both ways, recovery and removal of the clear.

    A setup captures the new data, a hold the old. Recovery captures a 1
    as the clear lets go, and removal must leave the cleared 0 in place.
    """
    result = []
    for rising in (True, False):
        new = 1 if rising else 0
        result.append(Check("setup_rising", ff.data, rising, 1 - new,
                            ((ff.clock, 0), (ff.data, 1 - new), (ff.clear, 1)), False))
        result.append(Check("hold_rising", ff.data, rising, new,
                            ((ff.clock, 0), (ff.data, 1 - new), (ff.clear, 1)), True))
    cleared = ((ff.clock, 0), (ff.data, 1), (ff.clear, 0))
    result.append(Check("recovery_rising", ff.clear, True, 0, cleared, False))
    result.append(Check("removal_rising", ff.clear, True, 0, cleared, True, keeps=True))
    return result


class Probe:
    """One grid point of a constraint: the clock's edge against the constrained edge at a given offset."""

    def __init__(self, bench: "Bench", constrained_slew_s: float, clock_slew_s: float):
        self.bench = bench
        self.constrained_slew_s = constrained_slew_s
        self.clock_slew_s = clock_slew_s
        self.constrained_ramp = constrained_slew_s / 0.6
        self.clock_ramp = clock_slew_s / 0.6
        check = bench.check
        self.long = (self.constrained_ramp + self.clock_ramp) / 2 + bench.ff.prepare_s
        self.default = (self.long, -self.long) if check.late_passes else (-self.long, self.long)
        self.reference = self.reference_point()
        self.window = max(3 * (self.reference.delay + self.reference.slew), 100e-12)
        self.step = max(STEP_FLOOR_S, min(clock_slew_s, self.reference.slew) / STEPS_PER_SLEW)

    def times(self, offset_s: float) -> tuple[float, float]:
        """Start of the clock edge and of the constrained edge, the earlier one at EDGE_AT_S."""
        clock_at = EDGE_AT_S + max(0.0, offset_s + self.constrained_ramp / 2 - self.clock_ramp / 2)
        return clock_at, clock_at + self.clock_ramp / 2 - offset_s - self.constrained_ramp / 2

    def parameters(self, offset_s: float) -> dict[str, float]:
        clock_at, constrained_at = self.times(offset_s)
        return {"slew": self.clock_slew_s, "t0": clock_at, "tc": constrained_at, "cramp": self.constrained_ramp}

    def reference_point(self) -> Point:
        """The clock edge with the constrained edge long before it, or long after it for a hold.

        Removal takes the recovery's reference, because its passing clock
        edge leaves the output alone.
        """
        bench = self.bench
        check = bench.check
        offset = -self.long if check.late_passes and not check.keeps else self.long
        parameters = self.parameters(offset)
        rising = True if check.keeps else bench.new_value == 1
        runs_before = bench.session.runs
        point = run_point(bench.session, parameters, bench.ff.clock, bench.output, True, rising,
                          bench.corner.vdd, bench.expected_slew, 200e-12, parameters["t0"], windowed=True)
        bench.tick(runs_before)
        bench.expected_slew = point.slew
        if not started(point.initial, rising, bench.corner.vdd):
            raise BuildError(f"{bench.session.name}: {bench.output} is at {point.initial:.4g} V, not at its rail, "
                             f"as {bench.ff.clock} rises; the state was not held; "
                             f"log in {bench.session.log.name}")
        return point

    def windows(self, parameters: dict[str, float], stop: float) -> tuple[dict[str, float], float]:
        """Fine steps from before the clock's 50% crossing to past the output's edge, where the capture is decided.

        The drive window opens DRIVE_S before the clock's 50% crossing, or
        where a short constrained edge starts if that is earlier, and runs to
        the edge window, which covers the output's 50% crossing from one to
        EDGE_REACH reference delays after the clock's. A window over the whole
        ramp of a slow constrained edge would spread its breakpoints wider
        than the coarse step.
        """
        clock_at, constrained_at = parameters["t0"], parameters["tc"]
        middle = clock_at + self.clock_ramp / 2
        reach = EDGE_SPAN * self.reference.slew + EDGE_MARGIN * self.step
        edge = Window(middle + self.reference.delay - reach, middle + EDGE_REACH * self.reference.delay + reach,
                      self.step)
        start = middle - DRIVE_S
        if self.constrained_ramp <= DRIVE_S:
            start = min(start, constrained_at)
        drive = Window(max(0.0, start), edge.start, self.step)
        return step_plan(drive, edge, self.step, stop)

    def __call__(self, offset_s: float) -> float | None:
        """Clock to output delay at this offset, or None where the output did not take its new value."""
        bench = self.bench
        vdd = bench.corner.vdd
        half = thresholds(vdd)[0]
        parameters = self.parameters(offset_s)
        clock_at = parameters["t0"]
        stop = float(f"{clock_at + self.clock_ramp + self.window:.4g}")
        after = f"td={clock_at:.6g}"
        direction = edge_word(bench.new_value == 1)
        measures = [
            f"meas tran delay trig v({bench.ff.clock}) val={half:.6g} {after} rise=1 "
            f"targ v({bench.output}) val={half:.6g} {after} {direction}=last",
            f"meas tran moved when v({bench.output})={half:.6g} {after} rise=1",
            f"meas tran initial find v({bench.output}) at={clock_at:.6g}",
            f"meas tran final find v({bench.output}) at={stop * 0.9999:.6g}",
        ]
        runs_before = bench.session.runs
        marks, largest = self.windows(parameters, stop)
        values = bench.session.run({**parameters, **marks}, f"tran {self.step:.4g} {stop:.4g} 0 {largest:.4g}",
                                   measures,
                                   ["delay", "moved", "initial", "final"])
        bench.tick(runs_before)
        if not started(values["initial"], bench.old_value == 0, vdd):
            raise BuildError(f"{bench.session.name}: {bench.output} is at {values['initial']} V, not at its rail, "
                             f"as {bench.ff.clock} rises at offset {search.picoseconds(offset_s)}; the state was "
                             f"not held; log in {bench.session.log.name}")
        if bench.check.keeps:
            kept = values["moved"] is None and settled(values["final"], False, vdd)
            return 0.0 if kept else None
        if values["delay"] is None or not settled(values["final"], bench.new_value == 1, vdd):
            return None
        return values["delay"]


class Bench:
    """One constraint in one ngspice session, for every grid point of its table."""

    def __init__(self, cell: str, netlist: Path, corner: Corner, ff: FlipFlop, check: Check, run_dir: Path,
                 progress: Progress | None = None):
        self.ff = ff
        self.check = check
        self.corner = corner
        self.progress = progress
        self.output = ff.follower
        self.expected_slew = 5e-12   # of the next reference, from the one before
        levels = dict(check.levels)
        self.old_value = ff.value(self.output, check.stored)
        captured = 1 if check.pin == ff.clear else levels[ff.data] if check.late_passes else 1 - levels[ff.data]
        self.new_value = self.old_value if check.keeps else ff.value(self.output, captured)
        if self.new_value == self.old_value and not check.keeps:
            raise BuildError(f"{check.label}: the clock edge would leave {self.output} at {self.old_value}")

        edges = {ff.clock: [Edge("t0", 1)], check.pin: [Edge("tc", 1 if check.rising else 0, "cramp")]}
        parameters = {"slew": SLEWS_NS[0] / NS, "load": LOADS_PF[0] / PF, "other": LOADS_PF[0] / PF,
                      "t0": EDGE_AT_S, "tc": EDGE_AT_S, "cramp": prepare_ramp()}
        fixture = written_fixture(cell, netlist, corner, ff, check.stored, levels, edges,
                                  other_loads(ff, self.output), parameters, run_dir, check.label)
        self.session = Session(fixture.deck(f"{cell} {check.label} at {corner.name}"), run_dir / check.label,
                               check.label)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self) -> None:
        self.session.close()

    def tick(self, runs_before: int) -> None:
        if self.progress:
            self.progress.tick(self.session.runs - runs_before)

    def at(self, constrained_slew_s: float, clock_slew_s: float) -> Probe:
        return Probe(self, constrained_slew_s, clock_slew_s)


def widening(slews: tuple[float, float], neighbour: tuple[float, float]) -> float:
    change = abs(slews[0] - neighbour[0]) + abs(slews[1] - neighbour[1])
    return WIDEN_FLOOR_S + WIDEN_PER_SLEW * change


def sweep_check(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, check: Check,
                slews_ns: tuple[float, ...], run_dir: Path,
                progress: Progress | None = None) -> list[list[search.Result]]:
    """Every point of a constraint table, rows by the constrained pin's slew, each searched from its neighbour."""
    slews_s = tuple(s / NS for s in slews_ns)
    results: list[list[search.Result]] = []
    with Bench(cell, netlist, corner, ff, check, run_dir, progress) as bench:
        for row, constrained in enumerate(slews_s):
            found: list[search.Result] = []
            for column, clock in enumerate(slews_s):
                runs_before = bench.session.runs
                probe = bench.at(constrained, clock)
                if column:
                    previous, near = found[-1], (constrained, slews_s[column - 1])
                elif row:
                    previous, near = results[-1][0], (slews_s[row - 1], clock)
                else:
                    previous, near = None, (constrained, clock)
                try:
                    result = search.search(probe, probe.reference.delay, previous, probe.default,
                                           widening((constrained, clock), near))
                except search.BracketError as error:
                    raise BuildError(f"{bench.session.name}: {check.label} at constrained slew "
                                     f"{constrained * NS:g} ns, clock slew {clock * NS:g} ns: {error}; "
                                     f"log in {bench.session.log.name}") from None
                found.append(result)
                if progress:
                    progress.add(bench.session.runs - runs_before - PROBES_PLANNED)
            results.append(found)
    return results


def constraint_arc(ff: FlipFlop, group: list[Check], results: dict[str, list[list[search.Result]]],
                   slews_ns: tuple[float, ...]) -> TimingArc:
    arc = TimingArc(ff.clock, group[0].timing_type)
    for check in group:
        values = tuple(tuple(check.table_value(result.value_s) * NS for result in row) for row in results[check.label])
        arc.tables[check.table_name] = Table(tuple(slews_ns), tuple(slews_ns), values)
    return arc


# LEAKAGE
def states(ff: FlipFlop) -> list[tuple[int, dict[str, int]]]:
    """Stored value and input levels of every state a flip-flop can rest in."""
    result = []
    for clock, data, clear in itertools.product((0, 1), repeat=3):
        for stored in ((0, 1) if clear else (0,)):
            result.append((stored, {ff.clock: clock, ff.data: data, ff.clear: clear}))
    return result


def state_text(ff: FlipFlop, stored: int, levels: dict[str, int]) -> str:
    pins = [(pin, levels[pin]) for pin in ff.inputs] + [(output, ff.value(output, stored)) for output, _ in ff.outputs]
    return when_text(tuple(pins))


def leakage(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, run_dir: Path,
            progress: Progress | None = None) -> list[Leakage]:
    """Power delivered by every source at rest in every state, the inputs included, as for combinational cells.

    Each state is written once and its operating point found from the
    written levels, so a node between two off devices sits where leakage
    leaves it, however long that would take in a transient run.
    """
    sources = {"VDD": "VVDD", **{pin: f"V{pin}" for pin in ff.inputs}}
    loads = {output: "load" for output, _ in ff.outputs}
    result = []
    for stored, levels in states(ff):
        label = "leakage_" + "".join(f"{pin}{level}" for pin, level in levels.items()) + f"_stored{stored}"
        held = {"VDD": corner.vdd, **{pin: level * corner.vdd for pin, level in levels.items()}}
        parameters = {"load": LOADS_PF[0] / PF, **{f"level_{pin.lower()}": held[pin] for pin in ff.inputs}}
        fixture = written_fixture(cell, netlist, corner, ff, stored, levels, {}, loads, parameters, run_dir, label,
                                  windowed=False, static=True)
        names = [f"drawn_{name.lower()}" for name in sources] + [f"{output.lower()}_level" for output, _ in ff.outputs]
        measures = [f"let drawn_{name.lower()} = -i({source})" for name, source in sources.items()]
        measures += [f"let {output.lower()}_level = v({output})" for output, _ in ff.outputs]
        with Session(fixture.deck(f"{cell} {label} at {corner.name}"), run_dir / label, label) as session:
            values = session.run({}, "op", measures, names)
            counted(progress, session, 0)
        missing = [name for name in names if values[name] is None]
        if missing:
            raise BuildError(f"{label}: no {', '.join(missing)}; log in {session.log.name}")
        for output, _ in ff.outputs:
            if not settled(values[f"{output.lower()}_level"], ff.value(output, stored) == 1, corner.vdd):
                raise BuildError(f"{label}: {output} is at {values[f'{output.lower()}_level']:.4g} V at rest, "
                                 f"not {ff.value(output, stored)}; log in {session.log.name}")
        power = sum(held[name] * values[f"drawn_{name.lower()}"] for name in sources)
        result.append(Leakage(state_text(ff, stored, levels), power * PW))
    return result


# PIN CAPACITANCE
def quiet_states(ff: FlipFlop, pin: str) -> list[tuple[int, dict[str, int]]]:
    """States in which `pin` can go to its other level and back without changing the stored value."""
    result = []
    for stored, levels in states(ff):
        if pin == ff.clock and (levels[ff.clock] or levels[ff.clear] and levels[ff.data] != stored):
            continue
        if pin == ff.data and levels[ff.data]:
            continue
        if pin == ff.clear and (not levels[ff.clear] or stored):
            continue
        result.append((stored, levels))
    return result


def pin_charges(cell: str, netlist: Path, corner: Corner, ff: FlipFlop, pin: str, run_dir: Path,
                progress: Progress | None = None) -> list[tuple[float, float]]:
    """Charge delivered by the pin's source on its rising and on its falling edge, in every quiet state.

    The edges start from the written state, have the slew of the capacitance
    point and the outputs its load; each edge gets the preparation step to
    settle.
    """
    slew = CAPACITANCE_SLEW_NS / NS
    ramp = slew / 0.6
    step = max(STEP_FLOOR_S, slew / STEPS_PER_SLEW)
    charges = []
    for stored, levels in quiet_states(ff, pin):
        label = f"capacitance_{pin}_" + "".join(f"{name}{level}" for name, level in levels.items() if name != pin)
        label += f"_stored{stored}"
        first = EDGE_AT_S
        second = first + ramp + ff.prepare_s
        stop = second + ramp + ff.prepare_s
        start = levels[pin]
        edges = {pin: [Edge(f"{first:.6g}", 1 - start), Edge(f"{second:.6g}", start)]}
        loads = {output: "load" for output, _ in ff.outputs}
        fixture = written_fixture(cell, netlist, corner, ff, stored, levels, edges, loads,
                                  {"slew": slew, "load": CAPACITANCE_LOAD_PF / PF}, run_dir, label, windowed=False)
        charges.append(round_trip(fixture, pin, start, (first, second, stop), step, run_dir / label, label,
                                  progress))
    return charges


def capacitance(pin: Pin, charges: list[tuple[float, float]], vdd: float) -> None:
    if not charges:
        raise BuildError(f"{pin.name}: no quiet state to measure its capacitance in")
    pin.rise_capacitance = abs(statistics.mean(rise for rise, _ in charges)) / vdd * PF
    pin.fall_capacitance = abs(statistics.mean(fall for _, fall in charges)) / vdd * PF
    pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2


@dataclass
class Plan:
    """Every job of one flip-flop at one corner."""

    cell: str
    area: float
    corner: Corner
    ff: FlipFlop
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    constraint_slews_ns: tuple[float, ...]
    scenes: list[Scene] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)
    jobs: list[Job] = field(default_factory=list)


def plan(cell: str, area: float, netlist: Path, corner: Corner, ff: FlipFlop, run_dir: Path,
         slews_ns: tuple[float, ...] = SLEWS_NS, loads_pf: tuple[float, ...] = LOADS_PF,
         constraint_slews_ns: tuple[float, ...] = CONSTRAINT_SLEWS_NS) -> Plan:
    result = Plan(cell, area, corner, ff, tuple(slews_ns), tuple(loads_pf), tuple(constraint_slews_ns),
                  scenes(ff), checks(ff))
    points = len(slews_ns) * len(loads_pf)
    for scene in result.scenes:
        result.jobs.append(Job(scene.label, "table point", points,
                               lambda counter, scene=scene: sweep_scene(cell, netlist, corner, ff, scene, slews_ns,
                                                                        loads_pf, run_dir, counter)))
    for check in result.checks:
        result.jobs.append(Job(check.label, "bisection step", len(constraint_slews_ns) ** 2 * PROBES_PLANNED,
                               lambda counter, check=check: sweep_check(cell, netlist, corner, ff, check,
                                                                        constraint_slews_ns, run_dir, counter)))
    result.jobs.append(Job("leakage", "leakage state", len(states(ff)),
                           lambda counter: leakage(cell, netlist, corner, ff, run_dir, counter)))
    for pin in ff.inputs:
        result.jobs.append(Job(f"capacitance_{pin}", "capacitance", len(quiet_states(ff, pin)),
                               lambda counter, pin=pin: pin_charges(cell, netlist, corner, ff, pin, run_dir,
                                                                    counter)))
    return result


def check_preparation(item: Plan, results: dict[str, object]) -> None:
    """Every constraint at the fastest slews, those of the preparation's edges, well inside a preparation step."""
    for check in item.checks:
        value = check.table_value(results[check.label][0][0].value_s)
        if PREPARATION_MARGIN * value > item.ff.prepare_s:
            raise BuildError(f"{item.cell}: {check.label} is {value * NS:.3f} ns at the fastest slews, too close "
                             f"to the preparation step of {item.ff.prepare_s * NS:.3f} ns; raise prepare_s")


def build_cell(item: Plan, results: dict[str, object]) -> Cell:
    ff, corner = item.ff, item.corner
    if item.constraint_slews_ns[0] == SLEWS_NS[0]:
        check_preparation(item, results)
    cell = Cell(item.cell, item.area)
    cell.leakage = results["leakage"]
    cell.cell_leakage_power = sum(state.value for state in cell.leakage) / len(cell.leakage)
    cell.sequential = Sequential("ff", ("IQ", "IQN"), {"clocked_on": ff.clock, "next_state": ff.data,
                                                       "clear": f"!{ff.clear}"})
    arcs = delay_arcs(ff, item.scenes, results, item.slews_ns, item.loads_pf, corner.vdd,
                      cell.cell_leakage_power / PW)
    for pin in ff.inputs:
        input_pin = Pin(pin, "input", clock=pin == ff.clock, max_transition=max(item.slews_ns))
        capacitance(input_pin, results[f"capacitance_{pin}"], corner.vdd)
        for timing_type in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising"):
            group = [check for check in item.checks if check.pin == pin and check.timing_type == timing_type]
            if group:
                input_pin.timing.append(constraint_arc(ff, group, results, item.constraint_slews_ns))
        cell.pins.append(input_pin)
    for output, follows in ff.outputs:
        timing, power = arcs[output]
        cell.pins.append(Pin(output, "output", function="IQ" if follows else "IQN",
                             max_capacitance=max(item.loads_pf), timing=timing, power=power))
    return cell
