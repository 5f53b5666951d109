import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BuildError, project_root
from ..catalogue import configuration, entry
from . import combinational, domino, liberty, verilog
from .combinational import Candidate, Logic
from .function import Function
from .model import LOADS_PF, SLEWS_NS, Cell, Corner, Library
from .pool import Job, run_jobs
from .sweep import Progress

NETLISTS = "build/extracted"
RUNS = "build/characterise"


@dataclass(frozen=True)
class Target:
    """Where one signoff configuration's views are read and written."""

    prefix: str
    lef: str
    lib: str
    verilog: str


TARGETS = {
    "ember_keep": Target("ember_keep", "build/lef", "build/lib", "build/verilog"),
    "template": Target("ember_keep_template", "build/template/lef", "build/template/lib", "build/template/verilog"),
}


@dataclass
class Plan:
    """The sweeps of one logic cell at one corner, each a job for the pool."""

    cell: str
    corner: Corner
    logic: Logic
    netlist: Path
    run_dir: Path
    candidates: dict[str, list[Candidate]] = field(default_factory=dict)   # by input pin


# INPUTS
def corners(config: dict) -> list[Corner]:
    result = []
    for item in config.get("corner", []):
        try:
            result.append(Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"])))
        except KeyError as missing:
            raise BuildError(f"corner {item.get('name', '?')} has no {missing}") from None
    names = [corner.name for corner in result]
    if not result or len(set(names)) != len(names):
        raise BuildError("the configuration needs corners with unique names")
    return result


def netlist(cell: str, root: Path, folder: str = NETLISTS) -> Path:
    path = root / folder / f"{cell}.spice"
    if not path.is_file():
        raise BuildError(f"{cell}: no extracted netlist {folder}/{cell}.spice; run make extract")
    layout = root / "build" / "gds" / f"{cell}.gds"
    if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise BuildError(f"{cell}: {folder}/{cell}.spice is older than build/gds/{cell}.gds; run make extract")
    return path


def area(cell: str, root: Path, lef: str = "build/lef") -> float:
    path = root / lef / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BuildError(f"{cell}: no LEF {path.relative_to(root)}; run make layout") from None
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise BuildError(f"{cell}: {path.name} has no SIZE line")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# Families drawn before their characterisation exists; their Liberty items stand in signoff/pending.
LATER_FAMILIES = {"dice_latch", "dice_flop"}


def benches(config: dict) -> set[str]:
    """Cells whose bench stands in for logic and arcs in the signoff configuration."""
    cells = set(config.get("library", {}).get("cells", []))
    if config.get("library", {}).get("bench"):
        return cells
    return {item["name"] for item in config.get("cell", []) if item.get("bench")} & cells


def logic_of(cell: str, root: Path) -> Logic:
    item = entry(cell, root)
    function = Function.parse(item.get("function", ""))
    pins = item.get("pins", {})
    declared = {name for name, direction in pins.items() if direction == "input"}
    if set(function.inputs) != declared or pins.get(function.output) != "output":
        raise BuildError(f"{cell}: function {item['function']!r} does not match pins {pins} in cells.toml")
    return Logic(function.output, tuple(function.inputs), function.evaluate)


# PLAN
def plan(cells: list[str], no_logic: set[str], corner_list: list[Corner], root: Path,
         netlists: str = NETLISTS) -> list[Plan | domino.Plan]:
    plans = []
    for corner in corner_list:
        for cell in cells:
            if cell in no_logic:
                continue
            logic = logic_of(cell, root)
            path, run_dir = netlist(cell, root, netlists), root / RUNS / corner.name / cell
            if entry(cell, root).get("family") in domino.FAMILIES:
                plans.append(domino.plan(cell, path, corner, domino.domino_of(logic), run_dir))
                continue
            item = Plan(cell, corner, logic, path, run_dir)
            for pin in logic.inputs:
                item.candidates[pin] = combinational.side_states(logic, pin)
            plans.append(item)
    return plans


def combinational_jobs(item: Plan) -> list[Job]:
    def sweep(candidate: Candidate):
        return lambda counter: combinational.sweep_candidate(item.cell, item.netlist, item.corner, item.logic,
                                                             candidate, SLEWS_NS, LOADS_PF, item.run_dir, counter)

    def leak(counter):
        return combinational.leakage(item.cell, item.netlist, item.corner, item.logic, item.run_dir, counter)

    points = len(SLEWS_NS) * len(LOADS_PF)
    jobs = [Job("leakage", "leakage state", 2 ** len(item.logic.inputs), leak)]
    for group in item.candidates.values():
        jobs += [Job(candidate.label, "table point", points, sweep(candidate)) for candidate in group]
        jobs += combinational.capacitance_jobs(item.cell, item.netlist, item.corner, item.logic, group, SLEWS_NS,
                                               LOADS_PF, item.run_dir)
    return jobs


def cost(item: Plan | domino.Plan, jobs: list[Job]) -> str:
    """Runs by kind and worker time of one cell at one corner."""
    kinds: dict[str, int] = {}
    for job in jobs:
        kinds[job.kind] = kinds.get(job.kind, 0) + job.runs
    split = ", ".join(f"{runs} {kind}" for kind, runs in kinds.items())
    return (f"characterise: {item.cell} at {item.corner.name}: {sum(kinds.values())} runs ({split}) "
            f"in {sum(job.seconds for job in jobs):.1f} s of worker time")


def no_logic_cell(cell: str, root: Path, lef: str) -> Cell:
    return Cell(cell, area(cell, root, lef), flags={"dont_touch": True, "dont_use": True})


# RUN
def characterise(cells: list[str], no_logic: set[str], corner_list: list[Corner], target: Target, jobs_count: int,
                 root: Path, netlists: str = NETLISTS) -> list[Library]:
    plans = plan(cells, no_logic, corner_list, root, netlists)
    progress = Progress(0, every=25)
    start = time.monotonic()

    jobs = {id(item): item.jobs if isinstance(item, domino.Plan) else combinational_jobs(item) for item in plans}
    run_jobs([job for group in jobs.values() for job in group], jobs_count, progress)
    outcome = {key: {job.label: job.result for job in group} for key, group in jobs.items()}
    for item in plans:
        print(cost(item, jobs[id(item)]), flush=True)

    libraries = []
    for corner in corner_list:
        library = Library(corner, [], target.prefix)
        for cell in cells:
            item = next((p for p in plans if p.cell == cell and p.corner == corner), None)
            if item is None:
                library.cells.append(no_logic_cell(cell, root, target.lef))
                continue
            function = Function.parse(entry(cell, root)["function"]).liberty()
            if isinstance(item, domino.Plan):
                library.cells.append(domino.build_cell(item, area(cell, root, target.lef), function,
                                                       outcome[id(item)]))
                continue
            library.cells.append(combinational.cell(cell, area(cell, root, target.lef), item.logic, function,
                                                    item.candidates, outcome[id(item)], SLEWS_NS, LOADS_PF,
                                                    corner.vdd))
        libraries.append(library)
    seconds = time.monotonic() - start
    print(f"characterise: {progress.done} runs of {len(cells)} cells at {len(corner_list)} corners "
          f"in {seconds:.1f} s on {jobs_count} workers", flush=True)
    return libraries


def write(libraries: list[Library], no_logic: set[str], target: Target, root: Path) -> list[Path]:
    written = []
    lib_dir, verilog_dir = root / target.lib, root / target.verilog
    lib_dir.mkdir(parents=True, exist_ok=True)
    verilog_dir.mkdir(parents=True, exist_ok=True)
    for library in libraries:
        path = lib_dir / f"{library.name}.lib"
        path.write_text(liberty.write(library))
        written.append(path)
    typical = next((lib for lib in libraries if lib.corner.name == "tt"), libraries[0])
    for cell in typical.cells:
        function = None if cell.name in no_logic else Function.parse(entry(cell.name, root)["function"])
        path = verilog_dir / f"{cell.name}.v"
        path.write_text(verilog.write(cell, function, f"lib/{typical.name}.lib"))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m emberkeep.characterise.library",
                                     description="characterise the library's cells into Liberty and Verilog")
    parser.add_argument("cells", nargs="*", help="default: every cell of the configuration")
    parser.add_argument("--config", choices=sorted(TARGETS), default="ember_keep")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", os.cpu_count() or 1)))
    args = parser.parse_args(argv)
    root = project_root()
    try:
        config = configuration(args.config, root)
        target = TARGETS[args.config]
        library_cells = config.get("library", {}).get("cells", [])
        unknown = [cell for cell in args.cells if cell not in library_cells]
        if unknown:
            raise BuildError(f"{', '.join(unknown)} not in the library of the {args.config} configuration")
        no_logic = benches(config)
        later = [cell for cell in args.cells or library_cells
                 if cell not in no_logic and entry(cell, root).get("family") in LATER_FAMILIES]
        if args.cells and later:
            raise BuildError(f"{', '.join(later)}: the DICE cells are not characterised yet")
        for cell in later:
            print(f"characterise: {cell} left out, the DICE cells are not characterised yet", flush=True)
        cells = [cell for cell in args.cells or library_cells if cell not in later]
        libraries = characterise(cells, no_logic, corners(config), target, max(1, args.jobs), root)
        for path in write(libraries, no_logic, target, root):
            print(f"wrote {path.relative_to(root)}", flush=True)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
