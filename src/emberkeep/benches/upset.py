import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError, project_root
from ..characterise.model import Corner
from ..spice import run_deck
from . import domino
from .deck import run_command
from .latch import (CELL, NETLIST_CHOICES, deck_header, instance, latch_netlist, netlist_label, read_latch,
                    subckt_copy)

FOLDER = "build/study/upset"
STORAGE = ("X1", "X2", "X3", "X4")

# HIT SHAPE
RISE_S = 5e-12
FALL_S = 50e-12

# TIMELINE (s)
# The first hit lands 1 ns after GATE falls, and so does every hit after a
# fresh write, because each slot keeps room for one whether it is used or not.
GATE_CLOSE = 1e-9
D_TO_COMPLEMENT = 0.5e-9     # after GATE falls
HIT_AFTER_EDGE = 1e-9
CHECK_AFTER_HIT = 2e-9
SAMPLE_WIDTH = 20e-12
SAMPLE_EDGE = 4e-12
REWRITE = (0.1e-9, 0.3e-9, 0.9e-9, 1.1e-9)   # after the check: D back, GATE rises, GATE falls, D complement
SLOT = CHECK_AFTER_HIT + REWRITE[2] + HIT_AFTER_EDGE
MAX_STEP_S = 5e-12
EDGE_S = 50e-12              # ramps of the bench's own sources
LOAD_F = 23.4e-15
RAIL_MARGIN = 0.10


def groups() -> dict[int, tuple[str, ...]]:
    """The nets of each storage node's group, storage node first."""
    return {node: (f"X{node}", f"GB{node}", f"G{node}", *((f"DB{node}",) if node in (1, 3) else ()), f"DI{node}")
            for node in range(1, 5)}


def stored_levels(value: int) -> dict[str, int]:
    """Storage node and Q levels while the latch holds Q = value."""
    return {"X1": value, "X2": 1 - value, "X3": value, "X4": 1 - value, "Q": value}


@dataclass(frozen=True)
class Hit:
    net: str
    sign: int          # +1 pulls the net up, -1 pulls it down


def hits(value: int) -> list[Hit]:
    """A storage node is hit against its stored level, every other net both ways."""
    levels = stored_levels(value)
    out = []
    for nets in groups().values():
        for net in nets:
            if net in STORAGE:
                out.append(Hit(net, -1 if levels[net] else 1))
            else:
                out += [Hit(net, 1), Hit(net, -1)]
    return out


def amplitude(charge_c: float) -> float:
    """Peak of the EXP source's I2 term that carries charge_c."""
    return charge_c / (FALL_S - RISE_S)


