import itertools
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError
from .fixture import Edge, Fixture
from .model import Cell, Corner, Leakage, Pin, PowerArc, Table, TimingArc
from .pool import Job
from .session import Session
from .sweep import EDGE_AT_S, Point, Progress, settled, sweep_table

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12

# PIN CAPACITANCE POINT
CAPACITANCE_SLEW_NS = 0.0966
CAPACITANCE_LOAD_PF = 0.0234
SAME = 1e-6   # ns or pF, for finding the point on a grid


@dataclass(frozen=True)
class Logic:
    """A cell's output as a function of its inputs, for choosing side states."""

    output: str
    inputs: tuple[str, ...]
    evaluate: Callable[[dict[str, bool]], bool]


@dataclass(frozen=True)
class Internal:
    """A net inside the cell that must rest at its own rail in every leakage state."""

    net: str
    high: Callable[[dict[str, bool]], bool]   # its level in an input state
    guess: str                                # .nodeset level, a SPICE expression


@dataclass(frozen=True)
class Candidate:
    """One side state with one input edge: a table sweep of its own."""

    pin: str
    state: tuple[tuple[str, int], ...]   # the other inputs
    input_rising: bool
    output_rising: bool

    @property
    def label(self) -> str:
        state = "".join(f"{name}{level}" for name, level in self.state) or "alone"
        return f"{self.pin}_{'rise' if self.input_rising else 'fall'}_{state}"


def when_text(state: tuple[tuple[str, int], ...]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in state)


def side_states(logic: Logic, pin: str, allowed: Callable[[dict[str, bool]], bool] | None = None) -> list[Candidate]:
    """Every state of the other inputs in which pin toggles the output, both edges, that `allowed` admits."""
    if pin not in logic.inputs:
        raise BuildError(f"{pin} is not an input of {logic.output}")
    others = [name for name in logic.inputs if name != pin]
    candidates = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = tuple(zip(others, levels))
        values = {name: bool(level) for name, level in state}
        if allowed and not allowed(values):
            continue
        low = logic.evaluate({**values, pin: False})
        high = logic.evaluate({**values, pin: True})
        if low == high:
            continue
        candidates.append(Candidate(pin, state, True, high))
        candidates.append(Candidate(pin, state, False, low))
    if not candidates:
        raise BuildError(f"{pin} never changes {logic.output} in the allowed states")
    return candidates


def sense(candidates: list[Candidate]) -> str:
    following = {candidate.input_rising == candidate.output_rising for candidate in candidates}
    if following == {True}:
        return "positive_unate"
    if following == {False}:
        return "negative_unate"
    return "non_unate"


def slowest(tables: list[tuple[str, list[list[Point]]]]) -> tuple[list[list[Point]], list[list[str]]]:
    """Per grid point, the point with the longest delay among the candidates, and the candidate it came from."""
    if not tables:
        raise BuildError("no candidate tables to choose from")
    shapes = {(len(table), tuple(len(row) for row in table)) for _, table in tables}
    if len(shapes) != 1:
        raise BuildError("candidate tables differ in shape")
    rows = len(tables[0][1])
    columns = len(tables[0][1][0])
    chosen: list[list[Point]] = []
    labels: list[list[str]] = []
    for row in range(rows):
        chosen.append([])
        labels.append([])
        for column in range(columns):
            label, table = max(tables, key=lambda item: item[1][row][column].delay)
            chosen[row].append(table[row][column])
            labels[row].append(label)
    return chosen, labels


# SWEEPS
def fixture(cell: str, netlist: Path, corner: Corner, logic: Logic, candidate: Candidate,
            load_pin_parameter: str = "load") -> Fixture:
    initial = {name: level for name, level in candidate.state}
    initial[candidate.pin] = 0 if candidate.input_rising else 1
    edges = {candidate.pin: [Edge("t0", 1 if candidate.input_rising else 0)]}
    return Fixture(cell, netlist, corner, initial, edges, {logic.output: load_pin_parameter},
                   {"slew": 0.1e-9, load_pin_parameter: 1e-15, "t0": EDGE_AT_S})


