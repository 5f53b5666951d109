import argparse
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError, project_root
from ..flow.extract import extract as extract_cells
from ..spice import run_deck
from . import fixture

OURS = "ek_inv_2"
KIT = "sg13g2_inv_2"
PORTS = ("A", "Y", "VDD", "VSS")
EXTRACT_FOLDER = "build/drive/extract"

# CONDITIONS
CORNER = "mos_tt"
VDD = 1.2
TEMP_C = 25
LOAD_F = 20e-15
RAMP_S = 100e-12
LIMIT = 0.10

# INPUT WAVEFORM
RISE_AT_S = 200e-12
FALL_AT_S = 700e-12
STOP_S = 1200e-12
STEP_S = 1e-12


@dataclass(frozen=True)
class Drive:
    """Drive of one inverter, from its extracted netlist at tt, 1.2 V and 25 C.

    The fall and rise delays run from the input's 50% crossing to the output's,
    into 20 fF from Y to ground, with a full-swing input ramp of 100 ps (0 to
    100%) from an ideal source. Pull-down is the current Y sinks with A at VDD
    and Y held at VDD/2, and pull-up the current it sources with A at 0 and Y
    held at VDD/2. Both currents are magnitudes.
    """

    cell: str
    fall_delay_s: float
    rise_delay_s: float
    pull_down_a: float
    pull_up_a: float
    seconds: float = 0.0


@dataclass(frozen=True)
class Ratio:
    edge: str
    figure: str
    ours: float
    kit: float

    @property
    def ratio(self) -> float:
        return self.ours / self.kit

    @property
    def deviation(self) -> float:
        return abs(self.ratio - 1)


@dataclass(frozen=True)
class Comparison:
    ratios: tuple[Ratio, ...]
    limit: float

    @property
    def worst(self) -> Ratio:
        return max(self.ratios, key=lambda ratio: ratio.deviation)

    @property
    def passed(self) -> bool:
        # Allow for rounding, so that exactly 10% still passes.
        return self.worst.deviation <= self.limit + 1e-9


def compare(ours: Drive, kit: Drive, limit: float = LIMIT) -> Comparison:
    """Ratio ours/kit of every figure, by edge; the comparison fails when any is off 1 by more than limit.

    A delay ratio above 1, or a current ratio below 1, means our cell is weaker.
    """
    ratios = (
        Ratio("fall", "delay", ours.fall_delay_s, kit.fall_delay_s),
        Ratio("fall", "pull-down", ours.pull_down_a, kit.pull_down_a),
        Ratio("rise", "delay", ours.rise_delay_s, kit.rise_delay_s),
        Ratio("rise", "pull-up", ours.pull_up_a, kit.pull_up_a),
    )
    for ratio in ratios:
        if not ratio.ours > 0 or not ratio.kit > 0:
            raise BuildError(f"{ratio.edge} {ratio.figure}: figures must be positive ({ratio.ours}, {ratio.kit})")
    return Comparison(ratios, limit)


# NETLISTS
def netlist(cell: str, root: Path) -> Path:
    path = root / EXTRACT_FOLDER / "netlists" / f"{cell}.spice"
    if not path.is_file():
        raise BuildError(f"{cell}: no extracted netlist {path.relative_to(root)}; "
                         f"run python -m emberkeep.characterise.drive --extract")
    layout = root / "build" / "gds" / f"{cell}.gds"
    if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise BuildError(f"{cell}: {path.relative_to(root)} is older than {layout.relative_to(root)}; "
                         f"run python -m emberkeep.characterise.drive --extract")
    return path


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Ports of .subckt cell in the order of its line, which must be those of an inverter."""
    ports = fixture.subckt_ports(path, cell)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BuildError(f"{cell}: {path.name} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return ports


def extract(cells: list[str], root: Path | None = None) -> Path:
    return extract_cells(cells, out=EXTRACT_FOLDER, root=root)


# DECK
def deck(cell: str, ports: list[str]) -> str:
    def instance(tag: str, nets: dict[str, str]) -> str:
        return f"X{tag} {' '.join(nets[port.upper()] for port in ports)} {cell}"

    ramp_ps = RAMP_S * 1e12
    rise_ps, fall_ps = RISE_AT_S * 1e12, FALL_AT_S * 1e12
    wave = (f"0 0 {rise_ps:g}p 0 {rise_ps + ramp_ps:g}p {VDD} "
            f"{fall_ps:g}p {VDD} {fall_ps + ramp_ps:g}p 0")
    half = VDD / 2
    return f"""* drive of {cell}
