import math

from .. import BuildError
from .function import NAME, Function, expression
from .model import Cell, Table

GENERATOR = "src/emberkeep/characterise/verilog.py"


def middle(table: Table, where: str = "table") -> float:
    """The value at the middle point of both axes, index len // 2."""
    if not isinstance(table, Table) or table.index_2 is None:
        raise BuildError(f"{where}: needs a table with both axes")
    row, column = len(table.index_1) // 2, len(table.index_2) // 2
    try:
        value = table.values[row][column]
    except (IndexError, TypeError):
        raise BuildError(f"{where}: values do not reach the middle point ({row}, {column})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BuildError(f"{where}: middle value {value!r} is not a finite number")
    return float(value)


# Delay tables that each timing type gives a specify path
PATH_TABLES = {"combinational": ("cell_rise", "cell_fall"), "combinational_rise": ("cell_rise",),
               "combinational_fall": ("cell_fall",)}


def delay(cell: Cell, output: str, arc, name: str) -> str:
    where = f"{cell.name} {arc.related_pin} to {output} {name}"
    if name not in arc.tables:
        raise BuildError(f"{where}: the {arc.timing_type} arc has no {name} table")
    value = middle(arc.tables[name], where)
    if value < 0:
        raise BuildError(f"{where}: delay {value} is negative")
    return f"{value:.4f}"


def check_ports(cell: Cell, function: Function | None) -> None:
    names = [pin.name for pin in cell.pins]
    for pin in cell.pins:
        if not NAME.fullmatch(pin.name) or names.count(pin.name) > 1:
            raise BuildError(f"{cell.name}: pin name {pin.name!r} is not a name or appears twice")
        if pin.direction not in ("input", "output"):
            raise BuildError(f"{cell.name}: pin {pin.name} has direction {pin.direction!r}")

    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    if function is None:
        if outputs:
            raise BuildError(f"{cell.name}: output {', '.join(outputs)} has no function")
        return
    if outputs != [function.output]:
        raise BuildError(f"{cell.name}: function {function.text!r} drives {function.output}, "
                         f"but the cell's outputs are {', '.join(outputs) or 'none'}")
    unknown = [name for name in function.inputs if name not in inputs]
    if unknown:
        raise BuildError(f"{cell.name}: function {function.text!r} reads {', '.join(unknown)}, "
                         "not an input of the cell")


def paths(cell: Cell) -> list[str]:
    """One path per output, related pin and condition, with one delay where its arcs give one edge."""
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    found: dict[tuple[str, str, str | None], dict[str, str]] = {}
    for pin in cell.pins:
        for arc in pin.timing:
            if arc.timing_type not in PATH_TABLES:
                continue
            if pin.direction != "output" or arc.related_pin not in inputs:
                raise BuildError(f"{cell.name}: {arc.timing_type} arc {arc.related_pin} to {pin.name} "
                                 "does not run from an input to an output")
            delays = found.setdefault((pin.name, arc.related_pin, arc.when), {})
            for name in PATH_TABLES[arc.timing_type]:
                delays[name] = delay(cell, pin.name, arc, name)
    lines = []
    for (output, related, when), delays in found.items():
        values = ", ".join(delays[name] for name in ("cell_rise", "cell_fall") if name in delays)
        path = f"({related} => {output}) = ({values});"
        if when is not None:
            condition = expression(when, f"{cell.name} {related} to {output} when")
            unknown = [name for name in condition.names() if name not in inputs]
            if unknown:
                raise BuildError(f"{cell.name}: when {when!r} reads {', '.join(unknown)}, not an input of the cell")
            path = f"if ({condition.verilog()}) {path}"
        lines.append(path)
    # Where every path of a pin pair has a condition, the states left out take
    # the slowest of them, so that no state of the inputs runs with no delay.
    pairs = {(output, related) for output, related, _ in found}
    for output, related in sorted(pairs, key=lambda pair: [key[:2] for key in found].index(pair)):
        conditioned = [delays for (o, r, when), delays in found.items() if (o, r) == (output, related)]
        if any(when is None for (o, r, when) in found if (o, r) == (output, related)):
            continue
        values = [max((delays[name] for delays in conditioned if name in delays), key=float)
                  for name in ("cell_rise", "cell_fall") if any(name in delays for delays in conditioned)]
        lines.append(f"ifnone ({related} => {output}) = ({', '.join(values)});")
    return lines


def write(cell: Cell, function: Function | None, tables_from: str) -> str:
    if not isinstance(cell.name, str) or not NAME.fullmatch(cell.name):
        raise BuildError(f"cell name {cell.name!r} is not a name")
    if cell.sequential is not None:
        raise BuildError(f"{cell.name}: Verilog for sequential cells is not written yet")
    if not isinstance(tables_from, str) or not tables_from.strip() or "\n" in tables_from:
        raise BuildError(f"{cell.name}: Liberty source {tables_from!r} is not a file name")
    check_ports(cell, function)
    specify = paths(cell)

    ports = ", ".join(pin.name for pin in cell.pins)
    lines = [
        f"// Generated by {GENERATOR} with delays from {tables_from}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({ports});",
    ]
    for direction in ("input", "output"):
        for pin in cell.pins:
            if pin.direction == direction:
                lines.append(f"  {direction} {pin.name};")
    if function is not None:
        lines += ["", f"  assign {function.output} = {function.verilog()};"]

    lines += ["", "  specify"]
    lines += [f"    {path}" for path in specify]
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
