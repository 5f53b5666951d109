import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cases.liberty.cells import TYPICAL, flop, inverter, library, tap
from emberkeep import BuildError
from emberkeep.characterise import liberty
from emberkeep.characterise.function import Function
from emberkeep.characterise.model import Cell, Library, Pin, Table

TOOL_TIMEOUT_S = 30


def written(tmp_path: Path, cells=None) -> Path:
    path = tmp_path / "ember_keep_tt_1p20V_25C.lib"
    path.write_text(liberty.write(library() if cells is None else Library(TYPICAL, cells)))
    return path


def parsed(path: Path):
    return parse_liberty(path.read_text())


def array(group, key: str) -> list[list[float]]:
    return group.get_array(key).tolist()


def sta_output(path: Path, tmp_path: Path) -> subprocess.CompletedProcess:
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)


def sta_complaints(result: subprocess.CompletedProcess) -> list[str]:
    return [line for line in (result.stdout + result.stderr).splitlines()
            if re.search(r"warning|error", line, re.IGNORECASE)]


# ROUND TRIP
def check_table(group, table: Table) -> None:
    assert array(group, "index_1") == [list(table.index_1)]
    if table.index_2 is None:
        assert "index_2" not in group
        assert array(group, "values") == [[row[0] for row in table.values]]
    else:
        assert array(group, "index_2") == [list(table.index_2)]
        assert array(group, "values") == [list(row) for row in table.values]


def test_every_value_round_trips(tmp_path):
    model = library()
    text = parsed(written(tmp_path))
    assert text.args == ["ember_keep_tt_1p20V_25C"]
    assert [group.args[0] for group in text.get_groups("cell")] == [cell.name for cell in model.cells]

    for cell in model.cells:
        group = text.get_group("cell", cell.name)
        assert group["area"] == cell.area
        assert group["cell_leakage_power"] == cell.cell_leakage_power
        for flag, value in cell.flags.items():
            assert group[flag] == ("true" if value else "false")
        states = group.get_groups("leakage_power")
        assert [(state["value"], state["when"]) for state in states] == \
               [(state.value, state.when) for state in cell.leakage]
        assert len(group.get_groups("pin")) == len(cell.pins)

        for pin in cell.pins:
            pin_group = group.get_group("pin", pin.name)
            assert pin_group["direction"] == pin.direction
            assert pin_group.get("function") == pin.function
            assert pin_group.get("clock") == ("true" if pin.clock else None)
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                              "max_transition"):
                assert pin_group.get(attribute) == getattr(pin, attribute)

            timing_groups = pin_group.get_groups("timing")
            assert len(timing_groups) == len(pin.timing)
            for arc, timing_group in zip(pin.timing, timing_groups):
                assert timing_group["related_pin"] == arc.related_pin
                assert timing_group["timing_type"] == arc.timing_type
                assert timing_group.get("timing_sense") == arc.timing_sense
                assert timing_group.get("when") == arc.when
                assert {table.group_name for table in timing_group.groups} == set(arc.tables)
                for name, table in arc.tables.items():
                    check_table(timing_group.get_group(name), table)

            power_groups = pin_group.get_groups("internal_power")
            assert len(power_groups) == len(pin.power)
            for arc, power_group in zip(pin.power, power_groups):
                assert power_group.get("related_pin") == arc.related_pin
                assert power_group.get("when") == arc.when
                assert {table.group_name for table in power_group.groups} == set(arc.tables)
                for name, table in arc.tables.items():
                    check_table(power_group.get_group(name), table)

        if cell.sequential:
            state_group = group.get_group(cell.sequential.kind)
            assert tuple(state_group.args) == cell.sequential.states
            for name, value in cell.sequential.attributes.items():
                assert state_group[name] == value