def pwl_text(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pulses(starts_and_ends: list[tuple[float, float]], level: float, edge_s: float = EDGE_S) -> str:
    """0 V, then `level` between each start and end, with ramps centred on them."""
    points = [(0.0, 0.0)]
    for start, end in starts_and_ends:
        points += [(start - edge_s / 2, 0.0), (start + edge_s / 2, level),
                   (end - edge_s / 2, level), (end + edge_s / 2, 0.0)]
    return pwl_text(points)


@dataclass(frozen=True)
class Chain:
    deck: str
    hits: list[Hit]
    hit_times: list[float]
    check_times: list[float]
    stop_s: float


def chained_deck(netlist: Path, corner: Corner, value: int, charge_c: float, folder: Path) -> Chain:
    """One run that writes Q = value, moves D to the complement and hits every group net in turn."""
    if value not in (0, 1):
        raise BuildError(f"a latch holds 0 or 1, not {value}")
    if not charge_c > 0:
        raise BuildError(f"a hit needs a positive charge, not {charge_c:g} C")
    schematic = read_latch(netlist)
    nets = [net for group in groups().values() for net in group]
    exposed = {net: f"hit_{net.lower()}" for net in nets}
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / f"{schematic.name}_hit.sp"
    include.write_text(subckt_copy(schematic, tuple(nets), writer="emberkeep.benches.upset"))

    vdd = corner.vdd
    plan = hits(value)
    first = GATE_CLOSE + HIT_AFTER_EDGE
    hit_times = [first + index * SLOT for index in range(len(plan))]
    check_times = [at + CHECK_AFTER_HIT for at in hit_times]
    stop = check_times[-1] + 0.1e-9
    complement = 1 - value

    # STIMULUS
    # GATE and D follow their first write, plus a fresh write in a slot whose
    # check found the cell off its state. The check samples an error count
    # onto CFLAG, which holds it for the rest of the slot.
    gate_base = pwl_text([(0, vdd), (GATE_CLOSE - EDGE_S / 2, vdd), (GATE_CLOSE + EDGE_S / 2, 0)])
    data_change = GATE_CLOSE + D_TO_COMPLEMENT
    data_base = pwl_text([(0, value * vdd), (data_change - EDGE_S / 2, value * vdd),
                          (data_change + EDGE_S / 2, complement * vdd)])
    gate_rewrite = pulses([(at + REWRITE[1], at + REWRITE[2]) for at in check_times], vdd)
    data_rewrite = pulses([(at + REWRITE[0], at + REWRITE[3]) for at in check_times], (value - complement) * vdd)
    sample = pulses([(at, at + SAMPLE_WIDTH) for at in check_times], 1.0, SAMPLE_EDGE)
    levels = stored_levels(value)
    probes = {node: ("q" if node == "Q" else exposed[node]) for node in levels}
    errors = " + ".join(f"u(abs(v({probes[node]}) - {levels[node] * vdd:g}) - {RAIL_MARGIN * vdd:.6g})"
                        for node in levels)
    refresh = "u(v(flag) - 0.5)"

    lines = deck_header(f"{schematic.name} chained single-node hits, Q = {value}, {charge_c * 1e15:g} fC at "
                        f"{corner.name}", corner, include.name)
    lines += [
        "",
        "* WRITE AND FRESH WRITES",
        f"VGATEBASE gate_base 0 {gate_base}",
        f"VGATEREWRITE gate_rewrite 0 {gate_rewrite}",
        f"VDBASE d_base 0 {data_base}",
        f"VDREWRITE d_rewrite 0 {data_rewrite}",
        f"BGATE gate 0 V = v(gate_base) + {refresh} * v(gate_rewrite)",
        f"BD d 0 V = v(d_base) + {refresh} * v(d_rewrite)",
        "",
        "* CHECK",
        f"BERR err 0 V = {errors}",
        f"VSAMPLE sample 0 {sample}",
        "SFLAG err flag sample 0 sampler",
        ".model sampler sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        "CFLAG flag 0 1p",
        "",
        "* HITS",
    ]
    peak = amplitude(charge_c)
    for index, (hit, at) in enumerate(zip(plan, hit_times)):
        lines.append(f"IHIT{index:02d} 0 {exposed[hit.net]} EXP(0 {hit.sign * peak:.6g} {at:.6g} {RISE_S:g} "
                     f"{at:.6g} {FALL_S:g})")
    lines += ["", instance(schematic, exposed), f"CLOAD q 0 {LOAD_F:.6g}", "",
              ".control", "set num_threads=1",
              f"tran {MAX_STEP_S / 5:.6g} {stop:.6g} 0 {MAX_STEP_S:.6g}"]
    for node, probe in probes.items():
        lines.append(f"meas tran start_{node.lower()} find v({probe}) at={first - 0.05e-9:.6g}")
    for index, at in enumerate(check_times):
        for node, probe in probes.items():
            lines.append(f"meas tran c{index:02d}_{node.lower()} find v({probe}) at={at:.6g}")
        lines.append(f"meas tran c{index:02d}_flag find v(flag) at={at + SAMPLE_WIDTH + SAMPLE_EDGE:.6g}")
    lines += [".endc", ".end", ""]
    return Chain("\n".join(lines), plan, hit_times, check_times, stop)


@dataclass(frozen=True)
class Outcome:
    corner: str
    value: int
    charge_c: float
    hits: int
    flipped: list[Hit]
    seconds: float


def off_nodes(values: dict[str, float], prefix: str, value: int, vdd: float, where: str) -> list[str]:
    wrong = []
    for node, level in stored_levels(value).items():
        measured = domino.figure(values, f"{prefix}_{node.lower()}", where)
        if abs(measured - level * vdd) > RAIL_MARGIN * vdd:
            wrong.append(node)
    return wrong


def judge(chain: Chain, values: dict[str, float], value: int, vdd: float, where: str) -> list[Hit]:
    """The hits after which the cell had left its state, checked against the bench's own flag."""
    wrong = off_nodes(values, "start", value, vdd, where)
    if wrong:
        raise BuildError(f"{where}: the first write left {', '.join(wrong)} off their levels before the first hit")
    flipped = []
    for index, hit in enumerate(chain.hits):
        wrong = off_nodes(values, f"c{index:02d}", value, vdd, where)
        flagged = domino.figure(values, f"c{index:02d}_flag", where) > 0.5
        if bool(wrong) != flagged:
            raise BuildError(f"{where}: hit {index} on {hit.net}: the bench's flag disagrees with the nodes "
                             f"({', '.join(wrong) or 'none'} off)")
        if wrong:
            flipped.append(hit)
    return flipped


def run_chain(netlist: Path, corner: Corner, value: int, charge_c: float, run_dir: Path) -> Outcome:
    chain = chained_deck(netlist, corner, value, charge_c, run_dir)
    name = f"upset_q{value}_{charge_c * 1e15:g}fC_{corner.name}"
    start = time.monotonic()
    values = run_deck(chain.deck, run_dir, name)
    seconds = time.monotonic() - start
    flipped = judge(chain, values, value, corner.vdd, f"{CELL} {name}")
    return Outcome(corner.name, value, charge_c, len(chain.hits), flipped, seconds)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"Chained single-node hits on {CELL}")
    parser.add_argument("--netlist", default="schematic",
                        help=f"{' or '.join(NETLIST_CHOICES)} (build/extracted/{CELL}.spice) or a file")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        raise BuildError(f"--jobs must be 1 to 3, not {args.jobs}")
    root = project_root()
    netlist = latch_netlist(args.netlist, root)
    plan = [(corner, value, charge) for corner in ("tt", "ss") for value in (0, 1) for charge in (30e-15, 300e-15)]

    def one(job):
        corner, value, charge = job
        folder = root / FOLDER / netlist_label(args.netlist) / f"{corner}_q{value}_{charge * 1e15:g}fC"
        return run_chain(netlist, domino.corners()[corner], value, charge, folder)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(one, plan))
    print(f"{CELL} from {netlist}")
    print(f"{'corner':>6}  {'Q':>1}  {'charge fC':>9}  {'hits':>4}  {'flips':>5}  {'wall s':>6}  flipped nets")
    for outcome in outcomes:
        nets = ", ".join(f"{hit.net}{'+' if hit.sign > 0 else '-'}" for hit in outcome.flipped)
        print(f"{outcome.corner:>6}  {outcome.value:>1}  {outcome.charge_c * 1e15:>9g}  {outcome.hits:>4}  "
              f"{len(outcome.flipped):>5}  {outcome.seconds:>6.1f}  {nets}")
    print(f"{len(outcomes)} runs in {time.monotonic() - start:.0f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    run_command(main)
