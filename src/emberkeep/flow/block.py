import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BuildError, project_root
from ..catalogue import configuration
from ..kit import environment, kit_root

TOP = "hit_or16"
NETLIST = "block/hit_or16.v"
SDC = "block/hit_or16.sdc"
SCRIPT = "block/pnr.tcl"
OUT = "build/block"
TRACKS = "lef/ek_tracks.tcl"
SITE_LEF = "ek_site.lef"
MERGE = Path("util", "def2stream.py")
KIT_LYT = Path("libs.tech", "klayout", "tech", "sg13g2.lyt")
KIT_MAP = Path("libs.tech", "klayout", "tech", "sg13g2.map")
TECH_LEF = Path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
SUPPLIES = ("VDD", "VSS")

# These stop a hung tool only; a time-out fails the step.
PNR_TIMEOUT_S = 900
MERGE_TIMEOUT_S = 300


@dataclass(frozen=True)
class Views:
    """Where one signoff configuration keeps its cells' views."""
    lef: str        # folder of ek_site.lef and the cell LEFs
    liberty: str    # the tt corner's Liberty
    gds: str        # pattern with {cell}
    tap: str


def views(config: str, root: Path) -> Views:
    data = configuration(config, root)
    library = data.get("library", {})
    lefs = library.get("lef", [])
    site = [lef for lef in lefs if lef.endswith("/" + SITE_LEF)]
    cell_lefs = [lef for lef in lefs if "{cell}" in lef]
    if len(site) != 1 or len(cell_lefs) != 1 or Path(site[0]).parent != Path(cell_lefs[0]).parent:
        raise BuildError(f"{config}: [library] lef must list one {{cell}} LEF and {SITE_LEF} in one folder")
    libs = [corner.get("lib", []) for corner in data.get("corner", []) if corner.get("name") == "tt"]
    if len(libs) != 1 or len(libs[0]) != 1:
        raise BuildError(f"{config}: no single tt corner with one lib")
    for key in ("layout", "tap"):
        if not library.get(key):
            raise BuildError(f"{config}: [library] has no {key}")
    return Views(lef=str(Path(site[0]).parent), liberty=libs[0][0], gds=library["layout"], tap=library["tap"])


@dataclass
class Figures:
    """What pnr.tcl wrote in figures.txt and wire_length.txt."""
    die_um: tuple[float, float]
    core_um: tuple[float, float]
    rows: int
    cells: dict[str, tuple[int, float, float]]  # master: count, width, height
    signal_nets: int
    route_violations: int
    wire_um: dict[str, float]  # signal net: detailed route length

    def area(self, names=None) -> float:
        return sum(count * width * height for name, (count, width, height) in self.cells.items()
                   if names is None or name in names)


# Structural Verilog: "master instance (" at the start of a statement
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "supply0", "supply1"}


def instance_masters(verilog: str) -> dict[str, int]:
    """Instance count of each master in a structural Verilog netlist."""
    counts: dict[str, int] = {}
    for master, _ in INSTANCE.findall(re.sub(r"//[^\n]*", "", verilog)):
        if master not in KEYWORDS:
            counts[master] = counts.get(master, 0) + 1
    if not counts:
        raise BuildError("the netlist has no cell instance")
    return counts


def row_cells(config: str, root: Path) -> list[str]:
    """The row cells of a signoff configuration: [library] cells less any [[cell]] with row = false."""
    data = configuration(config, root)
    listed = data.get("library", {}).get("cells", [])
    if not listed:
        raise BuildError(f"{config}: [library] cells is empty")
    blocks = {cell.get("name") for cell in data.get("cell", []) if cell.get("row") is False}
    return [name for name in listed if name not in blocks]


def missing_cells(config: str, root: Path, verilog: Path) -> list[str]:
    """Row cells of CONFIG that the netlist does not use."""
    if not verilog.is_file():
        raise BuildError(f"{verilog}: not found")
    used = instance_masters(verilog.read_text())
    return [name for name in row_cells(config, root) if name not in used]


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise BuildError(f"{name} is not on PATH")
    return path


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BuildError("FLOW_HOME is not set; the GDS merge needs $FLOW_HOME/util/def2stream.py")
    script = Path(home) / MERGE
    if not script.is_file():
        raise BuildError(f"{script}: not found")
    return Path(home)


def _number(text: str, source: Path) -> float:
    try:
        return float(text)
    except ValueError:
        raise BuildError(f"{source}: {text!r} is not a number") from None


