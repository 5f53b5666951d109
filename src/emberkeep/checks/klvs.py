import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import BuildError, project_root
from ..catalogue import CONFIGS, configuration
from . import pending
from ..kit import environment, kit_root

CONFIG = CONFIGS["ember_keep"]
RUN_FOLDER = "build/klvs"
RUNNER = Path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
CONSOLE = "run_lvs.out"
TIMEOUT_S = 600

# DECK VERDICTS
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
PASSING = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
REPORT_MESSAGE = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)")
DEVICE_STATUS = {
    kdb.NetlistCrossReference.MatchWithWarning: "parameters differ",
    kdb.NetlistCrossReference.Mismatch: "mismatch",
    kdb.NetlistCrossReference.NoMatch: "unpaired",
}


@dataclass(frozen=True)
class Verdict:
    matched: bool
    detail: str = ""


@dataclass(frozen=True)
class Result:
    cell: str
    matched: bool
    seconds: float
    detail: str
    run_dir: Path


def runner() -> Path:
    path = kit_root() / RUNNER
    if not path.is_file():
        raise BuildError(f"{path}: the kit's LVS runner is missing")
    return path


def python_exe() -> str:
    name = os.environ.get("PYTHON_EXE")
    if not name:
        raise BuildError("PYTHON_EXE is not set (the Python that imports klayout)")
    if not shutil.which(name):
        raise BuildError(f"PYTHON_EXE={name} is not an executable")
    return name


def run_cell(cell: str, gds: Path, cdl: Path, run_dir: Path, timeout_s: int = TIMEOUT_S) -> Result:
    """Run the kit's KLayout LVS on one cell, with the cell as top cell, and read its verdict."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise BuildError(f"{cell}: layout {gds} is missing")
    if not cdl.is_file():
        raise BuildError(f"{cell}: schematic {cdl} is missing")
    script, python, env = runner(), python_exe(), environment()
    if not shutil.which("klayout", path=env.get("PATH")):
        raise BuildError(f"{cell}: klayout is not on PATH, and the kit's runner calls it by name")

    # The deck names its outputs after the GDS file up to its first dot, not after the top cell.
    stem = gds.name.split(".")[0]
    log = run_dir / f"{stem}.log"
    report = run_dir / f"{stem}.lvsdb"
    console = run_dir / CONSOLE
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (log, report, console, run_dir / f"{stem}_extracted.cir", *run_dir.glob("lvs_run_*.log")):
        stale.unlink(missing_ok=True)

    # RUN
    command = [python, str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
               f"--run_dir={run_dir}"]
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        raise BuildError(f"{cell}: cannot start the kit's LVS: {error}") from None
    try:
        output, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        # The runner starts klayout through a shell, so the whole group must go.
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise BuildError(f"{cell}: the kit's LVS did not finish in {timeout_s} s ({run_dir})") from None
    seconds = time.monotonic() - start
    console.write_text(output)

    if process.returncode:
        errors = [line.strip() for line in output.splitlines() if line.startswith("ERROR")]
        cause = errors[0] if errors else "no error line"
        raise BuildError(f"{cell}: the kit's LVS failed (exit {process.returncode}): {cause} ({console})")

    verdict = parse_verdict(cell, log, report)
    return Result(cell, verdict.matched, seconds, verdict.detail, run_dir)


# VERDICT
def log_verdict(cell: str, log: Path) -> bool:
    if not log.is_file():
        raise BuildError(f"{cell}: the kit's LVS wrote no log {log}")
    lines = [line.rstrip() for line in log.read_text(errors="replace").splitlines()]
    said_match = any(line.endswith(MATCH) for line in lines)
    said_mismatch = any(line.endswith(MISMATCH) for line in lines)
    if said_match and said_mismatch:
        raise BuildError(f"{cell}: {log} reports both a match and a mismatch")
    if not said_match and not said_mismatch:
        raise BuildError(f"{cell}: no verdict in {log} (neither '{MATCH}' nor '{MISMATCH}')")
    return said_match


def read_report(cell: str, report: Path) -> kdb.LayoutVsSchematic:
    if not report.is_file():
        raise BuildError(f"{cell}: the kit's LVS wrote no report {report}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise BuildError(f"{cell}: cannot read report {report}: {error}") from None
    if lvs.xref() is None:
        raise BuildError(f"{cell}: report {report} holds no comparison")
    return lvs


def top_pair(cell: str, xref: kdb.NetlistCrossReference):
    for pair in xref.each_circuit_pair():
        names = {circuit.name.casefold() for circuit in (pair.first(), pair.second()) if circuit}
        if cell.casefold() in names:
            return pair
    return None


def parse_verdict(cell: str, log: Path, report: Path) -> Verdict:
    """Match only when the deck's log says so and its report pairs the cell with every port."""
    said_match = log_verdict(cell, log)
    lvs = read_report(cell, report)
    xref = lvs.xref()
    pair = top_pair(cell, xref)
    if not said_match:
        return Verdict(False, mismatch_detail(cell, lvs, pair, report))

    if pair is None:
        raise BuildError(f"{cell}: {log} reports a match, but {report} compares no circuit {cell}")
    if pair.status() not in PASSING:
        raise BuildError(f"{cell}: {log} reports a match, but {report} marks {cell} {pair.status()}")
    unpaired = [(pin.first() or pin.second()).expanded_name() for pin in xref.each_pin_pair(pair)
                if not (pin.first() and pin.second()) and not labelled_node(xref, pair, pin.first())]
    if unpaired:
        return Verdict(False, f"ports without a counterpart: {', '.join(unpaired)}")
    if pair.status() == kdb.NetlistCrossReference.MatchWithWarning:
        return Verdict(True, "with warnings, see the report")
    return Verdict(True)


