import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import BuildError, project_root
from ..catalogue import configuration
from . import combinational
from .combinational import CAPACITANCE_LOAD_PF, CAPACITANCE_SLEW_NS, NS, PF, PW, Internal, Logic, when_text
from .fixture import Edge, Fixture
from .model import LOADS_PF, SLEWS_NS, Cell, Corner, Leakage, Pin
from .pool import Job
from .sequential import prepare_ramp, started
from .session import Session
from .sweep import (EDGE_AT_S, STEP_FLOOR_S, STEPS_PER_SLEW, Point, Progress, edge_word, round_trip,
                    sweep_table)

SETTLE_S = 0.2e-9             # after the clock's preparation edge, and after each capacitance edge
R9_POINT = (0.0966, 0.0234)   # ns, pF
FAMILIES = ("domino_footed", "domino_fdstdl")


@dataclass(frozen=True)
class Domino:
    """X = CLK & (A | B | ...), with DYN precharged high while the clock is low."""

    clock: str
    inputs: tuple[str, ...]
    output: str
    dynamic: str = "DYN"

    def evaluate(self, values: dict[str, bool]) -> bool:
        return bool(values[self.clock]) and any(values[name] for name in self.inputs)

    @property
    def logic(self) -> Logic:
        return Logic(self.output, (self.clock, *self.inputs), self.evaluate)


def domino_of(logic: Logic, dynamic: str = "DYN") -> Domino:
    """The clock is the one input that gates the OR of all the others."""
    levels = itertools.product((False, True), repeat=len(logic.inputs))
    states = [dict(zip(logic.inputs, state)) for state in levels]
    for clock in logic.inputs:
        data = tuple(name for name in logic.inputs if name != clock)
        gate = Domino(clock, data, logic.output, dynamic)
        if data and all(logic.evaluate(state) == gate.evaluate(state) for state in states):
            return gate
    raise BuildError(f"{logic.output} of {', '.join(logic.inputs)} is not a clock and the OR of the other inputs")


# SCENES
@dataclass(frozen=True)
class Scene:
    """One measured edge from one state of the gate: a table sweep of its own."""

    kind: str                             # input, evaluate, precharge
    pin: str
    state: tuple[tuple[str, int], ...]    # every other input as the edge starts
    input_rising: bool
    output_rising: bool
    follow: bool = False                  # the high data inputs fall with the clock

    @property
    def label(self) -> str:
        state = "".join(f"{name}{level}" for name, level in self.state)
        return f"{self.pin}_{edge_word(self.input_rising)}_{state}" + ("_follow" if self.follow else "")


def one_high(domino: Domino, pin: str) -> tuple[tuple[str, int], ...]:
    return tuple((name, int(name == pin)) for name in domino.inputs)


def all_high(domino: Domino) -> tuple[tuple[str, int], ...]:
    return tuple((name, 1) for name in domino.inputs)


def input_scene(domino: Domino, pin: str) -> Scene:
    others = tuple((name, 0) for name in domino.inputs if name != pin)
    return Scene("input", pin, ((domino.clock, 1), *others), True, True)


def evaluate_scenes(domino: Domino) -> list[Scene]:
    return [Scene("evaluate", domino.clock, one_high(domino, pin), True, True) for pin in domino.inputs]


def precharge_scene(domino: Domino) -> Scene:
    return Scene("precharge", domino.clock, all_high(domino), False, False)


def scenes(domino: Domino) -> list[Scene]:
    return [*(input_scene(domino, pin) for pin in domino.inputs), *evaluate_scenes(domino),
            precharge_scene(domino)]


def scene_fixture(cell: str, netlist: Path, corner: Corner, domino: Domino, scene: Scene) -> tuple[Fixture, float]:
    """The scene's test circuit and the time its measured edge starts.

    An input edge needs the gate precharged and then evaluating, so the
    clock starts low and rises first at the fastest grid slew.
    """
    initial = {name: level for name, level in scene.state if name != domino.clock}
    edges: dict[str, list[Edge]] = {}
    at = EDGE_AT_S
    if scene.kind == "input":
        initial[domino.clock] = 0
        edges[domino.clock] = [Edge(f"{EDGE_AT_S:.6g}", 1, f"{prepare_ramp():.6g}")]
        at += prepare_ramp() + SETTLE_S
    initial[scene.pin] = 0 if scene.input_rising else 1
    edges[scene.pin] = [Edge("t0", 1 if scene.input_rising else 0)]
    if scene.follow:
        for name, level in scene.state:
            if level:
                edges[name] = [Edge("t0", 0)]
    parameters = {"slew": SLEWS_NS[0] / NS, "load": LOADS_PF[0] / PF, "t0": at}
    return Fixture(cell, netlist, corner, initial, edges, {domino.output: "load"}, parameters), at