def sweep_candidate(cell: str, netlist: Path, corner: Corner, logic: Logic, candidate: Candidate,
                    slews_ns: tuple[float, ...], loads_pf: tuple[float, ...], run_dir: Path,
                    progress: Progress | None = None) -> list[list[Point]]:
    deck = fixture(cell, netlist, corner, logic, candidate).deck(f"{cell} {candidate.label} at {corner.name}")
    with Session(deck, run_dir / candidate.label, candidate.label) as session:
        return sweep_table(session, tuple(s / NS for s in slews_ns), tuple(c / PF for c in loads_pf), "load",
                           candidate.pin, logic.output, candidate.input_rising, candidate.output_rising,
                           corner.vdd, progress)


# TABLES
def table(slews_ns, loads_pf, points: list[list[Point]], figure: Callable[[Point, float], float]) -> Table:
    values = tuple(tuple(figure(point, loads_pf[column]) for column, point in enumerate(row)) for row in points)
    return Table(tuple(slews_ns), tuple(loads_pf), values)


def internal_energy(point: Point, load_pf: float, vdd: float, leakage_w: float, output_rising: bool) -> float:
    """pJ drawn from VDD, less leakage over the run and, on a rising output, the load's C x VDD^2."""
    energy = point.supply_charge * vdd - leakage_w * point.stop
    if output_rising:
        energy -= load_pf / PF * vdd * vdd
    return energy * PJ


def arcs(pin: str, candidates: list[Candidate], results: dict[str, list[list[Point]]], slews_ns, loads_pf,
         vdd: float, leakage_w: float, when: str | None = None) -> tuple[TimingArc, PowerArc]:
    timing = TimingArc(pin, "combinational", sense(candidates), when)
    power = PowerArc(pin, when)
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        group = [(candidate.label, results[candidate.label]) for candidate in candidates
                 if candidate.output_rising == rising]
        if not group:
            continue
        points, _ = slowest(group)
        timing.tables[f"cell_{edge}"] = table(slews_ns, loads_pf, points, lambda p, c: p.delay * NS)
        timing.tables[f"{edge}_transition"] = table(slews_ns, loads_pf, points, lambda p, c: p.slew * NS)
        power.tables[f"{edge}_power"] = table(
            slews_ns, loads_pf, points,
            lambda p, c, rising=rising: internal_energy(p, c, vdd, leakage_w, rising))
    return timing, power


# PIN CAPACITANCE
def capacitance_place(slews_ns, loads_pf) -> tuple[int, int] | None:
    """Row and column of the capacitance point in a slew by load grid, or None where the grid lacks it."""
    rows = [row for row, slew in enumerate(slews_ns) if abs(slew - CAPACITANCE_SLEW_NS) <= SAME]
    columns = [column for column, load in enumerate(loads_pf) if abs(load - CAPACITANCE_LOAD_PF) <= SAME]
    if not rows or not columns:
        return None
    return rows[0], columns[0]


def capacitance_label(candidate: Candidate) -> str:
    return f"capacitance_{candidate.label}"


def capacitance_jobs(cell: str, netlist: Path, corner: Corner, logic: Logic, candidates: list[Candidate],
                     slews_ns, loads_pf, run_dir: Path) -> list[Job]:
    """A sweep of the capacitance point alone for each candidate, where the table grid lacks the point."""
    if capacitance_place(slews_ns, loads_pf):
        return []

    def sweep(candidate: Candidate):
        return lambda counter: sweep_candidate(cell, netlist, corner, logic, candidate, (CAPACITANCE_SLEW_NS,),
                                               (CAPACITANCE_LOAD_PF,), run_dir / "capacitance", counter)

    return [Job(capacitance_label(candidate), "capacitance", 1, sweep(candidate)) for candidate in candidates]


def input_capacitance(pin: Pin, candidates: list[Candidate], results: dict[str, list[list[Point]]],
                      slews_ns, loads_pf, vdd: float) -> None:
    """Charge over swing at the capacitance point, mean over the side states, for each input edge.

    The point is read from the table sweep where the grid holds it, and
    otherwise from the candidate's own sweep of that point alone.
    """
    place = capacitance_place(slews_ns, loads_pf)
    charges = []
    for candidate in candidates:
        if place:
            row, column = place
            point = results[candidate.label][row][column]
        elif capacitance_label(candidate) in results:
            point = results[capacitance_label(candidate)][0][0]
        else:
            raise BuildError(f"{pin.name}: the grid holds no point at {CAPACITANCE_SLEW_NS} ns and "
                             f"{CAPACITANCE_LOAD_PF} pF, and {candidate.label} has no capacitance sweep")
        charges.append((candidate.input_rising, point.input_charge))
    charge_capacitance(pin, charges, vdd)


