import argparse
import math
import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser

from .. import BuildError, project_root
from ..flow.extract import extract
from ..kit import kit_root
from . import combinational, library, sequential
from .combinational import SAME, Logic
from .model import Cell, Corner, Table
from .pool import Job, run_jobs
from .sequential import FlipFlop
from .sweep import Progress

FOLDER = "build/reference"
INVERTER = "sg13g2_inv_2"
FLOP = "sg13g2_dfrbp_1"
OURS = "ek_inv_2"

INVERTER_LOGIC = Logic("Y", ("A",), lambda values: not values["A"])
FLOP_PINS = FlipFlop("CLK", "D", "RESET_B", (("Q", True), ("Q_N", False)))

CORNERS = {
    "tt": (Corner("tt", "tt", 1.2, 25), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": (Corner("ss", "ss", 1.08, 125), "sg13g2_stdcell_slow_1p08V_125C.lib"),
}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# First release, per corner, from the plan
PLAN_TABLE_POINTS = 700
PLAN_BISECTION_STEPS = 1000
PLAN_CORNERS = 2
PLAN_CORES = 2

# A table by cell, pin, related pin, timing type and table name
Key = tuple[str, str, str, str, str]


# KIT LIBERTY
def kit_tables(path: Path, cells: tuple[str, ...]) -> dict[Key, Table]:
    """Every timing table of `cells` in a kit Liberty file, arcs with a `when` left out."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BuildError(f"kit Liberty {path} not found") from None
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: str(name).strip('"') in cells)
    try:
        parsed = parser.parse_liberty(text)
    except Exception as error:
        raise BuildError(f"{path.name} is not a Liberty file the parser can read: {error}") from None

    tables: dict[Key, Table] = {}
    for cell in cells:
        groups = [group for group in parsed.get_groups("cell") if unquoted(group.args[0]) == cell]
        if not groups:
            raise BuildError(f"{path.name} holds no cell {cell}")
        for pin in groups[0].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if timing.get("when") is not None:
                    continue
                related = unquoted(timing.get("related_pin", ""))
                timing_type = unquoted(timing.get("timing_type", "combinational"))
                for group in timing.groups:
                    if group.group_name not in DELAY_TABLES + CONSTRAINT_TABLES:
                        continue
                    key = (cell, unquoted(pin.args[0]), related, timing_type, group.group_name)
                    tables[key] = liberty_table(group, path.name, key)
    return tables


def unquoted(value) -> str:
    return str(value).strip('"')


def liberty_table(group, source: str, key: Key) -> Table:
    """A table of one or two axes; a one-axis table holds its values as one row."""
    try:
        index_1 = tuple(float(value) for value in group.get_array("index_1").flatten())
        index_2 = (tuple(float(value) for value in group.get_array("index_2").flatten())
                   if "index_2" in group else None)
        values = group.get_array("values")
    except Exception as error:
        raise BuildError(f"{source}: {describe(key)} has no readable index or values ({error})") from None
    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if values.shape != shape:
        raise BuildError(f"{source}: {describe(key)} holds {values.size} values for a "
                         f"{' by '.join(str(size) for size in shape)} index")
    return Table(index_1, index_2, tuple(tuple(float(value) for value in row) for row in values))


def describe(key: Key) -> str:
    cell, pin, related, timing_type, name = key
    return f"{cell} {related} to {pin} {timing_type} {name}"


def grid(tables: dict[Key, Table], cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The one slew by load grid that every delay and slew table of a cell uses."""
    grids = {(table.index_1, table.index_2) for key, table in tables.items()
             if key[0] == cell and key[4] in DELAY_TABLES}
    if len(grids) != 1:
        raise BuildError(f"{cell}: the kit's delay tables use {len(grids)} grids, not one")
    return grids.pop()


# OUR TABLES
def our_tables(cell: Cell) -> dict[Key, Table]:
    tables = {}
    for pin in cell.pins:
        for arc in pin.timing:
            for name, values in arc.tables.items():
                tables[(cell.name, pin.name, arc.related_pin, arc.timing_type, name)] = values
    return tables


# COMPARISON
@dataclass(frozen=True)
class Agreement:
    """Our table against the kit's at their shared points.

    Delay and slew tables give relative errors (ours over kit, less one),
    constraints their differences in ns, because those pass through zero.
    """

    corner: str
    key: Key
    errors: tuple[float, ...]
    points: tuple[tuple[float, float], ...]

    @property
    def median(self) -> float:
        return statistics.median(self.errors)

    @property
    def worst_index(self) -> int:
        return max(range(len(self.errors)), key=lambda index: abs(self.errors[index]))

    @property
    def worst(self) -> float:
        return self.errors[self.worst_index]


def shared(ours: tuple[float, ...], kit: tuple[float, ...]) -> list[tuple[int, int]]:
    return [(mine, theirs) for mine, value in enumerate(ours) for theirs, other in enumerate(kit)
            if abs(value - other) <= SAME]


def agreement(corner: str, key: Key, ours: Table, kit: Table) -> Agreement | None:
    """None where the two grids share no point; a delay table must share every point."""
    rows = shared(ours.index_1, kit.index_1)
    columns = shared(ours.index_2, kit.index_2)
    constraint = key[4] in CONSTRAINT_TABLES
    if not constraint and (len(rows) != len(kit.index_1) or len(columns) != len(kit.index_2)):
        raise BuildError(f"{describe(key)}: our grid differs from the kit's")
    errors, points = [], []
    for mine_row, kit_row in rows:
        for mine_column, kit_column in columns:
            value = ours.values[mine_row][mine_column]
            reference = kit.values[kit_row][kit_column]
            if not math.isfinite(value) or not math.isfinite(reference):
                raise BuildError(f"{describe(key)}: a value is not a number at "
                                 f"({ours.index_1[mine_row]}, {ours.index_2[mine_column]})")
            if constraint:
                errors.append(value - reference)
            else:
                if reference <= 0:
                    raise BuildError(f"{describe(key)}: the kit's value {reference} is not positive")
                errors.append(value / reference - 1)
            points.append((ours.index_1[mine_row], ours.index_2[mine_column]))
    if not errors:
        return None
    return Agreement(corner, key, tuple(errors), tuple(points))


def compare(corner: str, ours: dict[Key, Table], kit: dict[Key, Table]) -> tuple[list[Agreement], list[Key]]:
    """Agreements of every table both sides hold, and the keys only one side holds."""
    agreements = []
    for key in sorted(set(ours) & set(kit)):
        found = agreement(corner, key, ours[key], kit[key])
        if found:
            agreements.append(found)
    return agreements, sorted(set(ours) ^ set(kit))


# CHARACTERISATION
@dataclass
class Work:
    """Jobs of one cell at one corner and how to build the cell from their results."""

    cell: str
    corner: Corner
    jobs: list[Job]
    build: object


def inverter_work(cell: str, netlist: Path, corner: Corner, slews, loads, run_dir: Path) -> Work:
    candidates = combinational.side_states(INVERTER_LOGIC, "A")
    jobs = [Job(candidate.label, "table point", len(slews) * len(loads),
                lambda counter, candidate=candidate: combinational.sweep_candidate(
                    cell, netlist, corner, INVERTER_LOGIC, candidate, slews, loads, run_dir, counter))
            for candidate in candidates]
    jobs += combinational.capacitance_jobs(cell, netlist, corner, INVERTER_LOGIC, candidates, slews, loads, run_dir)
    jobs.append(Job("leakage", "leakage state", 2,
                    lambda counter: combinational.leakage(cell, netlist, corner, INVERTER_LOGIC, run_dir, counter)))

    def build(results: dict) -> Cell:
        return combinational.cell(cell, 0.0, INVERTER_LOGIC, "!A", {"A": candidates}, results, slews, loads,
                                  corner.vdd)

    return Work(cell, corner, jobs, build)


def flop_work(cell: str, netlist: Path, corner: Corner, slews, loads, run_dir: Path) -> Work:
    item = sequential.plan(cell, 0.0, netlist, corner, FLOP_PINS, run_dir, slews, loads)
    return Work(cell, corner, item.jobs, lambda results: sequential.build_cell(item, results))


def kit_netlist(cell: str, root: Path) -> Path:
    path = root / FOLDER / "netlists" / f"{cell}.spice"
    if not path.is_file():
        raise BuildError(f"{cell}: no extracted netlist {path.relative_to(root)}")
    return path


def characterise(corners: list[str], jobs: int, root: Path) -> tuple[list[Agreement], list[tuple[str, Key]],
                                                                     list[Work]]:
    works, kits = [], {}
    for name in corners:
        corner, kit_file = CORNERS[name]
        kit = kit_tables(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / kit_file, (INVERTER, FLOP))
        kits[name] = kit
        run_dir = root / FOLDER / "runs" / name
        for cell, make in ((INVERTER, inverter_work), (FLOP, flop_work)):
            slews, loads = grid(kit, cell)
            works.append(make(cell, kit_netlist(cell, root), corner, slews, loads, run_dir / cell))

    progress = Progress(0, "reference", every=25)
    start = time.monotonic()
    # The longest sweeps go first, so that no worker is left with one at the end.
    ordered = sorted((job for work in works for job in work.jobs), key=lambda job: -job.planned)
    run_jobs(ordered, jobs, progress)
    print(f"reference: {progress.done} runs in {time.monotonic() - start:.1f} s on {jobs} workers", flush=True)

    agreements, unmatched = [], []
    for name in corners:
        ours = {}
        for work in works:
            if work.corner.name == name:
                ours.update(our_tables(work.build({job.label: job.result for job in work.jobs})))
        found, alone = compare(name, ours, kits[name])
        agreements += found
        unmatched += [(name, key) for key in alone]
    return agreements, unmatched, works


# COST
@dataclass(frozen=True)
class Cost:
    cell: str
    kind: str
    runs: int
    seconds: float

    @property
    def mean(self) -> float:
        return self.seconds / self.runs


def costs(cell: str, jobs: list[Job]) -> list[Cost]:
    kinds = sorted({job.kind for job in jobs})
    return [Cost(cell, kind, sum(job.runs for job in jobs if job.kind == kind),
                 sum(job.seconds for job in jobs if job.kind == kind)) for kind in kinds]


def measure_cost(root: Path) -> list[Cost]:
    """Mean run time by kind at tt on one worker: all of ek_inv_2 and a sample of sg13g2_dfrbp_1.

    The sample holds both clock edges of Q, the clear of Q with the clock
    and data high, the setup of a rising D, every leakage state and the
    capacitance of the clock.
    """
    corner, kit_file = CORNERS["tt"]
    kit = kit_tables(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / kit_file, (INVERTER, FLOP))
    run_dir = root / FOLDER / "cost"
    ours = library.netlist(OURS, root)
    slews, loads = grid(kit, INVERTER)
    inverter = inverter_work(OURS, ours, corner, slews, loads, run_dir / OURS)
    slews, loads = grid(kit, FLOP)
    flop = flop_work(FLOP, kit_netlist(FLOP, root), corner, slews, loads, run_dir / FLOP)
    sample = {"CLK_rise_Q_rise_D1RESET_B1", "CLK_rise_Q_fall_D0RESET_B1", "RESET_B_fall_Q_fall_CLK1D1",
              "setup_rising_D_rise", "leakage", "capacitance_CLK"}
    flop_jobs = [job for job in flop.jobs if job.label in sample]
    if len(flop_jobs) != len(sample):
        raise BuildError(f"cost sample: no job {', '.join(sorted(sample - {job.label for job in flop_jobs}))}")

    progress = Progress(0, "cost", every=25)
    run_jobs(inverter.jobs, 1, progress)
    run_jobs(flop_jobs, 1, progress)
    return costs(OURS, inverter.jobs) + costs(FLOP, flop_jobs)


Basis = dict[tuple[str, str], int]   # runs per corner by cell and kind whose mean time they take


def projection(measured: list[Cost], basis: Basis) -> float:
    """Wall time of the first release on the plan's cores from runs per corner and mean run times."""
    means = {(cost.cell, cost.kind): cost.mean for cost in measured}
    missing = sorted(key for key in basis if key not in means)
    if missing:
        raise BuildError(f"no measured run time for {', '.join(f'{cell} {kind}' for cell, kind in missing)}")
    return sum(runs * means[key] for key, runs in basis.items()) * PLAN_CORNERS / PLAN_CORES


def bases(counts: dict[str, dict[str, int]]) -> list[tuple[str, Basis]]:
    """The plan's counts at the flip-flop's means, then at the inverter's for table points, then ours.

    Leakage and capacitance are counted as twice the flip-flop's, for the
    two storage cells. Our own counts take ek_dice_dfrq_1 as
    sg13g2_dfrbp_1 without Q_N, so with half its table points, and
    ek_inv_2 as measured; the latch and the domino cells have no
    characteriser yet and are left out.
    """
    flop = counts.get(f"{FLOP} at tt", {})
    storage = {(FLOP, "leakage state"): 2 * flop.get("leakage state", 12),
               (FLOP, "capacitance"): 2 * flop.get("capacitance", 14)}
    plan = {(FLOP, "bisection step"): PLAN_BISECTION_STEPS, **storage}
    result = [(f"plan, {PLAN_TABLE_POINTS} table points at {FLOP}'s mean",
               {(FLOP, "table point"): PLAN_TABLE_POINTS, **plan}),
              (f"plan, {PLAN_TABLE_POINTS} table points at {OURS}'s mean",
               {(OURS, "table point"): PLAN_TABLE_POINTS, **plan})]
    inverter = counts.get(f"{INVERTER} at tt")
    if flop and inverter:
        result.append(("our counts, flip-flop and inverter only", {
            (FLOP, "table point"): flop["table point"] // 2,
            (FLOP, "bisection step"): flop["bisection step"],
            (FLOP, "leakage state"): flop["leakage state"],
            (FLOP, "capacitance"): flop["capacitance"],
            (OURS, "table point"): inverter["table point"],
            (OURS, "leakage state"): inverter["leakage state"]}))
    return result


# REPORT
def percent(value: float) -> str:
    return f"{value * 100:+.1f}%"


def picoseconds(value_ns: float) -> str:
    return f"{value_ns * 1000:+.1f} ps"


def comparison_report(agreements: list[Agreement], unmatched: list[tuple[str, Key]]) -> list[str]:
    lines = ["delay and slew tables: ours / kit - 1, median and worst over every point",
             f"{'corner':<7}{'cell':<16}{'arc':<34}{'table':<17}{'median':>8}{'worst':>9}  worst at (ns, pF)"]
    for item in agreements:
        if item.key[4] in CONSTRAINT_TABLES:
            continue
        cell, pin, related, timing_type, name = item.key
        at = item.points[item.worst_index]
        lines.append(f"{item.corner:<7}{cell:<16}{f'{related} to {pin} {timing_type}':<34}{name:<17}"
                     f"{percent(item.median):>8}{percent(item.worst):>9}  ({at[0]:g}, {at[1]:g})")
    lines += ["", "constraints: ours - kit at the points both grids hold (0.0186 and 2.5074 ns)",
              f"{'corner':<7}{'cell':<16}{'arc':<34}{'table':<17}{'median':>10}{'worst':>11}  worst at (ns, ns)"]
    for item in agreements:
        if item.key[4] not in CONSTRAINT_TABLES:
            continue
        cell, pin, related, timing_type, name = item.key
        at = item.points[item.worst_index]
        lines.append(f"{item.corner:<7}{cell:<16}{f'{pin} to {related} {timing_type}':<34}{name:<17}"
                     f"{picoseconds(item.median):>10}{picoseconds(item.worst):>11}  ({at[0]:g}, {at[1]:g})")
    if unmatched:
        lines += ["", "tables on one side only, not compared:"]
        lines += [f"  {corner} {describe(key)}" for corner, key in unmatched]
    return lines


def cost_report(measured: list[Cost], counts: dict[str, dict[str, int]]) -> list[str]:
    lines = ["cost at tt on one worker", f"{'cell':<16}{'kind':<16}{'runs':>6}{'mean':>10}"]
    for cost in measured:
        lines.append(f"{cost.cell:<16}{cost.kind:<16}{cost.runs:>6}{cost.mean:>8.2f} s")
    lines += ["", "runs of the reference characterisation by cell, corner and kind"]
    for label, by_kind in counts.items():
        lines.append(f"  {label}: " + ", ".join(f"{kind} {runs}" for kind, runs in sorted(by_kind.items())))
    lines += ["", f"first release on {PLAN_CORES} cores, {PLAN_CORNERS} corners, runs per corner",
              f"{'basis':<48}{'table':>7}{'bisection':>11}{'other':>7}{'time':>9}"]
    for label, basis in bases(counts):
        runs = {kind: sum(count for (_, each), count in basis.items() if each == kind)
                for kind in ("table point", "bisection step", "leakage state", "capacitance")}
        lines.append(f"{label:<48}{runs['table point']:>7}{runs['bisection step']:>11}"
                     f"{runs['leakage state'] + runs['capacitance']:>7}{projection(measured, basis) / 60:>6.0f} min")
    return lines


def run_counts(works: list[Work]) -> dict[str, dict[str, int]]:
    counts: dict[str, dict[str, int]] = {}
    for work in works:
        by_kind = counts.setdefault(f"{work.cell} at {work.corner.name}", {})
        for job in work.jobs:
            by_kind[job.kind] = by_kind.get(job.kind, 0) + job.runs
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m emberkeep.characterise.reference",
                                     description=f"characterise {INVERTER} and {FLOP} with our engine and compare "
                                                 f"with the kit's Liberty; measure the cost of a run")
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=["tt", "ss"])
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--no-cost", action="store_true", help="skip the one-worker cost measurement")
    args = parser.parse_args(argv)
    root = project_root()
    out = root / FOLDER
    command = ["python", "-m", "emberkeep.characterise.reference", *(sys.argv[1:] if argv is None else argv)]
    lines = [f"command: {' '.join(command)}", f"machine: {os.cpu_count()} cores, {max(1, args.jobs)} workers", ""]
    try:
        extract([INVERTER, FLOP], out=FOLDER, root=root)
        agreements, unmatched, works = characterise(args.corners, max(1, args.jobs), root)
        lines += comparison_report(agreements, unmatched)
        if not args.no_cost:
            lines += [""] + cost_report(measure_cost(root), run_counts(works))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (out / "report.txt").write_text(text)
    print(f"wrote {(out / 'report.txt').relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
