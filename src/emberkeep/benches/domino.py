import math
import re
from collections.abc import Callable
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from .. import BuildError
from ..catalogue import configuration
from ..characterise.library import corners as spec_corners
from ..characterise.model import Corner
from ..spice import model_lib, run_deck

PORTS = ("A", "B", "C", "D", "CLK", "X", "VDD", "VSS")
INPUTS = ("A", "B", "C", "D")
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)

# BENCH CONDITIONS
LOAD_F = 23.4e-15
SLEW_S = 96.6e-12            # 20 to 80%
PERIOD_S = 10e-9             # 100 MHz
CLK_RISE_S = 1e-9            # first evaluation, 50% point
INPUT_DELAY_S = 1e-9         # rising input after CLK rises
PULSE_WIDTH_S = 50e-12       # at half amplitude
PULSE_EDGE_S = 10e-12
DC_HOLD_S = 10e-9
HOLD_S = 1e-6
STANDBY_CYCLES = 20
MAX_STEP_S = 5e-12

# SPEC
DYN_FLOOR = 0.90             # share of VDD that DYN must hold
DC_NOISE_MIN_V = 0.30
UNG_MIN_V = 0.6
HOLD_MIN_PCT = 90.0
DC_STEPS = 8
UNG_STEPS = 12
RAIL = 0.999                 # share of VDD at which an output pulse counts as full swing


@cache
def corners() -> dict[str, Corner]:
    """The corners of the locked specification, by name."""
    return {corner.name: corner for corner in spec_corners(configuration("ember_keep"))}


def ramp_s(slew_s: float = SLEW_S) -> float:
    """0 to 100% time of a straight ramp whose 20-80% time is `slew_s`."""
    return slew_s / 0.6


# SCHEMATIC
@dataclass(frozen=True)
class Device:
    name: str                          # MNA, whether the line reads MNA or XMNA
    element: str                       # the line's own first word
    nets: tuple[str, str, str, str]    # drain gate source bulk
    model: str
    params: dict[str, str]

    def microns(self, key: str) -> float:
        text = self.params.get(key)
        if text is None:
            raise BuildError(f"device {self.name} has no {key}")
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([unm]?)", text.strip(), re.I)
        if not match:
            raise BuildError(f"device {self.name}: {key}={text} is not a length")
        scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match.group(2).lower()]
        return float(match.group(1)) * scale

    def line(self, drain: str | None = None) -> str:
        element = self.element if self.element[0] in "Xx" else "X" + self.element
        nets = (drain or self.nets[0], *self.nets[1:])
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{element} {' '.join(nets)} {self.model} {params}"


@dataclass
class Schematic:
    path: Path
    name: str
    ports: list[str]
    devices: dict[str, Device]
    lines: list[str]                   # body between .SUBCKT and .ENDS, continuations joined

    def device(self, name: str) -> Device:
        if name not in self.devices:
            raise BuildError(f"{self.name}: {self.path.name} has no device {name}")
        return self.devices[name]


def joined_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def device_name(element: str) -> str:
    name = element.upper()
    return name[1:] if name.startswith("XM") else name


def kit_device(line: str, where: str) -> Device | None:
    """The kit transistor on an M or X line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "MmXx":
        return None
    positional = [word for word in words if "=" not in word]
    if not any(KIT_DEVICE.match(word) for word in positional[1:]):
        return None
    if len(positional) != 6 or not KIT_DEVICE.match(positional[5]):
        raise BuildError(f"{where}: a device line needs a name, four nets and a kit model: {line.strip()}")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not key or not equals or not value:
            raise BuildError(f"{where}: {word} is not a parameter")
        params[key.lower()] = value
    return Device(device_name(words[0]), words[0], tuple(net.upper() for net in positional[1:5]),
                  positional[5], params)


def read_schematic(path: Path) -> Schematic:
    """The one .SUBCKT of a CDL or ngspice netlist, with its kit transistors."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BuildError(f"netlist {path} not found") from None
    except UnicodeDecodeError:
        raise BuildError(f"netlist {path} is not text") from None

    lines = joined_lines(text)
    first = lambda line: line.split()[0].lower() if line.split() else ""
    heads = [index for index, (_, line) in enumerate(lines) if first(line) == ".subckt"]
    if len(heads) != 1:
        raise BuildError(f"{path.name}: holds {len(heads)} .SUBCKT lines, not one")
    start = heads[0]
    ends = [index for index, (_, line) in enumerate(lines) if index > start and first(line) == ".ends"]
    if not ends:
        raise BuildError(f"{path.name}: .SUBCKT has no .ENDS")
    words = lines[start][1].split()
    if len(words) < 2:
        raise BuildError(f"{path.name}: .SUBCKT line has no cell name")
    ports = [word.upper() for word in words[2:] if "=" not in word]

    body = []
    devices: dict[str, Device] = {}
    for number, line in lines[start + 1:ends[0]]:
        if not line.split() or line.split()[0].upper() == "*.PININFO":
            continue
        body.append(line)
        device = kit_device(line, f"{path.name} line {number}")
        if device is None:
            continue
        if device.name in devices:
            raise BuildError(f"{path.name} line {number}: device {device.name} appears twice")
        devices[device.name] = device
    if not devices:
        raise BuildError(f"{path.name}: .SUBCKT {words[1]} holds no kit transistor")
    return Schematic(path, words[1], ports, devices, body)


