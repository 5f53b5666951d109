import itertools
import re

import pytest

from emberkeep import BuildError
from emberkeep.characterise.function import Function, expression

CATALOGUE = [
    "Y = !A",
    "X = A",
    "HI = 1",
    "LO = 0",
    "X = CLK & (A | B | C | D)",
    "X = CLK & (A | B)",
    "X = CLK & (A ^ B)",
    "X = CLK & (A | B | C | D | E | F | G | H)",
]
MIXED = ["Y = !A & B | C", "Y = A | B & C", "Y = A ^ B & C", "Y = A & B ^ C | !(D ^ A)", "Y = !!A",
         "Y = !(A | B) & 1", "Y=A&B&C^D^E|F"]


def vectors(names):
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def verilog_value(text: str, values: dict[str, bool]) -> bool:
    # Verilog's ~ on a one-bit value is Python's 1 - x, and 1'b0 / 1'b1 are plain ints.
    python = text.replace("1'b0", "0").replace("1'b1", "1")
    python = re.sub(r"~", "1 - ", python)
    python = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda found: str(int(values[found.group()])), python)
    return bool(eval(python))


# PRECEDENCE
@pytest.mark.parametrize("text, reference", [
    ("Y = !A & B | C", lambda A, B, C: ((not A) and B) or C),
    ("Y = A | B & C", lambda A, B, C: A or (B and C)),
    ("Y = A ^ B & C", lambda A, B, C: A != (B and C)),
    ("Y = A | B ^ C", lambda A, B, C: A or (B != C)),
    ("Y = !(A | B) & C", lambda A, B, C: (not (A or B)) and C),
])
def test_precedence(text, reference):
    function = Function.parse(text)
    assert function.inputs == ("A", "B", "C")
    for values in vectors(function.inputs):
        assert function.evaluate(values) == reference(**values), values


def test_precedence_shows_in_the_written_forms():
    assert Function.parse("Y = !A & B | C").liberty() == "(!A&B)|C"
    assert Function.parse("Y = A | B & C").liberty() == "A|(B&C)"
    assert Function.parse("Y = A ^ B & C").verilog() == "A ^ (B & C)"


def test_catalogue_forms():
    inverter = Function.parse("Y = !A")
    assert (inverter.output, inverter.inputs, inverter.liberty(), inverter.verilog()) == ("Y", ("A",), "!A", "~A")
    domino = Function.parse("X = CLK & (A | B | C | D)")
    assert domino.output == "X"
    assert domino.inputs == ("CLK", "A", "B", "C", "D")
    assert domino.liberty() == "CLK&(A|B|C|D)"
    assert domino.verilog() == "CLK & (A | B | C | D)"
    assert Function.parse("X = CLK & (A ^ B)").liberty() == "CLK&(A^B)"
    assert Function.parse("Y = !(A & B)").liberty() == "!(A&B)"
    assert Function.parse("HI = 1").verilog() == "1'b1"
    assert Function.parse("HI = 1").inputs == ()


def test_inputs_in_order_of_first_appearance():
    assert Function.parse("Q = B & (A | B) & !C | A").inputs == ("B", "A", "C")


def test_or4_against_python():
    function = Function.parse("X = CLK & (A | B | C | D)")
    for values in vectors(function.inputs):
        expected = values["CLK"] and (values["A"] or values["B"] or values["C"] or values["D"])
        assert function.evaluate(values) == expected, values


@pytest.mark.parametrize("text", CATALOGUE + MIXED)
def test_round_trip(text):
    function = Function.parse(text)
    again = Function.parse(f"{function.output} = {function.liberty()}")
    assert again.inputs == function.inputs
    assert again.liberty() == function.liberty()
    for values in vectors(function.inputs):
        assert again.evaluate(values) == function.evaluate(values), values
        assert verilog_value(function.verilog(), values) == function.evaluate(values), values


def test_bare_expression():
    when = expression("A&!Y")
    assert when.names() == ("A", "Y")
    assert when.evaluate({"A": True, "Y": False})
    assert when.verilog() == "A & ~Y"


# REFUSALS
def test_missing_input_raises():
    function = Function.parse("X = CLK & (A ^ B)")
    with pytest.raises(BuildError, match="no value for input B"):
        function.evaluate({"CLK": True, "A": False})


@pytest.mark.parametrize("text, cause", [
    ("Y = A &", "ends early"),
    ("Y = (A | B", "'(' without ')'"),
    ("Y = A | B)", "')' without '('"),
    ("Y = ((A)", "'(' without ')'"),
    ("Y = ()", "unexpected ')'"),
    ("Y !A", "exactly one '='"),
    ("Y = A = B", "exactly one '='"),
    ("", "empty"),
    ("   ", "empty"),
    ("Y = ", "nothing after '='"),
    ("= A", "not a name"),
    ("Y Z = A", "not a name"),
    ("Y = A + B", "unknown character '+'"),
    ("Y = A $ B", "unknown character '$'"),
    ("Y = 2", "unknown character '2'"),
    ("X = CLK & (A | ... | P)", "unknown character '.'"),
    ("Y = A B", "unexpected 'B'"),
    ("Y = !", "ends early"),
    ("Y = Y & A", "feeds back"),
    ("latch, transparent while GATE is high", "exactly one '='"),
])
def test_bad_text_raises(text, cause):
    with pytest.raises(BuildError, match=re.escape(cause)) as caught:
        Function.parse(text, cell="ek_case")
    assert str(caught.value).startswith("ek_case: ")
    assert repr(text) in str(caught.value)


def test_none_is_refused():
    with pytest.raises(BuildError, match="no logic"):
        Function.parse("none", cell="ek_tap_1")