def charge_capacitance(pin: Pin, charges: list[tuple[bool, float]], vdd: float) -> None:
    """Each edge's capacitance from the charges delivered on it (input rising, charge), and their mean."""
    for rising in (True, False):
        edge = [charge for input_rising, charge in charges if input_rising == rising]
        if not edge:
            raise BuildError(f"{pin.name}: no {'rising' if rising else 'falling'} edge to take a capacitance from")
        # The source delivers charge on a rising input and takes it back on a falling one.
        value = abs(sum(edge) / len(edge)) / vdd * PF
        if rising:
            pin.rise_capacitance = value
        else:
            pin.fall_capacitance = value
    pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2


# CELL
def cell(name: str, area: float, logic: Logic, function: str, candidates: dict[str, list[Candidate]],
         results: dict, slews_ns, loads_pf, vdd: float) -> Cell:
    """The Liberty cell from every sweep's result and the leakage states under results["leakage"]."""
    leakage_states = results["leakage"]
    built = Cell(name, area, leakage=leakage_states,
                 cell_leakage_power=sum(state.value for state in leakage_states) / len(leakage_states))
    output = Pin(logic.output, "output", function=function, max_capacitance=max(loads_pf))
    for pin, group in candidates.items():
        timing, power = arcs(pin, group, results, slews_ns, loads_pf, vdd, built.cell_leakage_power / PW)
        output.timing.append(timing)
        output.power.append(power)
        input_pin = Pin(pin, "input", max_transition=max(slews_ns))
        input_capacitance(input_pin, group, results, slews_ns, loads_pf, vdd)
        built.pins.append(input_pin)
    built.pins.append(output)
    return built


# LEAKAGE
def leakage(cell: str, netlist: Path, corner: Corner, logic: Logic, run_dir: Path,
            progress: Progress | None = None, internals: tuple[Internal, ...] = ()) -> list[Leakage]:
    """Power delivered by every source with the inputs held, for every input state.

    An input held high feeds gate leakage, so its source counts as well as VDD.
    An operating point may find a dynamic node between its rails, so each
    internal net starts from its guess and must end at the rail its state gives.
    """
    states = list(itertools.product((0, 1), repeat=len(logic.inputs)))
    parameters = {f"level_{name.lower()}": 0.0 for name in logic.inputs}
    initial = {name: 0 for name in logic.inputs}
    deck = Fixture(cell, netlist, corner, initial, loads={logic.output: "load"},
                   parameters={**parameters, "load": 1e-15}, static=True,
                   nodesets={internal.net: internal.guess for internal in internals}
                   ).deck(f"{cell} leakage at {corner.name}")
    sources = {"VDD": "VVDD", **{name: f"V{name}" for name in logic.inputs}}
    probes = {f"level_{internal.net.lower()}": internal for internal in internals}
    result = []
    with Session(deck, run_dir / "leakage", "leakage") as session:
        for levels in states:
            held = {"VDD": corner.vdd, **{name: level * corner.vdd for name, level in zip(logic.inputs, levels)}}
            measures = [f"let drawn_{name.lower()} = -i({source})" for name, source in sources.items()]
            measures += [f"let {probe} = v(XDUT.{internal.net})" for probe, internal in probes.items()]
            values = session.run({f"level_{name.lower()}": held[name] for name in logic.inputs}, "op", measures,
                                 [f"drawn_{name.lower()}" for name in sources] + list(probes))
            missing = [name for name, value in values.items() if value is None]
            if missing:
                raise BuildError(f"{cell}: no {', '.join(missing)} in state {levels}; log in {session.log.name}")
            state = tuple(zip(logic.inputs, levels))
            for probe, internal in probes.items():
                high = internal.high({name: bool(level) for name, level in state})
                if not settled(values[probe], high, corner.vdd):
                    raise BuildError(f"{cell}: {internal.net} rests at {values[probe]:.3g} V in state "
                                     f"{when_text(state)}, not {'high' if high else 'low'}; "
                                     f"log in {session.log.name}")
            power = sum(held[name] * values[f"drawn_{name.lower()}"] for name in sources)
            result.append(Leakage(when_text(state), power * PW))
            if progress:
                progress.tick()
    return result