def sweep_scene(cell: str, netlist: Path, corner: Corner, domino: Domino, scene: Scene,
                slews_ns: tuple[float, ...], loads_pf: tuple[float, ...], run_dir: Path,
                progress: Progress | None = None) -> list[list[Point]]:
    """Every point of one scene's table. The output must start each edge at the rail its state gives."""
    fixture, at = scene_fixture(cell, netlist, corner, domino, scene)
    with Session(fixture.deck(f"{cell} {scene.label} at {corner.name}"), run_dir / scene.label,
                 scene.label) as session:
        points = sweep_table(session, tuple(s / NS for s in slews_ns), tuple(c / PF for c in loads_pf), "load",
                             scene.pin, domino.output, scene.input_rising, scene.output_rising, corner.vdd,
                             progress, at)
        for row, slew in zip(points, slews_ns):
            for point, load in zip(row, loads_pf):
                if not started(point.initial, scene.output_rising, corner.vdd):
                    phase = "precharged" if scene.output_rising else "evaluated"
                    raise BuildError(f"{session.name}: {domino.output} is at {point.initial:.4g} V as {scene.pin} "
                                     f"starts to {edge_word(scene.input_rising)} at slew {slew:g} ns, load "
                                     f"{load:g} pF, not at the rail of a {phase} gate; log in {session.log.name}")
    return points


# PRECHARGE SIDE STATES (R9)
def precharge_states(domino: Domino) -> dict[str, Scene]:
    first = domino.inputs[0]
    return {
        "held": precharge_scene(domino),
        "one": Scene("precharge", domino.clock, one_high(domino, first), False, False),
        "falling": Scene("precharge", domino.clock, all_high(domino), False, False, follow=True),
    }


def check_precharge_states(delays: dict[str, float]) -> None:
    """Every data input held high must be the slowest precharge, as the Liberty arc assumes."""
    if set(delays) != {"held", "one", "falling"}:
        raise BuildError(f"precharge delays {', '.join(sorted(delays))} are not held, one and falling")
    for name, value in delays.items():
        if value is None or not value > 0:
            raise BuildError(f"precharge delay {name} is {value!r}, not a positive time")
    faster = [name for name in ("one", "falling") if delays[name] >= delays["held"]]
    if faster:
        raise BuildError(f"the precharge with every input held high ({delays['held'] * 1e12:.1f} ps) is not the "
                         f"slowest: {', '.join(f'{name} {delays[name] * 1e12:.1f} ps' for name in faster)}")


def precharge_delays(cell: str, netlist: Path, corner: Corner, domino: Domino, run_dir: Path) -> dict[str, float]:
    """CLK falling to X falling at R9_POINT in each side state."""
    slew, load = R9_POINT
    return {name: sweep_scene(cell, netlist, corner, domino, scene, (slew,), (load,), run_dir)[0][0].delay
            for name, scene in precharge_states(domino).items()}


# LEAKAGE AND CAPACITANCE
def dynamic_net(domino: Domino, guess: str = "vdd") -> Internal:
    """DYN rests high unless the gate has evaluated, held by the keeper while the clock is high.

    With the clock high and every input low an operating point from nowhere
    finds DYN about a third of the way up, X high and the output stage
    conducting, so the solver starts from DYN at VDD.
    """
    return Internal(domino.dynamic, lambda values: not domino.evaluate(values), guess)


def leakage(cell: str, netlist: Path, corner: Corner, domino: Domino, run_dir: Path,
            progress: Progress | None = None) -> list[Leakage]:
    return combinational.leakage(cell, netlist, corner, domino.logic, run_dir, progress, (dynamic_net(domino),))


def pin_charges(cell: str, netlist: Path, corner: Corner, domino: Domino, pin: str, run_dir: Path,
                progress: Progress | None = None) -> list[tuple[bool, float]]:
    """Charge delivered by the pin's source on each edge it is measured on, at the capacitance point.

    Every edge of the pin's arcs counts, and a data input, which has no
    falling arc, falls once more while the clock is low and X stays low.
    """
    slew, load = CAPACITANCE_SLEW_NS, CAPACITANCE_LOAD_PF
    charges = []
    for scene in scenes(domino):
        if scene.pin == pin:
            point = sweep_scene(cell, netlist, corner, domino, scene, (slew,), (load,), run_dir / "capacitance",
                                progress)[0][0]
            charges.append((scene.input_rising, point.input_charge))
    if pin == domino.clock:
        return charges

    ramp = slew / NS / 0.6
    first = EDGE_AT_S
    second = first + ramp + SETTLE_S
    stop = second + ramp + SETTLE_S
    initial = {name: 0 for name in domino.logic.inputs}
    edges = {pin: [Edge(f"{first:.6g}", 1), Edge(f"{second:.6g}", 0)]}
    fixture = Fixture(cell, netlist, corner, initial, edges, {domino.output: "load"},
                      {"slew": slew / NS, "load": load / PF})
    label = f"capacitance_{pin}_precharged"
    step = max(STEP_FLOOR_S, slew / NS / STEPS_PER_SLEW)
    _, fall = round_trip(fixture, pin, 0, (first, second, stop), step, run_dir / "capacitance" / label, label,
                         progress)
    return [*charges, (False, fall)]