def check_ports(schematic: Schematic) -> None:
    missing = [port for port in PORTS if port not in schematic.ports]
    if missing:
        raise BuildError(f"{schematic.name}: {schematic.path.name} has no port {', '.join(missing)}")


def subckt_text(schematic: Schematic, probes: tuple[str, ...] = ()) -> str:
    """The schematic as an ngspice subckt: kit transistors become X lines, a 0 V source sits in each probed drain."""
    for name in probes:
        schematic.device(name)
    out = [f"* {schematic.name} from {schematic.path.name}, written by emberkeep.benches.domino",
           f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for line in schematic.lines:
        device = schematic.devices.get(device_name(line.split()[0]))
        if device is None or device.element != line.split()[0]:
            out.append(line)
        elif device.name in probes:
            drain = f"{device.nets[0]}_{device.name}"
            out.append(f"VPROBE_{device.name} {device.nets[0]} {drain} 0")
            out.append(device.line(drain))
        else:
            out.append(device.line())
    out.append(".ends")
    return "\n".join(out) + "\n"


def write_variant(source: Path, target: Path, sizes: dict[str, dict[str, str]] | None = None,
                  nets: dict[str, tuple[str, str, str, str]] | None = None, title: str = "") -> Path:
    """A copy of a CDL in the build tree with some devices resized or rewired."""
    schematic = read_schematic(source)
    sizes, nets = sizes or {}, nets or {}
    for name in [*sizes, *nets]:
        schematic.device(name)
    lines = Path(source).read_text().splitlines()
    out = []
    for line in lines:
        words = line.split()
        name = words[0].upper() if words else ""
        if name in sizes or name in nets:
            device = schematic.devices[name]
            params = {**device.params, **sizes.get(name, {})}
            wiring = nets.get(name, device.nets)
            line = f"{device.element} {' '.join(wiring)} {device.model} " + " ".join(
                f"{key}={value}" for key, value in params.items())
        out.append(line)
    if title:
        out[0] = f"* {title}"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")
    return target


def keeper_ratio(schematic: Schematic) -> float:
    """K = Wkeep / Weval, with Weval the width of one leg."""
    return schematic.device("MKEEP").microns("w") / schematic.device("MNA").microns("w")


# DECKS
def pwl(vdd: float, initial: float, edges: list[tuple[float, float]], ramp: float) -> str:
    """Straight ramps placed by their 50% times; levels are shares of VDD."""
    points = [(0.0, initial)]
    level = initial
    for at, target in edges:
        start = at - ramp / 2
        if start <= points[-1][0]:
            raise BuildError(f"input edges at {at:.4g} s overlap the edge before")
        points += [(start, level), (at + ramp / 2, target)]
        level = target
    return "PWL(" + " ".join(f"{time:.6g} {value * vdd:.6g}" for time, value in points) + ")"


@dataclass
class Bench:
    """A schematic on the bench: supplies, a source on each input and the load on X."""

    netlist: Path
    corner: Corner
    probes: tuple[str, ...] = ()
    load_f: float = LOAD_F

    def __post_init__(self):
        self.schematic = read_schematic(self.netlist)
        check_ports(self.schematic)

    def deck(self, folder: Path, title: str, sources: dict[str, str], stop_s: float, measures: list[str],
             max_step_s: float = MAX_STEP_S) -> str:
        """The deck of one run in `folder`, with the subckt written beside it."""
        folder.mkdir(parents=True, exist_ok=True)
        include = folder / f"{self.schematic.name}.sp"
        include.write_text(subckt_text(self.schematic, self.probes))
        corner = self.corner
        lines = [
            f"* {title}",
            f".lib {model_lib()} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f".include {include.name}",
            "",
            "* SUPPLIES",
            f"VVDD vdd 0 {corner.vdd:g}",
            "VVSS vss 0 0",
            "",
            "* SOURCES",
        ]
        for pin in ("A", "B", "C", "D", "CLK"):
            lines.append(f"V{pin} {pin.lower()} 0 {sources.get(pin, '0')}")
        lines += ["", f"XDUT {' '.join(port.lower() for port in self.schematic.ports)} {self.schematic.name}",
                  f"CLOAD x 0 {self.load_f:.6g}", "",
                  ".control", "set num_threads=1",
                  f"tran {min(1e-12, max_step_s):.6g} {stop_s:.6g} 0 {max_step_s:.6g}",
                  *measures, ".endc", ".end", ""]
        return "\n".join(lines)

    def clock(self, rises: list[float], falls: list[float]) -> str:
        edges = sorted([(time, 1.0) for time in rises] + [(time, 0.0) for time in falls])
        return pwl(self.corner.vdd, 0.0, edges, ramp_s())


def figure(values: dict[str, float], key: str, where: str) -> float:
    if key not in values:
        raise BuildError(f"{where}: ngspice gave no {key}")
    value = values[key]
    if not math.isfinite(value):
        raise BuildError(f"{where}: {key} is {value}")
    return value


def simulate(deck: str, run_dir: Path, name: str, progress=None) -> dict[str, float]:
    values = run_deck(deck, run_dir, name)
    if progress is not None:
        progress.tick()
    return values


# EVALUATION
@dataclass(frozen=True)
class Evaluation:
    """One evaluation with A rising, then a precharge with A still high. Volts, seconds, coulombs, amperes."""

    tphh: float
    tpll_held: float               # CLK falling to X falling with A held high
    foot_peak: float
    foot_mid: float
    dyn_mid: float
    x_mid: float
    precharge_foot: float          # gate of N2, mid precharge
    precharge_x: float             # gate of N3, mid precharge
    precharge_dyn: float
    stack_charge: float | None     # through N2 during the evaluation
    precharge_stack_peak: float | None   # largest N2 current from CLK falling to mid precharge
    precharge_stack_charge: float | None

    def n2_on_n3_off(self, vdd: float) -> bool:
        return self.precharge_foot > vdd / 2 and self.precharge_x < vdd / 2


def evaluate(netlist: Path, corner: Corner, run_dir: Path, stack: str | None = None,
             progress=None) -> Evaluation:
    """tpHH, V(FOOT) and the stack's current over one evaluation and the precharge after it."""
    probes = (stack,) if stack else ()
    bench = Bench(netlist, corner, probes)
    vdd, ramp = corner.vdd, ramp_s()
    clk_fall = CLK_RISE_S + PERIOD_S / 2
    input_rise = CLK_RISE_S + INPUT_DELAY_S
    mid_evaluation = (CLK_RISE_S + clk_fall) / 2
    mid_precharge = clk_fall + PERIOD_S / 4
    stop = mid_precharge + 0.5e-9
    sources = {"CLK": bench.clock([CLK_RISE_S], [clk_fall]), "A": pwl(vdd, 0.0, [(input_rise, 1.0)], ramp)}
    half = vdd / 2
    window = f"from={CLK_RISE_S + ramp / 2:.6g} to={clk_fall - ramp / 2:.6g}"
    measures = [
        f"meas tran tphh trig v(a) val={half:.6g} td={input_rise - ramp:.6g} rise=1 "
        f"targ v(x) val={half:.6g} td={input_rise - ramp:.6g} rise=1",
        f"meas tran tpll_held trig v(clk) val={half:.6g} td={clk_fall - ramp:.6g} fall=1 "
        f"targ v(x) val={half:.6g} td={clk_fall - ramp:.6g} fall=1",
        f"meas tran foot_peak max v(xdut.foot) {window}",
        f"meas tran foot_mid find v(xdut.foot) at={mid_evaluation:.6g}",
        f"meas tran dyn_mid find v(xdut.dyn) at={mid_evaluation:.6g}",
        f"meas tran x_mid find v(x) at={mid_evaluation:.6g}",
        f"meas tran pre_foot find v(xdut.foot) at={mid_precharge:.6g}",
        f"meas tran pre_x find v(x) at={mid_precharge:.6g}",
        f"meas tran pre_dyn find v(xdut.dyn) at={mid_precharge:.6g}",
    ]
    if stack:
        current = f"i(v.xdut.vprobe_{stack.lower()})"
        measures += [
            f"meas tran stack_charge integ {current} from={CLK_RISE_S:.6g} to={clk_fall:.6g}",
            f"meas tran pre_stack_peak max {current} from={clk_fall - ramp / 2:.6g} to={mid_precharge:.6g}",
            f"meas tran pre_stack_charge integ {current} from={clk_fall - ramp / 2:.6g} to={mid_precharge:.6g}",
        ]
    name = f"evaluate_{corner.name}"
    title = f"{bench.schematic.name} evaluation with A rising at {corner.name}"
    deck = bench.deck(run_dir, title, sources, stop, measures)
    values = simulate(deck, run_dir, name, progress)
    get = lambda key: figure(values, key, f"{bench.schematic.name} {name}")
    x_mid = get("x_mid")
    if x_mid < half:
        raise BuildError(f"{bench.schematic.name} {name}: X is {x_mid:.3f} V mid evaluation with A high")
    return Evaluation(
        tphh=get("tphh"), tpll_held=get("tpll_held"), foot_peak=get("foot_peak"), foot_mid=get("foot_mid"),
        dyn_mid=get("dyn_mid"), x_mid=x_mid,
        precharge_foot=get("pre_foot"), precharge_x=get("pre_x"), precharge_dyn=get("pre_dyn"),
        stack_charge=get("stack_charge") if stack else None,
        precharge_stack_peak=get("pre_stack_peak") if stack else None,
        precharge_stack_charge=get("pre_stack_charge") if stack else None,
    )


# POWER
WINDOW_START = 0.15          # share of a period into the first precharge, where CLK is steady low
TOGGLE_AT = 0.3              # share of a period into each precharge where A changes


def clock_cycles(cycles: int) -> tuple[list[float], list[float]]:
    """Each cycle is a precharge half, then an evaluation half ending on the falling edge."""
    rises = [(index + 0.5) * PERIOD_S for index in range(cycles)]
    falls = [(index + 1) * PERIOD_S for index in range(cycles)]
    return rises, falls


def supply_run(netlist: Path, corner: Corner, run_dir: Path, toggling: bool, cycles: int,
               progress=None) -> dict[str, float]:
    if cycles < 1:
        raise BuildError(f"power needs at least one clock cycle, not {cycles}")
    bench = Bench(netlist, corner)
    start = WINDOW_START * PERIOD_S
    stop = start + cycles * PERIOD_S
    sources = {"CLK": bench.clock(*clock_cycles(cycles))}
    kind = "average" if toggling else "standby"
    if toggling:
        edges = [((index + TOGGLE_AT) * PERIOD_S, float((index + 1) % 2)) for index in range(cycles)]
        sources["A"] = pwl(corner.vdd, 0.0, edges, ramp_s())
    measures = [f"meas tran supply_mean avg i(VVDD) from={start:.6g} to={stop:.6g}",
                f"meas tran foot_low min v(xdut.foot) from={start:.6g} to={stop:.6g}"]
    name = f"{kind}_{corner.name}"
    deck = bench.deck(run_dir, f"{bench.schematic.name} {kind} power over {cycles} cycles at {corner.name}",
                      sources, stop, measures, max_step_s=20e-12)
    values = simulate(deck, run_dir, name, progress)
    where = f"{bench.schematic.name} {name}"
    return {"power": -figure(values, "supply_mean", where) * corner.vdd, "foot_low": figure(values, "foot_low", where)}


@dataclass(frozen=True)
class Standby:
    power: float                 # W drawn from VDD
    foot_low: float              # least V(FOOT), reached as CLK falls


def standby_power(netlist: Path, corner: Corner, run_dir: Path, cycles: int = STANDBY_CYCLES,
                  progress=None) -> Standby:
    """Mean power drawn from VDD over whole 100 MHz cycles with every input low.

    The window opens and closes while CLK is low, so it holds every edge of
    each cycle.
    """
    values = supply_run(netlist, corner, run_dir, False, cycles, progress)
    return Standby(values["power"], values["foot_low"])


def average_power(netlist: Path, corner: Corner, run_dir: Path, cycles: int = STANDBY_CYCLES,
                  progress=None) -> float:
    """Mean power drawn from VDD over whole 100 MHz cycles while A changes in every precharge, in W."""
    return supply_run(netlist, corner, run_dir, True, cycles, progress)["power"]


def leakage(netlist: Path, corner: Corner, run_dir: Path, progress=None) -> tuple[float, float]:
    """Power drawn from VDD with every input low and CLK held low, then held high, in W."""
    bench = Bench(netlist, corner)
    rise, stop = 50e-9, 100e-9
    measures = [f"meas tran precharge_mean avg i(VVDD) from=30n to={rise - ramp_s():.6g}",
                f"meas tran evaluation_mean avg i(VVDD) from=80n to={stop:.6g}"]
    name = f"leakage_{corner.name}"
    deck = bench.deck(run_dir, f"{bench.schematic.name} leakage with CLK held at {corner.name}",
                      {"CLK": bench.clock([rise], [])}, stop, measures, max_step_s=0.5e-9)
    values = simulate(deck, run_dir, name, progress)
    where = f"{bench.schematic.name} {name}"
    return (-figure(values, "precharge_mean", where) * corner.vdd,
            -figure(values, "evaluation_mean", where) * corner.vdd)


# SEARCHES
@dataclass(frozen=True)
class Search:
    """A figure from a bisection. `bracket` is (passing, failing); `bound` marks a figure that is a bound."""

    value: float
    bracket: tuple[float, float]
    runs: int
    bound: bool = False


def bisect(fails: Callable[[float], bool], passing: float, failing: float, steps: int) -> tuple[float, float]:
    """Halve a bracket `steps` times; the ends are taken as checked."""
    if steps < 0:
        raise BuildError(f"a bisection needs a step count of at least 0, not {steps}")
    for _ in range(steps):
        middle = (passing + failing) / 2
        if fails(middle):
            failing = middle
        else:
            passing = middle
    return passing, failing


def dc_noise(netlist: Path, corner: Corner, run_dir: Path, steps: int = DC_STEPS, progress=None) -> Search:
    """Highest DC level on all inputs for which DYN stays above 90% of VDD through a 10 ns evaluation."""
    bench = Bench(netlist, corner)
    vdd = corner.vdd
    floor = DYN_FLOOR * vdd
    runs = []

    def lowest_dyn(level: float) -> float:
        source = f"{level:.6g}"
        sources = {pin: source for pin in INPUTS} | {"CLK": bench.clock([CLK_RISE_S], [])}
        stop = CLK_RISE_S + DC_HOLD_S
        name = f"dc_{len(runs):02d}"
        title = f"{bench.schematic.name} DC noise, inputs at {level:.4f} V at {corner.name}"
        measure = f"meas tran dyn_low min v(xdut.dyn) from={CLK_RISE_S:.6g} to={stop:.6g}"
        deck = bench.deck(run_dir / name, title, sources, stop, [measure], max_step_s=20e-12)
        runs.append(level)
        values = simulate(deck, run_dir / name, name, progress)
        return figure(values, "dyn_low", f"{bench.schematic.name} {name}")

    fails = lambda level: lowest_dyn(level) < floor
    if fails(0.0):
        raise BuildError(f"{bench.schematic.name} at {corner.name}: DYN falls below {DYN_FLOOR:.0%} of VDD "
                         "with every input at 0 V, so the DC noise search has no passing end")
    if not fails(vdd):
        raise BuildError(f"{bench.schematic.name} at {corner.name}: DYN holds with every input at VDD, "
                         "so the gate does not evaluate and the DC noise search has no failing end")
    passing, failing = bisect(fails, 0.0, vdd, steps)
    return Search(passing, (passing, failing), len(runs))


def unity_noise_gain(netlist: Path, corner: Corner, run_dir: Path, steps: int = UNG_STEPS, progress=None) -> Search:
    """Amplitude of a 50 ps pulse on all inputs at which the output pulse is as large; VDD if full swing falls short."""
    bench = Bench(netlist, corner)
    vdd = corner.vdd
    start = CLK_RISE_S + INPUT_DELAY_S
    stop = start + 2e-9
    runs = []

    def output(amplitude: float) -> float:
        edges = [start, start + PULSE_EDGE_S, start + PULSE_WIDTH_S, start + PULSE_WIDTH_S + PULSE_EDGE_S]
        pulse = (f"PWL(0 0 {edges[0]:.6g} 0 {edges[1]:.6g} {amplitude:.6g} {edges[2]:.6g} {amplitude:.6g} "
                 f"{edges[3]:.6g} 0)")
        sources = {pin: pulse for pin in INPUTS} | {"CLK": bench.clock([CLK_RISE_S], [])}
        name = f"ung_{len(runs):02d}"
        title = f"{bench.schematic.name} noise pulse of {amplitude:.4f} V at {corner.name}"
        measures = [f"meas tran x_base find v(x) at={start:.6g}",
                    f"meas tran x_peak max v(x) from={start:.6g} to={stop:.6g}"]
        deck = bench.deck(run_dir / name, title, sources, stop, measures, max_step_s=2e-12)
        runs.append(amplitude)
        values = simulate(deck, run_dir / name, name, progress)
        where = f"{bench.schematic.name} {name}"
        return figure(values, "x_peak", where) - figure(values, "x_base", where)

    # An output approaches its rail but never passes it, so an output that
    # reaches the rail counts as a crossing whatever the pulse amplitude.
    def crosses(amplitude: float) -> bool:
        reached = output(amplitude)
        return reached >= amplitude or reached >= RAIL * vdd
    if not crosses(vdd):
        return Search(vdd, (vdd, vdd), len(runs), bound=True)
    below, crossing = bisect(crosses, 0.0, vdd, steps)
    return Search(crossing, (below, crossing), len(runs))


# KEEPER HOLD
def read_waveform(path: Path) -> list[tuple[float, float]]:
    """Time and value pairs from an ngspice wrdata file of one vector."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BuildError(f"waveform {path} not found") from None
    samples = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BuildError(f"{Path(path).name} line {number}: not a time and a value: {line.strip()}") from None
        if len(numbers) != 2 or not all(math.isfinite(value) for value in numbers):
            raise BuildError(f"{Path(path).name} line {number}: not a time and a value: {line.strip()}")
        samples.append((numbers[0], numbers[1]))
    if not samples:
        raise BuildError(f"waveform {Path(path).name} is empty")
    return samples


def lowest(samples: list[tuple[float, float]], start: float, stop: float) -> tuple[float, float]:
    """The least value and its time within [start, stop]; the samples must cover the window."""
    inside = [(value, time) for time, value in samples if start <= time <= stop]
    if not inside:
        raise BuildError(f"no sample lies between {start:.4g} and {stop:.4g} s")
    times = [time for time, _ in samples]
    if min(times) > start or max(times) < stop * (1 - 1e-9):
        raise BuildError(f"the samples cover {min(times):.4g} to {max(times):.4g} s, not {start:.4g} to {stop:.4g} s")
    value, time = min(inside)
    return value, time


def keeper_hold(netlist: Path, corner: Corner, run_dir: Path, progress=None) -> float:
    """Lowest DYN over a 1 us evaluation with every input low, in % of VDD."""
    bench = Bench(netlist, corner)
    stop = CLK_RISE_S + HOLD_S
    name = f"hold_{corner.name}"
    data = run_dir / f"{name}_dyn.txt"
    data.unlink(missing_ok=True)
    deck = bench.deck(run_dir, f"{bench.schematic.name} keeper hold over 1 us at {corner.name}",
                      {"CLK": bench.clock([CLK_RISE_S], [])}, stop,
                      [f"wrdata {data.name} v(xdut.dyn)"], max_step_s=0.5e-9)
    simulate(deck, run_dir, name, progress)
    value, _ = lowest(read_waveform(data), CLK_RISE_S, stop)
    return 100 * value / corner.vdd


# SPEC ROWS
def meets(dc_v: float, ung_v: float, hold_pct: float) -> dict[str, bool]:
    return {"dc_noise": dc_v >= DC_NOISE_MIN_V, "ung": ung_v >= UNG_MIN_V, "hold": hold_pct >= HOLD_MIN_PCT}