def read_figures(out: Path) -> Figures:
    path = out / "figures.txt"
    if not path.is_file():
        raise BuildError(f"{path}: not written; the OpenROAD run stopped early")
    values: dict[str, list[str]] = {}
    cells: dict[str, tuple[int, float, float]] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "cell" and len(words) == 5:
            cells[words[1]] = (int(_number(words[2], path)), _number(words[3], path), _number(words[4], path))
        elif words[0] in ("die_um", "core_um") and len(words) == 3:
            values[words[0]] = words[1:]
        elif words[0] in ("rows", "signal_nets", "route_violations") and len(words) == 2:
            values[words[0]] = words[1:]
        else:
            raise BuildError(f"{path}:{number}: cannot read {line!r}")
    missing = [key for key in ("die_um", "core_um", "rows", "signal_nets", "route_violations") if key not in values]
    if missing or not cells:
        raise BuildError(f"{path}: no {', '.join(missing or ['cell'])} line")
    figures = Figures(
        die_um=tuple(_number(v, path) for v in values["die_um"]),
        core_um=tuple(_number(v, path) for v in values["core_um"]),
        rows=int(_number(values["rows"][0], path)),
        cells=cells,
        signal_nets=int(_number(values["signal_nets"][0], path)),
        route_violations=int(_number(values["route_violations"][0], path)),
        wire_um=read_wire_length(out / "wire_length.txt"),
    )
    if figures.route_violations:
        raise BuildError(f"detailed routing left {figures.route_violations} violations ({out / 'route_drc.rpt'})")
    if len(figures.wire_um) != figures.signal_nets:
        raise BuildError(f"{out / 'wire_length.txt'}: {len(figures.wire_um)} signal nets, "
                         f"but the block has {figures.signal_nets}")
    return figures


