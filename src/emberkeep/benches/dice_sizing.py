import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import BuildError, project_root
from ..cells.dice_sizes import LATCH, ROLES, DiceSizes
from ..characterise.model import Corner
from ..characterise.sweep import Progress
from ..spice import run_deck
from . import domino
from .deck import run_command
from .latch import (CELL, NETLIST_CHOICES, deck_header, instance, latch_netlist, netlist_label, read_latch,
                    subckt_copy)

FOLDER = "build/study/dice_sizing"

# BENCH CONDITIONS
LOAD_F = 23.4e-15
SLEW_S = 96.6e-12            # 20 to 80%
MAX_STEP_S = 2e-12
SETTLE_S = 2e-9              # from GATE falling to the check of a write
RAIL_MARGIN = 0.10           # share of VDD within which a node counts as at its rail

# SPEC
SKEW_MAX = 0.10
WRITE_SETUP_S = 1e-9         # D changing this long before GATE falls must write, at ss
SETUP_BRACKET_S = (1e-9, -0.3e-9)   # passing, failing
SETUP_STEPS = 8


def ramp_s() -> float:
    return domino.ramp_s(SLEW_S)


def variant(sizes: DiceSizes, folder: Path, tag: str) -> Path:
    """A copy of the schematic with every device at the width of its role."""
    source = project_root() / "schematics" / f"{CELL}.cdl"
    widths = {device: {"w": f"{sizes.width(device):g}u"} for device in ROLES}
    title = f"{CELL} sized {tag}, written by emberkeep.benches.dice_sizing"
    return domino.write_variant(source, folder / f"{CELL}_{tag}.cdl", widths, title=title)


