import math
import re

from .. import BuildError
from .function import NAME, expression
from .model import (DELAY_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT, SLEWS_NS, Cell, Leakage, Library, Pin,
                    PowerArc, Sequential, Table, TimingArc)

GENERATOR = "src/emberkeep/characterise/liberty.py"
INDENT = "  "

# TABLE KINDS
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
NON_NEGATIVE_TABLES = DELAY_TABLES

# TEMPLATE VARIABLES
VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "power": ("input_transition_time", "total_output_net_capacitance"),
}

# ACCEPTED WORDS
DIRECTIONS = ("input", "output")
FLAGS = ("dont_touch", "dont_use", "is_filler_cell")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = (
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_enable", "three_state_disable",
    "rising_edge", "falling_edge", "preset", "clear",
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
    "min_pulse_width", "minimum_period",
)
SEQUENTIAL_NEEDS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
SEQUENTIAL_ATTRIBUTES = {
    "ff": ("clocked_on", "clocked_on_also", "next_state", "clear", "preset",
           "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "enable_also", "data_in", "clear", "preset",
              "clear_preset_var1", "clear_preset_var2"),
}
CLEAR_PRESET_STATES = ("L", "H", "N", "T", "X")


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values) -> str:
    return ", ".join(number(value) for value in values)


def table_kind(name: str) -> str:
    if name in DELAY_TABLES:
        return "delay"
    if name in CONSTRAINT_TABLES:
        return "constraint"
    return "power"


def template_name(kind: str, table: Table) -> str:
    if table.index_2 is None:
        return f"{kind}_{len(table.index_1)}"
    return f"{kind}_{len(table.index_1)}x{len(table.index_2)}"


# CHECKS
def require_finite(where: str, what: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BuildError(f"{where}: {what} {value!r} is not a number")
    if not math.isfinite(value):
        raise BuildError(f"{where}: {what} is {value}, not a finite number")


def require_non_negative(where: str, what: str, value) -> None:
    require_finite(where, what, value)
    if value < 0:
        raise BuildError(f"{where}: {what} {value} is negative")


def require_text(where: str, what: str, text) -> None:
    if not isinstance(text, str) or not text.strip() or re.search(r'["\\\n]', text):
        raise BuildError(f"{where}: {what} {text!r} is empty or holds a quote, backslash or line break")


def require_names(where: str, what: str, text, known: set[str]) -> None:
    require_text(where, what, text)
    unknown = [name for name in expression(text, f"{where}: {what}").names() if name not in known]
    if unknown:
        raise BuildError(f"{where}: {what} {text!r} names {', '.join(unknown)}, not a pin of the cell")


def check_index(where: str, name: str, index) -> None:
    if not isinstance(index, (tuple, list)) or not index:
        raise BuildError(f"{where}: {name} is empty or not a sequence")
    for value in index:
        require_non_negative(where, name, value)
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise BuildError(f"{where}: {name} ({numbers(index)}) does not rise strictly")


def check_table(where: str, name: str, table: Table) -> None:
    if not isinstance(table, Table):
        raise BuildError(f"{where}: {name} is a {type(table).__name__}, not a Table")
    check_index(where, f"{name} index_1", table.index_1)
    if table.index_2 is not None:
        check_index(where, f"{name} index_2", table.index_2)
    if name in DELAY_TABLES and table.index_2 is None:
        raise BuildError(f"{where}: {name} needs both axes, input slew and load")

    # One-axis tables hold one value per row, since index_1 runs down the rows.
    columns = 1 if table.index_2 is None else len(table.index_2)
    rows = table.values
    if not isinstance(rows, (tuple, list)) or len(rows) != len(table.index_1):
        count = len(rows) if isinstance(rows, (tuple, list)) else rows
        raise BuildError(f"{where}: {name} row count {count} differs from the {len(table.index_1)} points of index_1")
    for row_number, row in enumerate(rows):
        if not isinstance(row, (tuple, list)) or len(row) != columns:
            raise BuildError(f"{where}: {name} row {row_number} is {row!r}, not {columns} values")
        for value in row:
            if name in NON_NEGATIVE_TABLES:
                require_non_negative(where, f"{name} value", value)
            else:
                require_finite(where, f"{name} value", value)


def check_timing(where: str, arc: TimingArc, pins: set[str]) -> None:
    if not isinstance(arc, TimingArc):
        raise BuildError(f"{where}: timing entry is a {type(arc).__name__}, not a TimingArc")
    if arc.related_pin not in pins:
        raise BuildError(f"{where}: timing arc from {arc.related_pin!r}, which is not a pin of the cell")
    where = f"{where} timing from {arc.related_pin}"
    if arc.timing_type not in TIMING_TYPES:
        raise BuildError(f"{where}: unknown timing_type {arc.timing_type!r}")
    if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
        raise BuildError(f"{where}: unknown timing_sense {arc.timing_sense!r}")
    if arc.when is not None:
        require_names(where, "when", arc.when, pins)
    if not arc.tables:
        raise BuildError(f"{where}: the arc has no tables")
    for name, table in arc.tables.items():
        if name not in DELAY_TABLES + CONSTRAINT_TABLES:
            raise BuildError(f"{where}: {name!r} is not a timing table")
        check_table(where, name, table)


def check_power(where: str, arc: PowerArc, pins: set[str]) -> None:
    if not isinstance(arc, PowerArc):
        raise BuildError(f"{where}: power entry is a {type(arc).__name__}, not a PowerArc")
    if arc.related_pin is not None and arc.related_pin not in pins:
        raise BuildError(f"{where}: internal power from {arc.related_pin!r}, which is not a pin of the cell")
    where = f"{where} internal power" + (f" from {arc.related_pin}" if arc.related_pin else "")
    if arc.when is not None:
        require_names(where, "when", arc.when, pins)
    if not arc.tables:
        raise BuildError(f"{where}: the arc has no tables")
    for name, table in arc.tables.items():
        if name not in POWER_TABLES:
            raise BuildError(f"{where}: {name!r} is not a power table")
        check_table(where, name, table)


def check_pin(cell: Cell, pin: Pin, pins: set[str], states: set[str]) -> None:
    where = f"{cell.name} pin {pin.name}"
    if pin.direction not in DIRECTIONS:
        raise BuildError(f"{where}: direction {pin.direction!r} is not input or output")
    if pin.direction == "output" and pin.function is None:
        raise BuildError(f"{where}: output has no function")
    if pin.direction == "input" and pin.function is not None:
        raise BuildError(f"{where}: input has a function {pin.function!r}")
    if pin.function is not None:
        require_names(where, "function", pin.function, pins | states)
    for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                      "max_transition"):
        value = getattr(pin, attribute)
        if value is not None:
            require_non_negative(where, attribute, value)
    for arc in pin.timing:
        check_timing(where, arc, pins)
    for arc in pin.power:
        check_power(where, arc, pins)