def read_wire_length(path: Path) -> dict[str, float]:
    """Signal nets' detailed route lengths from report_wire_length -file."""
    if not path.is_file():
        raise BuildError(f"{path}: not written; the OpenROAD run stopped early")
    lengths: dict[str, float] = {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["tool", "net", "total_wl", "#pins"]:
        raise BuildError(f"{path}: no header 'tool net total_wl #pins'")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 4 or words[0] != "drt:":
            raise BuildError(f"{path}:{number}: cannot read {line!r}")
        if words[1] not in SUPPLIES:
            lengths[words[1]] = _number(words[2], path)
    return lengths


def klayout_tech(out: Path, lefs: list[Path]) -> Path:
    """The kit's KLayout technology with our LEF files and the kit's layer map for DEF."""
    kit = kit_root()
    text = (kit / KIT_LYT).read_text()
    if text.count("<lef-files>") != 1 or "<map-file>" not in text:
        raise BuildError(f"{kit / KIT_LYT}: no single <lef-files> and <map-file> to fill in")
    text = re.sub(r"<lef-files>.*?</lef-files>",
                  "".join(f"<lef-files>{lef}</lef-files>" for lef in lefs), text)
    text = re.sub(r"<map-file>.*?</map-file>", f"<map-file>{kit / KIT_MAP}</map-file>", text)
    path = out / "klayout.lyt"
    path.write_text(text)
    return path


def run(command: list[str], log: Path, timeout_s: int, what: str, root: Path, echo: str = "",
        extra: dict[str, str] | None = None) -> float:
    """Runs one tool with its output in LOG; lines that start with ECHO are printed as progress."""
    start = time.monotonic()
    with log.open("w") as handle:
        process = subprocess.Popen(command, cwd=root, env=environment() | (extra or {}), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        # A tool that hangs without output would block the reader, so a timer kills it.
        timer = threading.Timer(timeout_s, process.kill)
        timer.start()
        try:
            assert process.stdout is not None
            for line in process.stdout:
                handle.write(line)
                if echo and line.startswith(echo):
                    print(f"block: {line[len(echo):].strip()} ({time.monotonic() - start:.0f} s)", flush=True)
            status = process.wait()
        finally:
            timer.cancel()
    if time.monotonic() - start >= timeout_s:
        raise BuildError(f"{what} did not finish in {timeout_s} s ({log})")
    if status != 0:
        tail = "\n".join(log.read_text().splitlines()[-15:])
        raise BuildError(f"{what} failed with exit status {status} ({log}):\n{tail}")
    return time.monotonic() - start


def place_and_route(root: Path, out: Path, top: str, netlist: str, sdc: str, place: str | None,
                    cells: Views) -> float:
    needed = (SCRIPT, netlist, sdc, TRACKS, f"{cells.lef}/{SITE_LEF}", cells.liberty) + ((place,) if place else ())
    for path in needed:
        if not (root / path).is_file():
            raise BuildError(f"{root / path}: not found")
    settings = {"EK_KIT": str(kit_root()), "EK_LEF": cells.lef, "EK_LIBERTY": cells.liberty,
                "EK_TAP": cells.tap, "EK_TOP": top, "EK_NETLIST": netlist, "EK_SDC": sdc,
                "EK_OUT": str(out), "EK_PLACE": place or ""}
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("figures.txt", "wire_length.txt", "6_final.def", "6_final.odb", "6_final.gds"):
        (out / stale).unlink(missing_ok=True)
    return run([tool("openroad"), "-exit", "-no_init", "-no_splash", SCRIPT], out / "pnr.log",
               PNR_TIMEOUT_S, "OpenROAD", root, echo="pnr:", extra=settings)


def merge_gds(root: Path, out: Path, top: str, masters: list[str], cells: Views) -> float:
    kit = kit_root()
    script = flow_home() / MERGE
    gds = [root / cells.gds.format(cell=cell) for cell in masters]
    lefs = ([kit / TECH_LEF, root / cells.lef / SITE_LEF]
            + [root / cells.lef / f"{cell}.lef" for cell in masters])
    for path in gds + lefs:
        if not path.is_file():
            raise BuildError(f"{path}: not found")
    lyt = klayout_tech(out, lefs)
    command = [tool("klayout"), "-zz",
               "-rd", f"design_name={top}",
               "-rd", f"in_def={out / '6_final.def'}",
               "-rd", f"in_files={' '.join(str(path) for path in gds)}",
               "-rd", "seal_file=",
               "-rd", f"out_file={out / '6_final.gds'}",
               "-rd", f"tech_file={lyt}",
               "-rd", f"layer_map={kit / KIT_MAP}",
               "-r", str(script)]
    seconds = run(command, out / "merge.log", MERGE_TIMEOUT_S, "the GDS merge", root)
    log = (out / "merge.log").read_text()
    errors = [line for line in log.splitlines() if "[ERROR]" in line]
    if errors:
        raise BuildError(f"the GDS merge reported {len(errors)} errors ({out / 'merge.log'}): {errors[0]}")
    if not (out / "6_final.gds").is_file():
        raise BuildError(f"{out / '6_final.gds'}: not written ({out / 'merge.log'})")
    return seconds


def report(top: str, figures: Figures, pnr_s: float, merge_s: float, fillers: tuple[str, ...]) -> str:
    die_w, die_h = figures.die_um
    core_w, core_h = figures.core_um
    core = core_w * core_h
    logic = figures.area([name for name in figures.cells if name not in fillers])
    taps = figures.area(fillers)
    lines = [
        f"block {top}",
        f"die {die_w:.2f} x {die_h:.2f} um = {die_w * die_h:.1f} um2",
        f"core {core_w:.2f} x {core_h:.2f} um = {core:.1f} um2, {figures.rows} rows",
        f"logic cells {logic:.1f} um2, utilisation {100 * logic / core:.1f}%",
        f"taps and fill {taps:.1f} um2, {100 * taps / core:.1f}% of the core",
    ]
    for name, (count, width, _) in sorted(figures.cells.items()):
        lines.append(f"  {name}: {count} x {width:.2f} um")
    lines += [
        f"signal nets {len(figures.wire_um)}, detailed route wire {sum(figures.wire_um.values()):.1f} um",
        f"route violations {figures.route_violations}",
        f"OpenROAD {pnr_s:.1f} s, GDS merge {merge_s:.1f} s",
    ]
    return "\n".join(lines) + "\n"


def build(root: Path, out: Path, top: str, netlist: str, sdc: str, place: str | None,
          config: str = "ember_keep") -> Figures:
    cells = views(config, root)
    flow_home()
    pnr_s = place_and_route(root, out, top, netlist, sdc, place, cells)
    figures = read_figures(out)
    merge_s = merge_gds(root, out, top, sorted(figures.cells), cells)
    text = report(top, figures, pnr_s, merge_s, (cells.tap,))
    (out / "report.txt").write_text(text)
    print(text, end="", flush=True)
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m emberkeep.flow.block",
                                     description="Place and route a block of row cells and merge its GDS.")
    parser.add_argument("--config", default="ember_keep", help="signoff configuration of the cells")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--sdc", default=SDC)
    parser.add_argument("--place", help="a Tcl file that places every instance instead of the placers")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    root = project_root()
    try:
        build(root, (root / args.out).resolve(), args.top, args.netlist, args.sdc, args.place, args.config)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