.lib cornerMOSlv.lib {CORNER}
.include {cell}.spice
.temp {TEMP_C}

* SUPPLIES
VDD vdd 0 {VDD}
VSS vss 0 0

* DELAY
VIN a 0 pwl({wave})
{instance("DELAY", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"})}
CLOAD y 0 {LOAD_F * 1e15:g}f

* PULL-DOWN
VADOWN adown 0 {VDD}
VYDOWN ydown 0 {half}
{instance("DOWN", {"A": "adown", "Y": "ydown", "VDD": "vdd", "VSS": "vss"})}

* PULL-UP
VAUP aup 0 0
VYUP yup 0 {half}
{instance("UP", {"A": "aup", "Y": "yup", "VDD": "vdd", "VSS": "vss"})}

.control
set num_threads=1
op
let pull_down = -i(vydown)
let pull_up = i(vyup)
echo "pull_down = $&pull_down"
echo "pull_up = $&pull_up"
tran {STEP_S * 1e12:g}p {STOP_S * 1e12:g}p
meas tran fall_delay trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran rise_delay trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.endc
.end
"""


def measure(cell: str, root: Path | None = None) -> Drive:
    root = root or project_root()
    source = netlist(cell, root)
    ports = subckt_ports(source, cell)
    run_dir = root / "build" / "drive" / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, run_dir / source.name)

    start = time.monotonic()
    values = run_deck(deck(cell, ports), run_dir, cell)
    seconds = time.monotonic() - start

    missing = [key for key in ("fall_delay", "rise_delay", "pull_down", "pull_up") if key not in values]
    if missing:
        raise BuildError(f"{cell}: deck printed no {', '.join(missing)}; log in {run_dir / (cell + '.log')}")
    # A deck that lost its .temp line runs at ngspice's 27 C and raises no error.
    temperatures = set(re.findall(r"TEMP = (\S+)", (run_dir / f"{cell}.log").read_text()))
    if not temperatures or {float(value) for value in temperatures} != {float(TEMP_C)}:
        raise BuildError(f"{cell}: ran at TEMP {', '.join(sorted(temperatures)) or 'unknown'}, not {TEMP_C} C")
    drive = Drive(cell, values["fall_delay"], values["rise_delay"], values["pull_down"], values["pull_up"],
                  seconds)
    for field in ("fall_delay_s", "rise_delay_s", "pull_down_a", "pull_up_a"):
        if not getattr(drive, field) > 0:
            raise BuildError(f"{cell}: {field} is {getattr(drive, field)}, expected a positive figure")
    return drive


# REPORT
def formatted(figure: str, value: float) -> str:
    if figure == "delay":
        return f"{value * 1e12:.1f} ps"
    return f"{value * 1e6:.0f} uA"


def report(drives: list[Drive], comparison: Comparison) -> str:
    lines = [f"drive at tt, {VDD} V, {TEMP_C} C, {LOAD_F * 1e15:g} fF load, {RAMP_S * 1e12:g} ps input ramp",
             f"{'cell':<14}{'fall delay':>12}{'rise delay':>12}{'pull-down':>11}{'pull-up':>10}{'run':>9}"]
    for drive in drives:
        lines.append(f"{drive.cell:<14}"
                     f"{formatted('delay', drive.fall_delay_s):>12}{formatted('delay', drive.rise_delay_s):>12}"
                     f"{formatted('current', drive.pull_down_a):>11}{formatted('current', drive.pull_up_a):>10}"
                     f"{drive.seconds:>7.2f} s")

    lines += ["", f"{'edge':<6}{'figure':<11}{'ours':>10}{'kit':>10}{'ours/kit':>10}"]
    for ratio in comparison.ratios:
        lines.append(f"{ratio.edge:<6}{ratio.figure:<11}{formatted(ratio.figure, ratio.ours):>10}"
                     f"{formatted(ratio.figure, ratio.kit):>10}{ratio.ratio:>10.3f}")

    worst = comparison.worst
    verdict = "PASS" if comparison.passed else "FAIL"
    lines += ["", f"worst: {worst.edge} {worst.figure} off by {worst.deviation:.1%} "
                  f"(limit {comparison.limit:.0%}): {verdict}"]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m emberkeep.characterise.drive",
                                     description=f"compare the drive of {OURS} with {KIT} at tt")
    parser.add_argument("--extract", action="store_true", help="run signoff extract on both cells first")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.extract:
            extract([OURS, KIT])
        drives = [measure(OURS), measure(KIT)]
        comparison = compare(*drives)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(drives, comparison))
    print(f"drive: {time.monotonic() - start:.2f} s", flush=True)
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