def check_sequential(cell: Cell, sequential: Sequential, pins: set[str]) -> None:
    where = f"{cell.name} {sequential.kind}"
    if sequential.kind not in SEQUENTIAL_NEEDS:
        raise BuildError(f"{cell.name}: sequential kind {sequential.kind!r} is not ff or latch")
    if len(sequential.states) != 2:
        raise BuildError(f"{where}: states {sequential.states!r} are not two names")
    for state in sequential.states:
        if not isinstance(state, str) or not NAME.fullmatch(state) or state in pins:
            raise BuildError(f"{where}: state {state!r} is not a free name")
    if sequential.states[0] == sequential.states[1]:
        raise BuildError(f"{where}: both states are named {sequential.states[0]}")
    missing = [name for name in SEQUENTIAL_NEEDS[sequential.kind] if name not in sequential.attributes]
    if missing:
        raise BuildError(f"{where}: no {', '.join(missing)}")
    for name, value in sequential.attributes.items():
        if name not in SEQUENTIAL_ATTRIBUTES[sequential.kind]:
            raise BuildError(f"{where}: {name!r} is not an attribute of {sequential.kind}")
        if name.startswith("clear_preset_var"):
            if value not in CLEAR_PRESET_STATES:
                raise BuildError(f"{where}: {name} {value!r} is not one of {', '.join(CLEAR_PRESET_STATES)}")
        else:
            require_names(where, name, value, pins)


