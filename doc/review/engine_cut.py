import argparse
import json
import sys
import time
from pathlib import Path

from emberkeep.characterise import pool, reference, search, sequential, sweep
from emberkeep.characterise.model import LOADS_PF, SLEWS_NS, Corner
from emberkeep.characterise.sweep import Progress
from emberkeep.flow.extract import extract

# Run from the project's root of any checkout, so that the engine of that checkout is measured.
ROOT = Path.cwd()
FOLDER = "build/engine_cut"
FLOP = "sg13g2_dfrbp_1"
PINS = sequential.FlipFlop("CLK", "D", "RESET_B", (("Q", True), ("Q_N", False)))
TT = Corner("tt", "tt", 1.2, 25)
CHECKS = ("setup_rising_D_rise", "setup_rising_D_fall", "hold_rising_D_rise", "hold_rising_D_fall",
          "recovery_rising_RESET_B_rise", "removal_rising_RESET_B_rise")


def netlists() -> Path:
    """The kit's flip-flop extracted, and it and ek_inv_2 copied where the cost sample looks for them."""
    flop = extract([FLOP], out=f"{FOLDER}/reference", root=ROOT) / f"{FLOP}.spice"
    inverter = ROOT / "build" / "extracted" / "ek_inv_2.spice"
    target = ROOT / FOLDER / "build" / "extracted"
    target.mkdir(parents=True, exist_ok=True)
    (target / inverter.name).write_text(inverter.read_text())
    kit = ROOT / FOLDER / "build" / "reference" / "netlists"
    kit.mkdir(parents=True, exist_ok=True)
    (kit / f"{FLOP}.spice").write_text(flop.read_text())
    return flop


def fine_throughout() -> None:
    """The written state with the old step rule: no windows, the fine step from start to end."""
    original = sweep.run_point

    def unwindowed(*args, **kwargs):
        kwargs["windowed"] = False
        kwargs.pop("forecast", None)
        return original(*args, **kwargs)

    sequential.run_point = unwindowed
    sequential.Probe.windows = lambda self, parameters, stop: (
        {**sweep.window_parameters("drive", None), **sweep.window_parameters("edge", None)}, self.step)


def cost(out: Path) -> None:
    start = time.monotonic()
    measured = reference.measure_cost(ROOT / FOLDER)
    figures = {f"{item.cell} {item.kind}": [item.runs, item.seconds, item.mean] for item in measured}
    figures["wall_s"] = time.monotonic() - start
    out.write_text(json.dumps(figures, indent=1))


def constraint_point(netlist: Path, constrained_ns: float, clock_ns: float, label: str, run_dir: Path) -> dict:
    check = next(item for item in sequential.checks(PINS) if item.label == label)
    with sequential.Bench(FLOP, netlist, TT, PINS, check, run_dir) as bench:
        probe = bench.at(constrained_ns * 1e-9, clock_ns * 1e-9)
        result = search.search(probe, probe.reference.delay, None, probe.default, sequential.WIDEN_FLOOR_S)
        return {"value_ps": check.table_value(result.value_s) * 1e12, "runs": bench.session.runs,
                "seconds": bench.session.seconds}


def tables(netlist: Path, out: Path, workers: int) -> None:
    """Every job of sg13g2_dfrbp_1 at tt, and each check at its one-point grid and the unequal setup."""
    run = ROOT / FOLDER / out.stem
    item = sequential.plan(FLOP, 0.0, netlist, TT, PINS, run / "full")
    extra = [pool.Job(f"one_{label}", "one", 11,
                      lambda counter, label=label: constraint_point(netlist, 0.0186, 0.0186, label, run / f"one_{label}"))
             for label in CHECKS]
    extra.append(pool.Job("unequal_setup", "one", 11,
                          lambda counter: constraint_point(netlist, 0.3294, 0.0186,
                                                                         "setup_rising_D_rise", run / "unequal")))
    start = time.monotonic()
    pool.run_jobs(item.jobs + extra, workers, Progress(0, "tables", every=50))
    figures = {}
    for job in item.jobs:
        if job.kind == "table point":
            figures[job.label] = [[[point.delay * 1e12, point.slew * 1e12] for point in row] for row in job.result]
        elif job.kind == "bisection step":
            figures[job.label] = [[result.value_s * 1e12 for result in row] for row in job.result]
        elif job.kind == "leakage state":
            figures[job.label] = [[state.when, state.value] for state in job.result]
        else:
            figures[job.label] = job.result
    figures.update({job.label: job.result for job in extra})
    figures["runs"] = {kind: sum(job.runs for job in item.jobs if job.kind == kind)
                       for kind in sorted({job.kind for job in item.jobs})}
    figures["wall_s"] = time.monotonic() - start
    out.write_text(json.dumps(figures, indent=1))


def compare(before_path: Path, after_path: Path) -> None:
    before, after = json.loads(before_path.read_text()), json.loads(after_path.read_text())
    worst = {}
    for label, table in before.items():
        if not (label.startswith("CLK_") or label.startswith("RESET_B_")):
            continue
        for row, points in enumerate(table):
            for column, point in enumerate(points):
                for index, name in enumerate(("delay", "slew")):
                    error = after[label][row][column][index] / point[index] - 1
                    place = "row and column" if row == 0 or column == 0 else "elsewhere"
                    text = (f"{label} {name} at {SLEWS_NS[row]} ns, {LOADS_PF[column]} pF: {point[index]:.2f} to "
                            f"{after[label][row][column][index]:.2f} ps ({100 * error:+.2f}%)")
                    if abs(error) >= abs(worst.get(place, (0.0, ""))[0]):
                        worst[place] = (error, text)
    for place, (_, text) in sorted(worst.items()):
        print(f"largest change of a delay or slew, {place}: {text}")
    for label in CHECKS:
        moved = max((after[label][row][column] - value for row, values in enumerate(before[label])
                     for column, value in enumerate(values)), key=abs)
        print(f"{label}: largest move {moved:+.2f} ps over the 3 by 3 table")
    for label in [f"one_{label}" for label in CHECKS] + ["unequal_setup"]:
        print(f"{label}: {before[label]['value_ps']:.2f} to {after[label]['value_ps']:.2f} ps")
    for (when, old), (_, new) in zip(before["leakage"], after["leakage"]):
        print(f"leakage {when}: {old:.1f} to {new:.1f} pW")
    for kind in after.get("runs", {}):
        print(f"{kind}: {before.get('runs', {}).get(kind, '?')} to {after['runs'][kind]} runs")


def main() -> int:
    parser = argparse.ArgumentParser(description="cost and tables of the sequential engine of this checkout")
    commands = parser.add_subparsers(dest="command", required=True)
    timing = commands.add_parser("cost")
    timing.add_argument("out", type=Path)
    timing.add_argument("--fine-throughout", action="store_true")
    sweeping = commands.add_parser("tables")
    sweeping.add_argument("out", type=Path)
    sweeping.add_argument("--jobs", type=int, default=4)
    comparing = commands.add_parser("compare")
    comparing.add_argument("before", type=Path)
    comparing.add_argument("after", type=Path)
    args = parser.parse_args()
    if args.command == "compare":
        compare(args.before, args.after)
        return 0
    netlist = netlists()
    if args.command == "cost":
        if args.fine_throughout:
            fine_throughout()
        cost(args.out)
    else:
        tables(netlist, args.out, args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
