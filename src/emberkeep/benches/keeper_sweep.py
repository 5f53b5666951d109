import argparse
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError, project_root
from ..characterise.reference import kit_tables
from ..characterise.sweep import Progress
from ..kit import kit_root
from . import domino
from .deck import run_command

FOLDER = "build/study/keeper"
PLOT = "doc/domino_keeper_sweep.png"
CELLS = ("ek_dor4_foot_1", "ek_dor4_fdst_1")
LENGTH_UM = 0.13

# KEEPERS
# Widths at the least length, then the least width at longer lengths.
KEEPERS = ([(width, LENGTH_UM) for width in (0.15, 0.22, 0.3, 0.45, 0.6, 0.9)]
           + [(0.15, length) for length in (0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0)])

# Longer keepers are swept for the plot but never picked. They are weaker, but
# their gate loads X, so tpHH and average power rise again, and at 2.0 um the
# DC noise row keeps only 8 mV at ss (finding D4).
PICK_MAX_LENGTH_UM = 0.5

RUNS_PER_POINT = (2 + domino.DC_STEPS) + (1 + domino.UNG_STEPS) + 3

KIT_CELL = "sg13g2_or4_1"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    width_um: float
    length_um: float
    dc_v: float
    ung_v: float
    ung_bound: bool
    hold_pct: float
    tphh_s: float
    power_w: float

    @property
    def strength_um(self) -> float:
        """Width of a keeper at the least length that would drive the same current, to first order."""
        return self.width_um * LENGTH_UM / self.length_um

    @property
    def meets(self) -> bool:
        return all(domino.meets(self.dc_v, self.ung_v, self.hold_pct).values())


def keeper_tag(width_um: float, length_um: float) -> str:
    return f"w{width_um:.2f}_l{length_um:.2f}"


def variant(cell: str, root: Path, folder: Path, width_um: float, length_um: float) -> Path:
    target = folder / cell / "cells" / f"{cell}_{keeper_tag(width_um, length_um)}.cdl"
    title = f"{cell} with keeper W={width_um:g} um L={length_um:g} um, written by emberkeep.benches.keeper_sweep"
    sizes = {"MKEEP": {"w": f"{width_um:g}u", "l": f"{length_um:g}u"}}
    return domino.write_variant(root / "schematics" / f"{cell}.cdl", target, sizes, title=title)


def measure(cell: str, corner_name: str, width_um: float, length_um: float, netlist: Path, folder: Path,
            progress: Progress) -> Point:
    corner = domino.corners()[corner_name]
    run = folder / cell / corner_name / keeper_tag(width_um, length_um)
    dc = domino.dc_noise(netlist, corner, run / "dc", progress=progress)
    ung = domino.unity_noise_gain(netlist, corner, run / "ung", progress=progress)
    if ung.runs < 1 + domino.UNG_STEPS:
        progress.add(ung.runs - 1 - domino.UNG_STEPS)
    evaluation = domino.evaluate(netlist, corner, run / "evaluate", progress=progress)
    power = domino.average_power(netlist, corner, run / "power", progress=progress)
    hold = domino.keeper_hold(netlist, corner, run / "hold", progress=progress)
    return Point(cell, corner_name, width_um, length_um, dc.value, ung.value, ung.bound, hold, evaluation.tphh, power)


# PICK
def pick(points: list[Point], cell: str, max_length_um: float = PICK_MAX_LENGTH_UM) -> tuple[float, float] | None:
    """The weakest keeper of `cell` that meets every row at every corner swept, or None."""
    corners = {point.corner for point in points if point.cell == cell}
    if not corners:
        raise BuildError(f"no sweep point of {cell}")
    keepers: dict[tuple[float, float], list[Point]] = {}
    for point in points:
        if point.cell == cell:
            keepers.setdefault((point.width_um, point.length_um), []).append(point)
    passing = []
    for (width, length), own in keepers.items():
        if {point.corner for point in own} != corners:
            raise BuildError(f"{cell} keeper W={width:g} L={length:g} lacks a corner")
        if length <= max_length_um and all(point.meets for point in own):
            passing.append((width * LENGTH_UM / length, width * length, (width, length)))
    return min(passing)[2] if passing else None


def kit_tphh(corner_name: str, slew_ns: float = 0.0966, load_pf: float = 0.0234) -> float:
    """A rising to X rising of the kit's OR4 from its Liberty, in s."""
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner_name]
    tables = kit_tables(path, (KIT_CELL,))
    key = (KIT_CELL, "X", "A", "combinational", "cell_rise")
    if key not in tables:
        raise BuildError(f"{path.name} holds no cell_rise from A to X of {KIT_CELL}")
    table = tables[key]
    try:
        row, column = table.index_1.index(slew_ns), table.index_2.index(load_pf)
    except ValueError:
        raise BuildError(f"{path.name}: {KIT_CELL} has no grid point at {slew_ns} ns and {load_pf} pF") from None
    return table.values[row][column] * 1e-9