def check_cell(cell: Cell) -> None:
    if not isinstance(cell, Cell):
        raise BuildError(f"library entry {cell!r} is not a Cell")
    if not isinstance(cell.name, str) or not NAME.fullmatch(cell.name):
        raise BuildError(f"cell name {cell.name!r} is not a name")
    require_non_negative(cell.name, "area", cell.area)
    if cell.area == 0:
        raise BuildError(f"{cell.name}: area is zero")
    require_finite(cell.name, "cell_leakage_power", cell.cell_leakage_power)
    for flag, value in cell.flags.items():
        if flag not in FLAGS:
            raise BuildError(f"{cell.name}: unknown flag {flag!r}")
        if not isinstance(value, bool):
            raise BuildError(f"{cell.name}: flag {flag} is {value!r}, not true or false")

    for entries, kind in ((cell.pins, Pin), (cell.leakage, Leakage)):
        for entry in entries:
            if not isinstance(entry, kind):
                raise BuildError(f"{cell.name}: {entry!r} is not a {kind.__name__}")
    names = [pin.name for pin in cell.pins]
    for name in names:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise BuildError(f"{cell.name}: pin name {name!r} is not a name")
        if names.count(name) > 1:
            raise BuildError(f"{cell.name}: pin {name} appears twice")
    pins = set(names)
    states = set(cell.sequential.states) if cell.sequential else set()
    if cell.sequential is not None:
        check_sequential(cell, cell.sequential, pins)

    for state in cell.leakage:
        require_finite(cell.name, "leakage_power value", state.value)
        if state.when is not None:
            require_names(f"{cell.name} leakage_power", "when", state.when, pins)
    for pin in cell.pins:
        check_pin(cell, pin, pins, states)


def check_library(library: Library) -> None:
    corner = library.corner
    for what in ("vdd", "temp"):
        require_finite(f"corner {corner.name}", what, getattr(corner, what))
    if not NAME.fullmatch(library.name):
        raise BuildError(f"library name {library.name!r} is not a name")
    names = []
    for cell in library.cells:
        check_cell(cell)
        if cell.name in names:
            raise BuildError(f"{cell.name}: cell appears twice in {library.name}")
        names.append(cell.name)


# TEMPLATES
def ordered_pins(cell: Cell) -> list[Pin]:
    return [pin for pin in cell.pins if pin.direction == "input"] + \
           [pin for pin in cell.pins if pin.direction == "output"]


def used_tables(library: Library):
    for cell in library.cells:
        for pin in ordered_pins(cell):
            for timing_arc in pin.timing:
                yield from sorted_tables(timing_arc.tables, DELAY_TABLES + CONSTRAINT_TABLES)
            for power_arc in pin.power:
                yield from sorted_tables(power_arc.tables, POWER_TABLES)


def sorted_tables(tables: dict[str, Table], order: tuple[str, ...]):
    for name in order:
        if name in tables:
            yield name, tables[name]


def templates(library: Library) -> dict[str, tuple[str, Table]]:
    """Template name to its kind and the first table that uses it, which gives its indices."""
    found: dict[str, tuple[str, Table]] = {}
    for name, table in used_tables(library):
        kind = table_kind(name)
        found.setdefault(template_name(kind, table), (kind, table))
    return found