def labelled_node(xref: kdb.NetlistCrossReference, pair, pin: kdb.Pin | None) -> bool:
    """A layout pin that only labels an inner node: its net matches the schematic's inner net of that name.

    The deck makes every top-level label a pin, and the plan labels DYN, FOOT
    and the storage nodes, which the schematic keeps inside the cell.
    """
    if pin is None or pair.first() is None or pair.second() is None:
        return False
    net = pair.first().net_for_pin(pin.id())
    if net is None:
        return False
    for net_pair in xref.each_net_pair(pair):
        if net_pair.first() is None or net_pair.first().cluster_id != net.cluster_id:
            continue
        other = net_pair.second()
        return (net_pair.status() == kdb.NetlistCrossReference.Match and other is not None
                and other.name.casefold() == pin.name().casefold() and other.pin_count() == 0)
    return False


def describe(device: kdb.Device | None) -> str:
    if device is None:
        return "none"
    values = [f"{parameter.name}={device.parameter(parameter.id()):g}"
              for parameter in device.device_class().parameter_definitions() if parameter.is_primary]
    return " ".join([device.expanded_name(), *values])


def mismatch_detail(cell: str, lvs: kdb.LayoutVsSchematic, pair, report: Path) -> str:
    if pair is None:
        layout = [circuit.name for circuit in lvs.netlist().each_circuit()] if lvs.netlist() else []
        schematic = [circuit.name for circuit in lvs.reference.each_circuit()] if lvs.reference else []
        return (f"the report compares no circuit {cell} (layout circuits: {', '.join(layout) or 'none'}; "
                f"schematic circuits: {', '.join(schematic) or 'none'})")

    xref = lvs.xref()
    parts = [f"status {pair.status()}"]
    counts = [sum(1 for _ in circuit.each_device()) if circuit else 0 for circuit in (pair.first(), pair.second())]
    parts.append(f"devices layout {counts[0]}, schematic {counts[1]}")
    for device in xref.each_device_pair(pair):
        if device.status() != kdb.NetlistCrossReference.Match:
            first, second = device.first(), device.second()
            kind = (first or second).device_class().name
            status = DEVICE_STATUS.get(device.status(), str(device.status()))
            parts.append(f"{kind} {status}: layout {describe(first)} / schematic {describe(second)}")
    nets = [(net.first() or net.second()).expanded_name() for net in xref.each_net_pair(pair)
            if net.status() != kdb.NetlistCrossReference.Match]
    if nets:
        parts.append(f"nets not matched: {', '.join(nets)}")
    messages = REPORT_MESSAGE.findall(report.read_text(errors="replace"))
    parts.extend(messages[:3])
    return "; ".join(parts)


# COMMAND LINE
def library(root: Path) -> tuple[list[str], str, str]:
    table = configuration("ember_keep", root).get("library", {})
    cells = table.get("cells")
    if not cells:
        raise BuildError(f"{root / CONFIG}: [library] cells is empty")
    return list(cells), table.get("layout", "build/gds/{cell}.gds"), table.get("schematic", "schematics/{cell}.cdl")


def jobs() -> int:
    value = os.environ.get("JOBS")
    if not value:
        return os.cpu_count() or 1
    try:
        count = int(value)
    except ValueError:
        raise BuildError(f"JOBS={value} is not a number") from None
    return max(1, count)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m emberkeep.checks.klvs",
                                     description="Run the kit's KLayout LVS on library cells.")
    parser.add_argument("cells", nargs="*", help=f"default: every cell in [library] of {CONFIG}")
    args = parser.parse_args(argv)
    root = project_root()
    try:
        listed, layout, schematic = library(root)
        workers = jobs()
        rows = pending.rows(root / "signoff" / "pending")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    stray = pending.klvs_problems(rows, listed)
    for problem in stray:
        print(f"error: signoff/pending: {problem}", file=sys.stderr)
    if stray:
        return 1
    misses = {key.removeprefix("klvs:"): reason for key, reason in rows.items() if key.startswith("klvs:")}
    cells = args.cells or listed

    start = time.monotonic()
    failed = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_cell, cell, root / layout.format(cell=cell), root / schematic.format(cell=cell),
                               root / RUN_FOLDER / cell): cell for cell in cells}
        for done, future in enumerate(as_completed(futures), 1):
            cell = futures[future]
            prefix = f"klvs {done}/{len(cells)} {cell}:"
            try:
                result = future.result()
            except BuildError as error:
                failed += 1
                print(f"{prefix} error: {str(error).removeprefix(f'{cell}: ')}", flush=True)
                continue
            verdict = "match" if result.matched else "mismatch"
            line = f"{prefix} {verdict} ({result.seconds:.1f} s)"
            if result.detail:
                line += f": {result.detail}"
            if cell in misses:
                # A listed miss is printed and does not fail; one that now
                # matches must leave the list.
                if result.matched:
                    failed += 1
                    line += f"; listed as a miss in signoff/pending, so remove klvs:{cell}"
                else:
                    line += f"; listed miss: {misses[cell]}"
            elif not result.matched:
                failed += 1
            print(line, flush=True)
    print(f"klvs: {len(cells)} cells in {time.monotonic() - start:.1f} s, {failed} failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
