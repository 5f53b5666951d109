from dataclasses import dataclass, field

# LIBERTY UNITS
# time ns, capacitance pF, energy pJ (pF x V^2), leakage pW, voltage V, temperature C, area um2

# THRESHOLDS
DELAY_PCT = 50.0
SLEW_LOWER_PCT = 20.0
SLEW_UPPER_PCT = 80.0

# GRIDS
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS_NS = (0.0186, 0.3294, 2.5074)


@dataclass(frozen=True)
class Corner:
    name: str       # tt, ss
    process: str    # section mos_<process> of cornerMOSlv.lib
    vdd: float
    temp: float

    @property
    def tag(self) -> str:
        """tt_1p20V_25C: the corner as the kit's Liberty file names give it."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{volts}V_{temp}C"

    @property
    def library(self) -> str:
        return f"ember_keep_{self.tag}"


@dataclass
class Table:
    """index_1 runs down the rows, index_2 along them; a one-axis table has no index_2."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    values: tuple[tuple[float, ...], ...]


@dataclass
class TimingArc:
    related_pin: str
    timing_type: str                  # combinational, rising_edge, clear, setup_rising, hold_rising, ...
    timing_sense: str | None = None   # positive_unate, negative_unate, non_unate
    when: str | None = None           # Liberty expression
    tables: dict[str, Table] = field(default_factory=dict)
    # tables: cell_rise cell_fall rise_transition fall_transition (index_1 slew, index_2 load),
    # rise_constraint fall_constraint (index_1 constrained pin's slew, index_2 related pin's slew)


@dataclass
class PowerArc:
    related_pin: str | None
    when: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)   # rise_power fall_power, pJ per transition


@dataclass
class Pin:
    name: str
    direction: str                    # input, output
    function: str | None = None       # Liberty expression, outputs only
    clock: bool = False
    capacitance: float | None = None  # pF, mean of rise and fall
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[TimingArc] = field(default_factory=list)
    power: list[PowerArc] = field(default_factory=list)


@dataclass
class Leakage:
    when: str | None                  # Liberty expression of the input state
    value: float                      # pW


@dataclass
class Sequential:
    """The ff or latch group: ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }."""

    kind: str                         # ff, latch
    states: tuple[str, str]           # IQ, IQN
    attributes: dict[str, str] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float                       # um2
    pins: list[Pin] = field(default_factory=list)
    leakage: list[Leakage] = field(default_factory=list)
    cell_leakage_power: float = 0.0   # pW, mean over the leakage states
    sequential: Sequential | None = None
    flags: dict[str, bool] = field(default_factory=dict)   # dont_touch, dont_use, is_filler_cell


@dataclass
class Library:
    corner: Corner
    cells: list[Cell]
    prefix: str = "ember_keep"

    @property
    def name(self) -> str:
        return f"{self.prefix}_{self.corner.tag}"