# WRITING
class Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append(INDENT * self.depth + text)

    def attribute(self, name: str, value) -> None:
        self.line(f"{name} : {value};")

    def quoted(self, name: str, value: str) -> None:
        self.line(f'{name} : "{value}";')

    def open(self, text: str) -> None:
        self.line(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def table(self, name: str, template: str, table: Table) -> None:
        self.open(f"{name} ({template})")
        self.line(f'index_1 ("{numbers(table.index_1)}");')
        if table.index_2 is None:
            rows = [[row[0] for row in table.values]]
        else:
            self.line(f'index_2 ("{numbers(table.index_2)}");')
            rows = table.values
        self.line("values ( \\")
        for row_number, row in enumerate(rows):
            ending = ", \\" if row_number < len(rows) - 1 else " \\"
            self.line(f'{INDENT}"{numbers(row)}"{ending}')
        self.line(");")
        self.close()

    def header(self, library: Library) -> None:
        corner = library.corner
        self.attribute("delay_model", "table_lookup")
        self.line("capacitive_load_unit (1,pf);")
        self.quoted("current_unit", "1uA")
        self.quoted("leakage_power_unit", "1pW")
        self.quoted("pulling_resistance_unit", "1kohm")
        self.quoted("time_unit", "1ns")
        self.quoted("voltage_unit", "1V")
        self.attribute("default_max_transition", number(SLEWS_NS[-1]))
        for edge in ("fall", "rise"):
            self.attribute(f"input_threshold_pct_{edge}", number(DELAY_PCT))
        self.attribute("nom_process", 1)
        self.attribute("nom_temperature", number(corner.temp))
        self.attribute("nom_voltage", number(corner.vdd))
        for edge in ("fall", "rise"):
            self.attribute(f"output_threshold_pct_{edge}", number(DELAY_PCT))
        self.attribute("slew_derate_from_library", 1)
        for edge in ("fall", "rise"):
            self.attribute(f"slew_lower_threshold_pct_{edge}", number(SLEW_LOWER_PCT))
        for edge in ("fall", "rise"):
            self.attribute(f"slew_upper_threshold_pct_{edge}", number(SLEW_UPPER_PCT))

        self.open(f"operating_conditions ({library.name})")
        self.attribute("process", 1)
        self.attribute("temperature", number(corner.temp))
        self.attribute("voltage", number(corner.vdd))
        self.close()
        self.attribute("default_operating_conditions", library.name)

    def templates(self, found: dict[str, tuple[str, Table]]) -> None:
        for name, (kind, table) in found.items():
            group = "power_lut_template" if kind == "power" else "lu_table_template"
            self.open(f"{group} ({name})")
            self.attribute("variable_1", VARIABLES[kind][0])
            if table.index_2 is not None:
                self.attribute("variable_2", VARIABLES[kind][1])
            self.line(f'index_1 ("{numbers(table.index_1)}");')
            if table.index_2 is not None:
                self.line(f'index_2 ("{numbers(table.index_2)}");')
            self.close()

    def cell(self, cell: Cell) -> None:
        self.open(f"cell ({cell.name})")
        self.attribute("area", number(cell.area))
        self.attribute("cell_leakage_power", number(cell.cell_leakage_power))
        for flag in FLAGS:
            if flag in cell.flags:
                self.attribute(flag, "true" if cell.flags[flag] else "false")
        for state in cell.leakage:
            self.leakage(state)
        for pin in ordered_pins(cell):
            self.pin(pin)
        if cell.sequential is not None:
            self.sequential(cell.sequential)
        self.close()

    def leakage(self, state: Leakage) -> None:
        self.open("leakage_power ()")
        self.attribute("value", number(state.value))
        if state.when is not None:
            self.quoted("when", state.when)
        self.close()

    def pin(self, pin: Pin) -> None:
        self.open(f"pin ({pin.name})")
        if pin.clock:
            self.attribute("clock", "true")
        self.quoted("direction", pin.direction)
        if pin.function is not None:
            self.quoted("function", pin.function)
        for attribute in ("max_transition", "capacitance", "rise_capacitance", "fall_capacitance",
                          "max_capacitance"):
            value = getattr(pin, attribute)
            if value is not None:
                self.attribute(attribute, number(value))
        for timing_arc in pin.timing:
            self.timing(timing_arc)
        for power_arc in pin.power:
            self.power(power_arc)
        self.close()

    def timing(self, arc: TimingArc) -> None:
        self.open("timing ()")
        self.quoted("related_pin", arc.related_pin)
        if arc.timing_sense is not None:
            self.attribute("timing_sense", arc.timing_sense)
        self.attribute("timing_type", arc.timing_type)
        if arc.when is not None:
            self.quoted("when", arc.when)
        for name, table in sorted_tables(arc.tables, DELAY_TABLES + CONSTRAINT_TABLES):
            self.table(name, template_name(table_kind(name), table), table)
        self.close()

    def power(self, arc: PowerArc) -> None:
        self.open("internal_power ()")
        if arc.related_pin is not None:
            self.quoted("related_pin", arc.related_pin)
        if arc.when is not None:
            self.quoted("when", arc.when)
        for name, table in sorted_tables(arc.tables, POWER_TABLES):
            self.table(name, template_name("power", table), table)
        self.close()

    def sequential(self, sequential: Sequential) -> None:
        self.open(f"{sequential.kind} ({sequential.states[0]},{sequential.states[1]})")
        for name, value in sequential.attributes.items():
            self.quoted(name, value)
        self.close()


def write(library: Library) -> str:
    check_library(library)

    writer = Writer()
    writer.line(f"/* Generated by {GENERATOR} */")
    writer.open(f"library ({library.name})")
    writer.header(library)
    writer.templates(templates(library))
    for cell in library.cells:
        writer.cell(cell)
    writer.close()
    return "\n".join(writer.lines) + "\n"
