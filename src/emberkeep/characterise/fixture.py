import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import BuildError
from ..spice import model_lib
from .model import Corner

SUPPLIES = ("VDD", "VSS")
MARKS = 200                 # breakpoints a step window may hold
WINDOWS = ("drive", "edge")


@dataclass(frozen=True)
class Edge:
    """One input transition: the ramp starts at time `at` and takes `ramp` (0 to 100%), both SPICE expressions."""

    at: str
    level: int
    ramp: str = "ramp"


@dataclass
class Fixture:
    """A cell in its test circuit: a source on every input, a load on every output.

    Inputs hold `initial` and then follow their edges. Times and values are
    SPICE expressions over `parameters`, which each run may change.
    """

    cell: str
    netlist: Path
    corner: Corner
    initial: dict[str, int]
    edges: dict[str, list[Edge]] = field(default_factory=dict)
    loads: dict[str, str] = field(default_factory=dict)
    parameters: dict[str, float] = field(default_factory=dict)
    static: bool = False   # inputs as DC levels {level_PIN}, for leakage
    nodesets: dict[str, str] = field(default_factory=dict)   # net inside the cell to its starting level
    held: dict[str, str] = field(default_factory=dict)       # net inside the cell held at a level for the operating point
    windowed: bool = False   # breakpoint sources for sweep.run_point's step windows

    def deck(self, title: str) -> str:
        ports = subckt_ports(self.netlist, self.cell)
        pins = {port.upper() for port in ports}
        for pin in [*self.initial, *self.edges, *self.loads]:
            if pin.upper() not in pins:
                raise BuildError(f"{self.cell}: {self.netlist.name} has no port {pin}")
        undriven = pins - set(SUPPLIES) - {pin.upper() for pin in self.initial} - {pin.upper() for pin in self.loads}
        if undriven:
            raise BuildError(f"{self.cell}: ports {', '.join(sorted(undriven))} have neither a source nor a load")
        missing = [supply for supply in SUPPLIES if supply not in pins]
        if missing:
            raise BuildError(f"{self.cell}: {self.netlist.name} has no {' or '.join(missing)} port")

        lines = [
            f"* {title}",
            f".lib {model_lib()} mos_{self.corner.process}",
            f".temp {self.corner.temp:g}",
            f".include {self.netlist.resolve()}",
            f".param vdd={self.corner.vdd:g}",
        ]
        for key, value in self.parameters.items():
            lines.append(f".param {key}={value:.6g}")
        if "slew" in self.parameters:
            lines.append(".param ramp={slew/0.6}")   # the table slew runs 20 to 80%
        if self.windowed:
            for name in WINDOWS:
                lines.append(f".param {name}_start=0 {name}_spacing=1e-12 {name}_count=0")

        lines += ["", "* SUPPLIES", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0", "", "* INPUTS"]
        for pin, level in self.initial.items():
            if self.static:
                lines.append(f"V{pin} {pin} 0 {{level_{pin.lower()}}}")
            else:
                lines.append(f"V{pin} {pin} 0 {pwl(level, self.edges.get(pin, []))}")
        lines += ["", "* LOADS"]
        for pin, load in self.loads.items():
            lines.append(f"CLOAD{pin} {pin} 0 {{{load}}}")
        if self.windowed:
            lines += ["", "* STEP WINDOWS", *window_sources()]
        lines += ["", f"XDUT {' '.join(port.upper() for port in ports)} {self.cell}"]
        if self.nodesets:
            lines += ["", "* OPERATING POINT GUESS"]
            lines += [f".nodeset v(XDUT.{net})={{{level}}}" for net, level in self.nodesets.items()]
        if self.held:
            lines += ["", "* HELD FOR THE OPERATING POINT"]
            lines += [f".ic v(XDUT.{net})={{{level}}}" for net, level in self.held.items()]
        lines += ["", ".control", "set num_threads=1", ".endc", ".end", ""]
        return "\n".join(lines)


def window_sources(names: tuple[str, ...] = WINDOWS) -> list[str]:
    """One source of breakpoints per window; breakpoints past the window's count are parked a second apart."""
    lines = []
    for name in names:
        corners = " ".join(f"{{{name}_start+min({k},{name}_count)*{name}_spacing+max({k}-{name}_count,0)}} {k % 2}"
                           for k in range(1, MARKS + 1))
        lines += [f"VMARK{name.upper()} MARK{name.upper()} 0 PWL(0 0 {corners})",
                  f"RMARK{name.upper()} MARK{name.upper()} 0 1e6"]
    return lines


def pwl(initial: int, edges: list[Edge]) -> str:
    points = [f"0 {{{initial}*vdd}}"]
    level = initial
    for edge in edges:
        if edge.level not in (0, 1):
            raise BuildError(f"an input edge goes to {edge.level}, not 0 or 1")
        points.append(f"{{{edge.at}}} {{{level}*vdd}}")
        points.append(f"{{{edge.at}+{edge.ramp}}} {{{edge.level}*vdd}}")
        level = edge.level
    return f"PWL({' '.join(points)})"


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Ports of `.subckt cell` in the order of its line, continuation lines included."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BuildError(f"{cell}: netlist {path} not found") from None
    except UnicodeDecodeError:
        raise BuildError(f"{cell}: netlist {path} is not text") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not any(re.match(r"\.ends\b", rest.strip(), re.I) for rest in lines[index + 1:]):
                raise BuildError(f"{cell}: {Path(path).name} has no .ends after .subckt {cell}")
            return ports
    raise BuildError(f"{cell}: {Path(path).name} holds no .subckt {cell}")
