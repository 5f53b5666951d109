import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError, project_root
from ..characterise.sweep import Progress
from . import domino
from .deck import run_command

FOLDER = "build/study/readings"
FOOTED = "ek_dor4_foot_1"
FDSTDL = "ek_dor4_fdst_1"
RUNS_PER_CIRCUIT = 3             # evaluation, standby, leakage

# MN2 drain of each reading of the paper's Fig. 10
READINGS = {"A": "DYN", "B": "FOOT"}
READING_TEXT = {"A": "stack from DYN to VSS", "B": "stack from FOOT to VSS"}

# The text puts N2 and N3 in the output section, and the CEDL gate of section 2
# stacks them between the dynamic node and ground, so A is taken when the data
# do not choose.
CLOSEST_TO_TEXT = "A"

# Largest single NMOS finger for N2 and the leg width for N3, near the paper's 3:1
WIDE_STACK = {"MN2": {"w": "1.08u"}, "MN3": {"w": "0.65u"}}


@dataclass(frozen=True)
class Circuit:
    label: str
    reading: str | None              # None for the footed gate
    netlist: Path
    wide: bool = False


@dataclass
class Row:
    circuit: Circuit
    corner: str
    evaluation: domino.Evaluation
    standby: domino.Standby
    leakage_w: tuple[float, float]


def circuits(root: Path, folder: Path) -> list[Circuit]:
    fdstdl = root / "schematics" / f"{FDSTDL}.cdl"
    stack = domino.read_schematic(fdstdl)
    for name in ("MN2", "MN3"):
        stack.device(name)
    found = [Circuit("footed", None, root / "schematics" / f"{FOOTED}.cdl")]
    for wide in (False, True):
        for reading, drain in READINGS.items():
            tag = f"{reading}_wide" if wide else reading
            nets = {"MN2": (drain, "FOOT", "MID", stack.device("MN2").nets[3])}
            target = folder / "cells" / f"{FDSTDL}_{tag}.cdl"
            title = (f"{FDSTDL} in reading {reading} ({READING_TEXT[reading]}){', wide stack' if wide else ''}, "
                     "written by emberkeep.benches.fdstdl_readings")
            domino.write_variant(fdstdl, target, WIDE_STACK if wide else None, nets, title)
            found.append(Circuit(f"{reading}{', wide stack' if wide else ''}", reading, target, wide))
    return found


def measure(circuit: Circuit, corner_name: str, folder: Path, progress: Progress) -> Row:
    corner = domino.corners()[corner_name]
    run = folder / f"{circuit.label.replace(', ', '_').replace(' ', '_')}_{corner_name}"
    stack = "MN2" if circuit.reading else None
    evaluation = domino.evaluate(circuit.netlist, corner, run / "evaluate", stack=stack, progress=progress)
    standby = domino.standby_power(circuit.netlist, corner, run / "standby", progress=progress)
    leakage = domino.leakage(circuit.netlist, corner, run / "leakage", progress=progress)
    return Row(circuit, corner_name, evaluation, standby, leakage)


# DECISION
def behaves(row: Row, footed: Row) -> bool:
    """Section 3: N2 on and N3 off in precharge with an input high, and less leakage than the footed gate
    with the clock held low and held high."""
    vdd = domino.corners()[row.corner].vdd
    return row.evaluation.n2_on_n3_off(vdd) and all(
        own < other for own, other in zip(row.leakage_w, footed.leakage_w))


def decide(rows: list[Row]) -> tuple[str, str]:
    """The reading to draw and the reason, from the rows at the drawn sizes at every corner."""
    footed = {row.corner: row for row in rows if row.circuit.reading is None}
    good = {}
    for reading in READINGS:
        own = [row for row in rows if row.circuit.reading == reading and not row.circuit.wide]
        if not own or any(row.corner not in footed for row in own):
            raise BuildError(f"reading {reading} or the footed gate lacks a corner, so no decision is made")
        good[reading] = all(behaves(row, footed[row.corner]) for row in own)
    passing = [reading for reading, ok in good.items() if ok]
    if len(passing) == 1:
        return passing[0], f"only reading {passing[0]} behaves as section 3 describes at every corner"
    if passing:
        return CLOSEST_TO_TEXT, ("both readings behave as section 3 describes at every corner; "
                                 f"reading {CLOSEST_TO_TEXT} is the one closest to the text")
    return CLOSEST_TO_TEXT, (f"neither reading behaves as section 3 describes; reading {CLOSEST_TO_TEXT} "
                             "is the one closest to the text")