def test_header_follows_the_corner(tmp_path):
    text = parsed(written(tmp_path))
    assert text["nom_process"] == 1
    assert text["nom_voltage"] == 1.2
    assert text["nom_temperature"] == 25
    assert text["time_unit"] == "1ns"
    assert text["leakage_power_unit"] == "1pW"
    assert text["default_max_transition"] == 2.5074
    assert text["default_operating_conditions"] == "ember_keep_tt_1p20V_25C"
    conditions = text.get_group("operating_conditions", "ember_keep_tt_1p20V_25C")
    assert (conditions["process"], conditions["temperature"], conditions["voltage"]) == (1, 25, 1.2)
    for edge in ("rise", "fall"):
        assert text[f"input_threshold_pct_{edge}"] == 50
        assert text[f"slew_lower_threshold_pct_{edge}"] == 20
        assert text[f"slew_upper_threshold_pct_{edge}"] == 80
    assert not text.get_groups("wire_load")


def test_templates_are_the_ones_used(tmp_path):
    text = parsed(written(tmp_path))
    names = [group.args[0] for group in text.get_groups("lu_table_template")]
    names += [group.args[0] for group in text.get_groups("power_lut_template")]
    assert sorted(names) == ["constraint_3x3", "delay_7x7", "power_7", "power_7x7"]

    alone = parsed(written(tmp_path, [tap()]))
    assert not alone.get_groups("lu_table_template") and not alone.get_groups("power_lut_template")


def test_layout_of_file(tmp_path):
    text = written(tmp_path).read_text()
    assert text.splitlines()[0] == "/* Generated by src/emberkeep/characterise/liberty.py */"
    assert text == liberty.write(library())
    assert re.search(r'values \( \\\n( +"[^"\n]+", \\\n){6} +"[^"\n]+" \\\n +\);', text)
    tap_cell = re.search(r"cell \(ek_tap_1\) \{\n(.*?)\n  \}", text, re.DOTALL).group(1)
    assert tap_cell.split("\n") == ["    area : 2.8224;", "    cell_leakage_power : 0;",
                                    "    dont_touch : true;", "    dont_use : true;"]


def test_six_significant_digits(tmp_path):
    cell = inverter()
    cell.area = 14.11234567
    cell.pins[0].capacitance = -0.0
    text = liberty.write(Library(TYPICAL, [cell]))
    assert "area : 14.1123;" in text
    assert "    capacitance : 0;" in text