# PLAN
@dataclass
class Plan:
    """Every job of one domino cell at one corner."""

    cell: str
    corner: Corner
    domino: Domino
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    jobs: list[Job] = field(default_factory=list)


def plan(cell: str, netlist: Path, corner: Corner, domino: Domino, run_dir: Path,
         slews_ns: tuple[float, ...] = SLEWS_NS, loads_pf: tuple[float, ...] = LOADS_PF) -> Plan:
    result = Plan(cell, corner, domino, tuple(slews_ns), tuple(loads_pf))
    points = len(slews_ns) * len(loads_pf)
    for scene in scenes(domino):
        result.jobs.append(Job(scene.label, "table point", points,
                               lambda counter, scene=scene: sweep_scene(cell, netlist, corner, domino, scene,
                                                                        slews_ns, loads_pf, run_dir, counter)))
    result.jobs.append(Job("leakage", "leakage state", 2 ** len(domino.logic.inputs),
                           lambda counter: leakage(cell, netlist, corner, domino, run_dir, counter)))
    for pin in (*domino.inputs, domino.clock):
        planned = sum(scene.pin == pin for scene in scenes(domino)) + (pin != domino.clock)
        result.jobs.append(Job(f"capacitance_{pin}", "capacitance", planned,
                               lambda counter, pin=pin: pin_charges(cell, netlist, corner, domino, pin, run_dir,
                                                                    counter)))
    return result


# CELL
def build_cell(item: Plan, area: float, function: str, results: dict[str, object]) -> Cell:
    """The Liberty cell: rise-only input arcs while the clock is high, and the clock's two arcs."""
    domino, corner = item.domino, item.corner
    cell = Cell(item.cell, area, leakage=results["leakage"])
    cell.cell_leakage_power = sum(state.value for state in cell.leakage) / len(cell.leakage)
    leakage_w = cell.cell_leakage_power / PW
    output = Pin(domino.output, "output", function=function, max_capacitance=max(item.loads_pf))

    def arc(pin: str, group: list[Scene], timing_type: str, when: str | None) -> None:
        timing, power = combinational.arcs(pin, group, results, item.slews_ns, item.loads_pf, corner.vdd,
                                           leakage_w, when)
        timing.timing_type = timing_type
        output.timing.append(timing)
        output.power.append(power)

    for pin in domino.inputs:
        arc(pin, [input_scene(domino, pin)], "combinational_rise", domino.clock)
    # Each clock arc names the states it was measured in, because without a condition signoff compares
    # the table with a sample of other side states.
    single = "|".join(when_text(one_high(domino, pin)) for pin in domino.inputs)
    arc(domino.clock, evaluate_scenes(domino), "combinational_rise", single)
    arc(domino.clock, [precharge_scene(domino)], "combinational_fall", when_text(all_high(domino)))

    for pin in (*domino.inputs, domino.clock):
        input_pin = Pin(pin, "input", max_transition=max(item.slews_ns))
        combinational.charge_capacitance(input_pin, results[f"capacitance_{pin}"], corner.vdd)
        cell.pins.append(input_pin)
    cell.pins.append(output)
    return cell


# COMMAND
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m emberkeep.characterise.domino",
                                     description="checks of the domino characterisation")
    parser.add_argument("--r9", metavar="CELL", required=True,
                        help="CLK falling to X falling at 0.0966 ns and 0.0234 pF in three side states")
    parser.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=Path, default=Path("build/characterise/r9"), help="run folder")
    args = parser.parse_args(argv)
    from . import library   # library imports this module

    root = project_root()
    try:
        config = configuration("ember_keep", root)
        corner = next((item for item in library.corners(config) if item.name == args.corner), None)
        if corner is None:
            raise BuildError(f"no corner {args.corner} in the ember_keep configuration")
        netlist = args.netlist or library.netlist(args.r9, root)
        domino = domino_of(library.logic_of(args.r9, root))
        run_dir = root / args.runs / corner.name / args.r9
        delays = precharge_delays(args.r9, netlist, corner, domino, run_dir)
        words = {"held": "every data input held high", "one": f"{domino.inputs[0]} alone held high",
                 "falling": f"every data input falling with {domino.clock}"}
        for name, delay in delays.items():
            print(f"{args.r9} at {corner.name}: {domino.clock} fall to {domino.output} fall, {words[name]}: "
                  f"{delay * 1e12:.1f} ps", flush=True)
        check_precharge_states(delays)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.r9} at {corner.name}: every data input held high is the slowest precharge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