# REPORT
def table(headers: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    line = lambda cells: "  ".join(cell.rjust(width) for cell, width in zip(cells, widths))
    return "\n".join([line(headers), line(["-" * width for width in widths]), *(line(row) for row in rows)])


def optional(value: float | None, scale: float, digits: int) -> str:
    return "-" if value is None else f"{value * scale:.{digits}f}"


def report(rows: list[Row], decision: tuple[str, str], runs: int, seconds: float, jobs: int) -> str:
    headers = ["circuit", "corner", "tpHH ps", "FOOT peak mV", "FOOT mid uV", "Q(N2) eval fC",
               "pre FOOT V", "pre X mV", "N2 on N3 off", "N2 peak uA", "Q(N2) pre fC",
               "standby nW", "FOOT low mV", "leak CLK low pW", "leak CLK high pW", "tpLL held ps"]
    lines = []
    for row in rows:
        evaluation, vdd = row.evaluation, domino.corners()[row.corner].vdd
        on_off = "-" if row.circuit.reading is None else ("yes" if evaluation.n2_on_n3_off(vdd) else "no")
        lines.append([
            row.circuit.label, row.corner, f"{evaluation.tphh * 1e12:.1f}", f"{evaluation.foot_peak * 1e3:.1f}",
            f"{evaluation.foot_mid * 1e6:.2f}", optional(evaluation.stack_charge, 1e15, 3),
            f"{evaluation.precharge_foot:.3f}", f"{evaluation.precharge_x * 1e3:.3f}", on_off,
            optional(evaluation.precharge_stack_peak, 1e6, 2), optional(evaluation.precharge_stack_charge, 1e15, 3),
            f"{row.standby.power * 1e9:.3f}", f"{row.standby.foot_low * 1e3:.1f}",
            f"{row.leakage_w[0] * 1e12:.1f}", f"{row.leakage_w[1] * 1e12:.1f}",
            f"{evaluation.tpll_held * 1e12:.1f}",
        ])
    reading, reason = decision
    return "\n".join([
        "FDSTDL stack readings: A has N2 from DYN, B has N2 from FOOT, N3 from MID to VSS in both",
        f"load {domino.LOAD_F * 1e15:.1f} fF, input slew {domino.SLEW_S * 1e12:.1f} ps (20-80%), "
        f"clock {1e-6 / domino.PERIOD_S:.0f} MHz; standby over {domino.STANDBY_CYCLES} cycles with every input low",
        "",
        table(headers, lines),
        "",
        f"decision: reading {reading} ({READING_TEXT[reading]}): {reason}",
        f"{runs} ngspice runs in {seconds:.0f} s on {jobs} workers",
        "",
    ])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Both readings of the FDSTDL stack beside the footed OR4")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise BuildError(f"--jobs must be at least 1, not {args.jobs}")

    start = time.monotonic()
    root = project_root()
    folder = root / FOLDER
    plan = [(circuit, corner) for circuit in circuits(root, folder) for corner in domino.corners()]
    progress = Progress(len(plan) * RUNS_PER_CIRCUIT, "readings")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(measure, circuit, corner, folder, progress) for circuit, corner in plan]
        rows = [future.result() for future in futures]

    decision = decide(rows)
    text = report(rows, decision, progress.done, time.monotonic() - start, args.jobs)
    out = root / "build" / "study" / "fdstdl_readings.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"written {out.relative_to(root)}")
    return 0


if __name__ == "__main__":
    run_command(main)