# REPORT
def table(headers: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    line = lambda cells: "  ".join(cell.rjust(width) for cell, width in zip(cells, widths))
    return "\n".join([line(headers), line(["-" * width for width in widths]), *(line(row) for row in rows)])


def report(points: list[Point], picks: dict[str, tuple[float, float] | None], drawn: dict[str, tuple[float, float]],
           legs: dict[str, float], kit: dict[str, float], runs: int, seconds: float, jobs: int) -> str:
    lines = [
        f"Keeper sweep at {domino.LOAD_F * 1e15:.1f} fF and {domino.SLEW_S * 1e12:.1f} ps; "
        f"DC noise in {domino.DC_STEPS} steps, unity noise gain in {domino.UNG_STEPS} steps "
        "('>=' where full swing does not cross)",
        f"{KIT_CELL} tpHH from its Liberty: "
        + ", ".join(f"{corner} {value * 1e12:.1f} ps" for corner, value in kit.items()),
        "",
    ]
    headers = ["keeper W um", "L um", "K"]
    for corner in domino.corners():
        headers += [f"{corner} DC V", f"{corner} UNG V", f"{corner} hold %", f"{corner} tpHH ps", f"{corner} power uW"]
    headers.append("meets")
    for cell in CELLS:
        lines.append(cell)
        rows = []
        for width, length in KEEPERS:
            own = {point.corner: point for point in points
                   if point.cell == cell and (point.width_um, point.length_um) == (width, length)}
            row = [f"{width:.2f}", f"{length:.2f}", f"{width / legs[cell]:.3f}"]
            for corner in domino.corners():
                point = own[corner]
                row += [f"{point.dc_v:.3f}", f"{'>=' if point.ung_bound else ''}{point.ung_v:.3f}",
                        f"{point.hold_pct:.3f}", f"{point.tphh_s * 1e12:.1f}", f"{point.power_w * 1e6:.3f}"]
            row.append("yes" if all(point.meets for point in own.values()) else "no")
            rows.append(row)
        lines += [table(headers, rows), ""]
        chosen = picks[cell]
        if chosen is None:
            lines.append(f"{cell}: no keeper up to L = {PICK_MAX_LENGTH_UM} um meets every row at every corner")
        else:
            width, length = chosen
            width_drawn, length_drawn = drawn[cell]
            same = ("matches the schematic" if drawn[cell] == chosen
                    else f"differs from the schematic's W={width_drawn:g} L={length_drawn:g}")
            lines.append(f"{cell}: least keeper W={width:g} um L={length:g} um, K = {width / legs[cell]:.3f} "
                         f"(leg {legs[cell]:g} um); it {same}")
        lines.append("")
    lines.append(f"{runs} ngspice runs in {seconds:.0f} s on {jobs} workers")
    return "\n".join(lines) + "\n"


def plot(points: list[Point], picks: dict[str, tuple[float, float] | None], path: Path) -> None:
    os.environ.setdefault("MPLBACKEND", "Agg")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = [("dc_v", 1.0, "DC noise (V)", domino.DC_NOISE_MIN_V),
              ("ung_v", 1.0, "unity noise gain (V)", domino.UNG_MIN_V),
              ("tphh_s", 1e12, "tpHH (ps)", None),
              ("power_w", 1e6, "average power (uW)", None)]
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True)
    colours = {"ek_dor4_foot_1": "tab:blue", "ek_dor4_fdst_1": "tab:red"}
    styles = {"tt": "-", "ss": "--"}
    for axis, (field, scale, label, limit) in zip(axes.flat, panels):
        for cell in CELLS:
            for corner in domino.corners():
                own = sorted((point for point in points if point.cell == cell and point.corner == corner),
                             key=lambda point: point.strength_um)
                axis.plot([point.strength_um for point in own], [getattr(point, field) * scale for point in own],
                          styles[corner], color=colours[cell], marker="o", markersize=3, label=f"{cell} {corner}")
            chosen = picks[cell]
            if chosen:
                axis.axvline(chosen[0] * LENGTH_UM / chosen[1], color=colours[cell], linewidth=0.6, linestyle=":")
        if limit is not None:
            axis.axhline(limit, color="black", linewidth=0.8)
        axis.set_ylabel(label)
        axis.set_xscale("log")
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("keeper W x 0.13 / L (um)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Keeper of the domino OR4 cells, 23.4 fF, 96.6 ps", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Description": "written by emberkeep.benches.keeper_sweep"})
    plt.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Keeper sweep of the domino OR4 cells at tt and ss")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise BuildError(f"--jobs must be at least 1, not {args.jobs}")

    start = time.monotonic()
    root = project_root()
    folder = root / FOLDER
    kit = {corner: kit_tphh(corner) for corner in domino.corners()}
    drawn, legs, plan = {}, {}, []
    for cell in CELLS:
        schematic = domino.read_schematic(root / "schematics" / f"{cell}.cdl")
        keeper = schematic.device("MKEEP")
        drawn[cell] = (round(keeper.microns("w"), 3), round(keeper.microns("l"), 3))
        legs[cell] = schematic.device("MNA").microns("w")
        for width, length in KEEPERS:
            netlist = variant(cell, root, folder, width, length)
            plan += [(cell, corner, width, length, netlist) for corner in domino.corners()]

    progress = Progress(len(plan) * RUNS_PER_POINT, "keeper sweep", every=25)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(measure, *job, folder, progress) for job in plan]
        points = [future.result() for future in futures]

    picks = {cell: pick(points, cell) for cell in CELLS}
    text = report(points, picks, drawn, legs, kit, progress.done, time.monotonic() - start, args.jobs)
    out = root / "build" / "study" / "keeper_sweep.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    plot(points, picks, root / PLOT)
    print(text, end="")
    print(f"written {out.relative_to(root)} and {PLOT}")
    return 0


if __name__ == "__main__":
    run_command(main)