def latch_deck(netlist: Path, corner: Corner, folder: Path, title: str, sources: dict[str, str], stop_s: float,
               measures: list[str]) -> str:
    schematic = read_latch(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / f"{schematic.name}.sp"
    include.write_text(subckt_copy(schematic, writer="emberkeep.benches.dice_sizing"))
    lines = deck_header(title, corner, include.name)
    lines += ["", "* SOURCES", f"VD d 0 {sources['D']}", f"VGATE gate 0 {sources['GATE']}", "",
              instance(schematic), f"CLOAD q 0 {LOAD_F:.6g}", "",
              ".control", "set num_threads=1",
              f"tran {MAX_STEP_S / 2:.6g} {stop_s:.6g} 0 {MAX_STEP_S:.6g}",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(deck: str, run_dir: Path, name: str, progress: Progress | None) -> dict[str, float]:
    values = run_deck(deck, run_dir, name)
    if progress is not None:
        progress.tick()
    return values


# GATE TO Q
@dataclass(frozen=True)
class ClockToQ:
    rise_s: float
    fall_s: float

    @property
    def skew(self) -> float:
        return skew(self.rise_s, self.fall_s)


def skew(rise_s: float, fall_s: float) -> float:
    """|tr - tf| over their mean."""
    if rise_s <= 0 or fall_s <= 0:
        raise BuildError(f"a GATE to Q delay is not positive: rise {rise_s:.4g} s, fall {fall_s:.4g} s")
    return abs(rise_s - fall_s) / ((rise_s + fall_s) / 2)


def clock_to_q(netlist: Path, corner: Corner, run_dir: Path, progress: Progress | None = None) -> ClockToQ:
    """GATE rising to Q rising, then GATE rising to Q falling, with D set while the latch holds."""
    vdd, ramp = corner.vdd, ramp_s()
    # GATE falls at 1 ns, D rises at 2 ns, GATE rises at 3 ns (Q rises), falls at 5 ns,
    # D falls at 6 ns, GATE rises at 7 ns (Q falls).
    gate = domino.pwl(vdd, 1.0, [(1e-9, 0.0), (3e-9, 1.0), (5e-9, 0.0), (7e-9, 1.0)], ramp)
    data = domino.pwl(vdd, 0.0, [(2e-9, 1.0), (6e-9, 0.0)], ramp)
    half = vdd / 2
    measures = []
    for edge, at, direction in (("rise", 3e-9, "rise"), ("fall", 7e-9, "fall")):
        start = at - ramp
        measures += [
            f"meas tran q_{edge}_before find v(q) at={start:.6g}",
            f"meas tran q_{edge}_after find v(q) at={at + 1.5e-9:.6g}",
            f"meas tran t_{edge} trig v(gate) val={half:.6g} td={start:.6g} rise=1 "
            f"targ v(q) val={half:.6g} td={start:.6g} {direction}=1",
        ]
    name = f"clkq_{corner.name}"
    title = f"{CELL} GATE to Q at {corner.name}, {LOAD_F * 1e15:.1f} fF, {SLEW_S * 1e12:.1f} ps"
    values = simulate(latch_deck(netlist, corner, run_dir, title, {"D": data, "GATE": gate}, 9e-9, measures),
                      run_dir, name, progress)
    get = lambda key: domino.figure(values, key, f"{CELL} {name}")
    low, high = RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd
    # A Q that was already at its new level would give a crossing of some other edge.
    if not (get("q_rise_before") < low and get("q_rise_after") > high):
        raise BuildError(f"{CELL} {name}: Q does not go from low to high as GATE rises with D high "
                         f"({get('q_rise_before'):.3f} V to {get('q_rise_after'):.3f} V)")
    if not (get("q_fall_before") > high and get("q_fall_after") < low):
        raise BuildError(f"{CELL} {name}: Q does not go from high to low as GATE rises with D low "
                         f"({get('q_fall_before'):.3f} V to {get('q_fall_after'):.3f} V)")
    return ClockToQ(get("t_rise"), get("t_fall"))


# WRITE
NODES = ("X1", "X2", "X3", "X4", "Q")


def expected(value: int) -> dict[str, int]:
    """Node levels with Q = value."""
    return {"X1": value, "X2": 1 - value, "X3": value, "X4": 1 - value, "Q": value}


def off_nodes(levels: dict[str, float], value: int, vdd: float) -> list[str]:
    """Nodes that are not within RAIL_MARGIN of the level that Q = value gives them."""
    wrong = []
    for node, level in expected(value).items():
        if node not in levels:
            raise BuildError(f"no level of {node}")
        target = level * vdd
        if abs(levels[node] - target) > RAIL_MARGIN * vdd:
            wrong.append(node)
    return wrong


@dataclass(frozen=True)
class Write:
    setup_s: float
    value: int                  # the value written, D after its change
    levels: dict[str, float]    # at the check
    vdd: float

    @property
    def wrong(self) -> list[str]:
        return off_nodes(self.levels, self.value, self.vdd)

    @property
    def written(self) -> bool:
        return not self.wrong


def write(netlist: Path, corner: Corner, run_dir: Path, value: int, setup_s: float = WRITE_SETUP_S,
          progress: Progress | None = None, name: str = "") -> Write:
    """GATE high with D = !value, D changes to value, GATE falls setup_s later; the nodes 2 ns after."""
    if value not in (0, 1):
        raise BuildError(f"a latch is written with 0 or 1, not {value}")
    vdd, ramp = corner.vdd, ramp_s()
    gate_fall = 2.5e-9
    data_change = gate_fall - setup_s
    if data_change - ramp / 2 <= 0.2e-9:
        raise BuildError(f"a setup time of {setup_s * 1e9:.3f} ns leaves no settled state before D changes")
    gate = domino.pwl(vdd, 1.0, [(gate_fall, 0.0)], ramp)
    data = domino.pwl(vdd, float(1 - value), [(data_change, float(value))], ramp)
    check = gate_fall + SETTLE_S
    measures = [f"meas tran {node.lower()}_end find v({'q' if node == 'Q' else 'xdut.' + node.lower()}) "
                f"at={check:.6g}" for node in NODES]
    name = name or f"write{value}_{corner.name}"
    title = f"{CELL} write of {value} with D {setup_s * 1e12:.1f} ps before GATE falls at {corner.name}"
    values = simulate(latch_deck(netlist, corner, run_dir, title, {"D": data, "GATE": gate}, check + 0.1e-9,
                                 measures), run_dir, name, progress)
    levels = {node: domino.figure(values, f"{node.lower()}_end", f"{CELL} {name}") for node in NODES}
    return Write(setup_s, value, levels, vdd)


def least_setup(netlist: Path, corner: Corner, run_dir: Path, value: int, steps: int = SETUP_STEPS,
                progress: Progress | None = None) -> domino.Search:
    """Least time from D changing to GATE falling that still writes every node, by bisection."""
    runs = []

    def fails(setup_s: float) -> bool:
        runs.append(setup_s)
        name = f"setup{value}_{corner.name}_{len(runs):02d}"
        return not write(netlist, corner, run_dir / name, value, setup_s, progress, name).written

    passing, failing = SETUP_BRACKET_S
    if fails(passing):
        raise BuildError(f"{CELL} at {corner.name}: a write of {value} fails with D {passing * 1e9:g} ns "
                         "before GATE falls, so the setup search has no passing end")
    if not fails(failing):
        raise BuildError(f"{CELL} at {corner.name}: a write of {value} holds with D {-failing * 1e9:g} ns "
                         "after GATE falls, so the setup search has no failing end")
    passing, failing = domino.bisect(fails, passing, failing, steps)
    return domino.Search(passing, (passing, failing), len(runs))


# SWEEP
# Every device starts at its least width. At that size Q falls later than it
# rises, because X1 falls through the pass NMOS against the loop PMOS and Q
# through the output NMOS, so those two widths are swept.
BASE = DiceSizes(clock_n=0.30, clock_p=1.10, data_n=0.30, data_p=1.10, pass_n=0.30, pass_p=1.10,
                 loop_n=0.30, loop_p=1.10, out1_n=0.30, out1_p=1.10, out2_n=0.30, out2_p=1.10)
SWEEP = {
    "pass_n": (0.30, 0.45, 0.60),
    "out2_n": (0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.08),
}


def candidates() -> list[DiceSizes]:
    points = [BASE]
    for role, widths in SWEEP.items():
        points = [replace(point, **{role: width}) for point in points for width in widths]
    return points


def tag(sizes: DiceSizes) -> str:
    return "_".join(f"{role}{getattr(sizes, role):.2f}" for role in SWEEP)


@dataclass(frozen=True)
class Point:
    sizes: DiceSizes
    clock_to_q: dict[str, ClockToQ]
    writes: dict[int, Write]         # at ss, by value written

    @property
    def meets(self) -> bool:
        return (all(delay.skew <= SKEW_MAX for delay in self.clock_to_q.values())
                and all(entry.written for entry in self.writes.values()))


def measure(sizes: DiceSizes, folder: Path, progress: Progress) -> Point:
    name = tag(sizes)
    netlist = variant(sizes, folder / "cells", name)
    run = folder / name
    delays = {corner: clock_to_q(netlist, domino.corners()[corner], run / f"clkq_{corner}", progress)
              for corner in ("tt", "ss")}
    writes = {value: write(netlist, domino.corners()["ss"], run / f"write{value}", value, progress=progress)
              for value in (0, 1)}
    return Point(sizes, delays, writes)


def pick(points: list[Point]) -> Point | None:
    """The point of least total width that meets the skew and the write at every corner."""
    passing = [point for point in points if point.meets]
    if not passing:
        return None
    return min(passing, key=lambda point: (round(point.sizes.total(), 6), tag(point.sizes)))


# REPORT
def report(points: list[Point], chosen: Point | None, setups: dict[tuple[str, int], domino.Search],
           runs: int, seconds: float, jobs: int) -> str:
    lines = [f"{CELL} sizing at {LOAD_F * 1e15:.1f} fF and {SLEW_S * 1e12:.1f} ps, every other role at its least "
             f"width; write with D {WRITE_SETUP_S * 1e9:g} ns before GATE falls, checked at ss", ""]
    headers = [*SWEEP, "total um"]
    for corner in ("tt", "ss"):
        headers += [f"{corner} tr ps", f"{corner} tf ps", f"{corner} skew %"]
    headers += ["ss write 1", "ss write 0", "meets"]
    rows = []
    for point in points:
        row = [f"{getattr(point.sizes, role):.2f}" for role in SWEEP] + [f"{point.sizes.total():.2f}"]
        for corner in ("tt", "ss"):
            delay = point.clock_to_q[corner]
            row += [f"{delay.rise_s * 1e12:.1f}", f"{delay.fall_s * 1e12:.1f}", f"{delay.skew * 100:.1f}"]
        row += ["yes" if point.writes[value].written else ",".join(point.writes[value].wrong) for value in (1, 0)]
        row.append("yes" if point.meets else "no")
        rows.append(row)
    lines += [table(headers, rows), ""]
    if chosen is None:
        lines.append("no point of the sweep meets the skew at tt and ss and the write at ss")
    else:
        same = "equals" if chosen.sizes == LATCH else "differs from"
        lines.append(f"chosen: {tag(chosen.sizes)}, total {chosen.sizes.total():.2f} um; it {same} "
                     "LATCH in emberkeep.cells.dice_sizes")
        lines.append("")
        lines.append("least time from D changing to GATE falling that still writes every node, chosen sizes")
    for (corner, value), search in setups.items():
        lines.append(f"  {corner} write of {value}: {search.value * 1e12:.1f} ps "
                     f"(fails at {search.bracket[1] * 1e12:.1f} ps, {search.runs} runs)")
    lines.append("")
    lines.append(f"{runs} ngspice runs in {seconds:.0f} s on {jobs} workers")
    return "\n".join(lines) + "\n"


# ONE NETLIST
@dataclass(frozen=True)
class Check:
    netlist: Path
    clock_to_q: dict[str, ClockToQ]
    writes: dict[int, Write]

    @property
    def meets(self) -> bool:
        return (all(delay.skew <= SKEW_MAX for delay in self.clock_to_q.values())
                and all(entry.written for entry in self.writes.values()))


def check(netlist: Path, folder: Path, jobs: int) -> Check:
    """The write at ss and GATE to Q at tt and ss of one netlist at its own sizes."""
    progress = Progress(4, "dice checks", every=1)
    corners = domino.corners()
    runs = [("clkq", "tt"), ("clkq", "ss"), ("write", 1), ("write", 0)]

    def one(job):
        kind, key = job
        if kind == "clkq":
            return clock_to_q(netlist, corners[key], folder / f"clkq_{key}", progress)
        return write(netlist, corners["ss"], folder / f"write{key}", key, progress=progress)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    return Check(netlist, {corner: results[("clkq", corner)] for corner in ("tt", "ss")},
                 {value: results[("write", value)] for value in (1, 0)})


def check_report(result: Check, seconds: float, jobs: int) -> str:
    lines = [f"{CELL} from {result.netlist} at {LOAD_F * 1e15:.1f} fF and {SLEW_S * 1e12:.1f} ps; "
             f"write with D {WRITE_SETUP_S * 1e9:g} ns before GATE falls, checked at ss", ""]
    rows = []
    for corner, delay in result.clock_to_q.items():
        rows.append([corner, f"{delay.rise_s * 1e12:.1f}", f"{delay.fall_s * 1e12:.1f}", f"{delay.skew * 100:.1f}",
                     "yes" if delay.skew <= SKEW_MAX else "no"])
    lines += [table(["corner", "tr ps", "tf ps", "skew %", f"within {SKEW_MAX * 100:g}%"], rows), ""]
    rows = []
    for value, entry in result.writes.items():
        rows.append([str(value), *(f"{entry.levels[node]:.3f}" for node in NODES),
                     "yes" if entry.written else ",".join(entry.wrong)])
    lines += [table(["ss write", *(f"{node} V" for node in NODES), "written"], rows), ""]
    lines.append("meets both targets" if result.meets else "misses a target")
    runs = len(result.clock_to_q) + len(result.writes)
    lines.append(f"{runs} ngspice runs in {seconds:.0f} s on {jobs} workers")
    return "\n".join(lines) + "\n"


def table(headers: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    line = lambda cells: "  ".join(cell.rjust(width) for cell, width in zip(cells, widths))
    return "\n".join([line(headers), line(["-" * width for width in widths]), *(line(row) for row in rows)])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"Sizing of {CELL} from its schematic at tt and ss")
    parser.add_argument("--netlist", help="no sweep: the write and GATE to Q checks of this netlist at its own "
                        f"sizes, {' or '.join(NETLIST_CHOICES)} (build/extracted/{CELL}.spice) or a file")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        raise BuildError(f"--jobs must be 1 to 3, not {args.jobs}")

    start = time.monotonic()
    root = project_root()
    if args.netlist:
        label = netlist_label(args.netlist)
        result = check(latch_netlist(args.netlist, root), root / FOLDER / label, args.jobs)
        text = check_report(result, time.monotonic() - start, args.jobs)
        out = root / "build" / "study" / f"dice_checks_{label}.txt"
        out.write_text(text)
        print(text, end="")
        print(f"written {out.relative_to(root)}")
        return 0 if result.meets else 1

    folder = root / FOLDER
    plan = candidates()
    progress = Progress(len(plan) * 4, "dice sizing", every=20)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        points = list(pool.map(lambda sizes: measure(sizes, folder, progress), plan))
    chosen = pick(points)

    setups = {}
    if chosen is not None:
        netlist = variant(chosen.sizes, folder / "cells", tag(chosen.sizes))
        keys = [(corner, value) for corner in ("tt", "ss") for value in (1, 0)]
        progress.add(len(keys) * (SETUP_STEPS + 2))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            searches = pool.map(lambda key: least_setup(netlist, domino.corners()[key[0]],
                                                        folder / "setup" / f"{key[0]}_{key[1]}", key[1],
                                                        progress=progress), keys)
            setups = dict(zip(keys, searches))

    text = report(points, chosen, setups, progress.done, time.monotonic() - start, args.jobs)
    out = root / "build" / "study" / "dice_sizing.txt"
    out.write_text(text)
    print(text, end="")
    print(f"written {out.relative_to(root)}")
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    run_command(main)