# TOOLS
@pytest.mark.tools
def test_opensta_reads_without_complaint(tmp_path):
    result = sta_output(written(tmp_path), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sta_complaints(result) == []


@pytest.mark.tools
def test_opensta_complaint_is_seen(tmp_path):
    # A table naming a template that does not exist, to show the scan above can fail.
    path = written(tmp_path)
    path.write_text(path.read_text().replace("cell_rise (delay_7x7)", "cell_rise (delay_9x9)", 1))
    assert sta_complaints(sta_output(path, tmp_path))


@pytest.mark.tools
def test_yosys_reads(tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    path = written(tmp_path)
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.tools
def test_tools_read_every_operator(tmp_path):
    cells = []
    for number, text in enumerate(["X = CLK & (A ^ B)", "Y = !A & B | C", "Y = A ^ B & C", "HI = 1",
                                   "Y = !(A | B) & 1"]):
        function = Function.parse(text)
        pins = [Pin(name, "input", capacitance=0.001) for name in function.inputs]
        cells.append(Cell(f"ek_case_{number}", 1.0, pins + [Pin(function.output, "output",
                                                                 function=function.liberty())]))
    path = written(tmp_path, cells)
    result = sta_output(path, tmp_path)
    assert result.returncode == 0 and sta_complaints(result) == [], result.stdout + result.stderr
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty {path}"],
                            capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr


# REFUSALS
def short_row(cells):
    table = cells[0].pins[1].timing[0].tables["cell_rise"]
    table.values = (*table.values[:3], table.values[3][:-1], *table.values[4:])


def missing_row(cells):
    table = cells[0].pins[1].timing[0].tables["cell_fall"]
    table.values = table.values[:-1]


def one_axis_rows(cells):
    table = cells[2].pins[0].power[0].tables["rise_power"]
    table.values = (tuple(row[0] for row in table.values),)


def set_value(path: str, value: float):
    def change(cells):
        arc = {"delay": cells[0].pins[1].timing[0], "constraint": cells[2].pins[1].timing[0],
               "power": cells[0].pins[1].power[0]}[path.split(".")[0]]
        table = arc.tables[path.split(".")[1]]
        rows = [list(row) for row in table.values]
        rows[2][-1] = value
        table.values = tuple(tuple(row) for row in rows)
    return change


def set_index(cells):
    table = cells[0].pins[1].timing[0].tables["cell_rise"]
    table.index_2 = (-0.001, *table.index_2[1:])


def set_attribute(cell: int, pin: int, name: str, value):
    def change(cells):
        setattr(cells[cell].pins[pin], name, value)
    return change


def stranger(cells):
    cells[0].pins[1].timing[0].related_pin = "B"


def stranger_power(cells):
    cells[0].pins[1].power[0].related_pin = "Z"


def stranger_when(cells):
    cells[0].leakage[0].when = "A&!B"


def garbled_when(cells):
    cells[2].pins[1].power[0].when = "CLK &"


def unknown_table(cells):
    arc = cells[0].pins[1].timing[0]
    arc.tables["cell_rize"] = arc.tables.pop("cell_rise")


def nan_area(cells):
    cells[1].area = math.nan


def twice(cells):
    cells.append(tap())


def no_clock(cells):
    del cells[2].sequential.attributes["clocked_on"]


REFUSALS = {
    "short row": (short_row, "row 3"),
    "missing row": (missing_row, "row count 6 differs from the 7 points"),
    "one-axis rows": (one_axis_rows, "row count 1 differs from the 7 points"),
    "nan value": (set_value("delay.cell_rise", math.nan), "nan"),
    "infinite power": (set_value("power.rise_power", math.inf), "inf"),
    "infinite constraint": (set_value("constraint.rise_constraint", -math.inf), "inf"),
    "negative delay": (set_value("delay.cell_fall", -0.002), "cell_fall value -0.002 is negative"),
    "negative slew": (set_value("delay.rise_transition", -0.01), "rise_transition value -0.01 is negative"),
    "negative load": (set_index, "index_2 -0.001 is negative"),
    "negative capacitance": (set_attribute(0, 0, "capacitance", -0.005), "capacitance -0.005"),
    "negative max_capacitance": (set_attribute(0, 1, "max_capacitance", -0.3), "max_capacitance -0.3"),
    "nan rise_capacitance": (set_attribute(2, 0, "rise_capacitance", math.nan), "rise_capacitance is nan"),
    "related pin": (stranger, "'B', which is not a pin"),
    "power related pin": (stranger_power, "'Z', which is not a pin"),
    "no function": (set_attribute(0, 1, "function", None), "pin Y: output has no function"),
    "function of stranger": (set_attribute(0, 1, "function", "!B"), "names B"),
    "input with function": (set_attribute(0, 0, "function", "Y"), "input has a function"),
    "direction": (set_attribute(0, 0, "direction", "inout"), "direction 'inout'"),
    "when of stranger": (stranger_when, "names B"),
    "garbled when": (garbled_when, "ends early"),
    "unknown table": (unknown_table, "'cell_rize' is not a timing table"),
    "nan area": (nan_area, "area is nan"),
    "cell twice": (twice, "appears twice"),
    "ff without clock": (no_clock, "no clocked_on"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refused(case):
    change, message = REFUSALS[case]
    cells = [inverter(), tap(), flop()]
    change(cells)
    with pytest.raises(BuildError, match=re.escape(message)) as caught:
        liberty.write(Library(TYPICAL, cells))
    assert re.match(r"ek_(inv_2|tap_1|dff_case)\b", str(caught.value))

