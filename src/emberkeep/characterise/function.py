import re
from dataclasses import dataclass

from .. import BuildError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!&^|()]))")

# Binding strength of the binary operators; ! binds tighter than all of them.
BINDING = {"|": 1, "^": 2, "&": 3}

# WRITTEN FORMS
LIBERTY = {"!": "!", "&": "&", "^": "^", "|": "|", False: "0", True: "1"}
VERILOG = {"!": "~", "&": " & ", "^": " ^ ", "|": " | ", False: "1'b0", True: "1'b1"}


@dataclass(frozen=True)
class Expression:
    """One node: a name, a constant 0 or 1, a negation, or an operator over two or more operands."""

    operator: str                     # name, constant, !, &, ^, |
    operands: tuple["Expression", ...] = ()
    name: str = ""
    value: bool = False

    def names(self) -> tuple[str, ...]:
        if self.operator == "name":
            return (self.name,)
        found: list[str] = []
        for operand in self.operands:
            found += [name for name in operand.names() if name not in found]
        return tuple(found)

    def evaluate(self, values: dict[str, bool]) -> bool:
        match self.operator:
            case "name":
                return bool(values[self.name])
            case "constant":
                return self.value
            case "!":
                return not self.operands[0].evaluate(values)
            case "&":
                return all(operand.evaluate(values) for operand in self.operands)
            case "|":
                return any(operand.evaluate(values) for operand in self.operands)
        result = False
        for operand in self.operands:
            result ^= operand.evaluate(values)
        return result

    def liberty(self) -> str:
        return self.render(LIBERTY)

    def verilog(self) -> str:
        return self.render(VERILOG)

    def render(self, symbols: dict) -> str:
        # Mixed operators are always parenthesised, because Liberty puts ^ above &
        # while Verilog puts & above ^.
        match self.operator:
            case "name":
                return self.name
            case "constant":
                return symbols[self.value]
            case "!":
                inner = self.operands[0]
                text = inner.render(symbols)
                return symbols["!"] + (text if inner.operator in ("name", "constant") else f"({text})")
        parts = []
        for operand in self.operands:
            text = operand.render(symbols)
            parts.append(f"({text})" if operand.operator in BINDING else text)
        return symbols[self.operator].join(parts)


class Parser:
    def __init__(self, text: str, where: str, shown: str | None = None):
        self.shown = text if shown is None else shown
        self.where = where
        self.tokens = self.tokenize(text)
        self.position = 0

    def fail(self, cause: str) -> BuildError:
        return BuildError(f"{self.where}: {cause} in {self.shown!r}")

    def tokenize(self, text: str) -> list[tuple[str, str]]:
        tokens = []
        index = 0
        while text[index:].strip():
            found = TOKEN.match(text, index)
            if not found:
                character = text[index:].lstrip()[0]
                raise self.fail(f"unknown character {character!r}")
            name, constant, symbol = found.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", constant))
            else:
                tokens.append(("symbol", symbol))
            index = found.end()
        return tokens

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise self.fail("expression ends early")
        self.position += 1
        return token

    def whole(self) -> Expression:
        if not self.tokens:
            raise self.fail("empty expression")
        tree = self.binary(1)
        token = self.peek()
        if token == ("symbol", ")"):
            raise self.fail("')' without '('")
        if token is not None:
            raise self.fail(f"unexpected {token[1]!r}")
        return tree

    def binary(self, level: int) -> Expression:
        if level > max(BINDING.values()):
            return self.unary()
        operator = next(symbol for symbol, binding in BINDING.items() if binding == level)
        operands = [self.binary(level + 1)]
        while self.peek() == ("symbol", operator):
            self.take()
            operands.append(self.binary(level + 1))
        if len(operands) == 1:
            return operands[0]
        return Expression(operator, tuple(operands))

    def unary(self) -> Expression:
        kind, value = self.take()
        if kind == "name":
            return Expression("name", name=value)
        if kind == "constant":
            return Expression("constant", value=value == "1")
        if value == "!":
            return Expression("!", (self.unary(),))
        if value == "(":
            inner = self.binary(1)
            if self.peek() != ("symbol", ")"):
                raise self.fail("'(' without ')'")
            self.take()
            return inner
        raise self.fail(f"unexpected {value!r}")


def expression(text: str, where: str = "expression") -> Expression:
    """Parse a bare expression such as a Liberty when string, "A&!B"."""
    if not isinstance(text, str):
        raise BuildError(f"{where}: expression {text!r} is not text")
    return Parser(text, where).whole()


@dataclass(frozen=True)
class Function:
    text: str
    output: str
    tree: Expression

    @classmethod
    def parse(cls, text: str, cell: str | None = None) -> "Function":
        where = cell or "function"
        if not isinstance(text, str) or not text.strip():
            raise BuildError(f"{where}: empty text {text!r}")
        if text.strip().lower() == "none":
            raise BuildError(f"{where}: {text!r} has no logic (a tap or filler cell); "
                             "check for 'none' before parsing")
        if text.count("=") != 1:
            raise BuildError(f"{where}: {text!r} needs exactly one '=' between output and expression")

        left, right = text.split("=")
        output = left.strip()
        if not NAME.fullmatch(output):
            raise BuildError(f"{where}: output {output!r} in {text!r} is not a name")
        tree = Parser(right, where, text).whole() if right.strip() else None
        if tree is None:
            raise BuildError(f"{where}: nothing after '=' in {text!r}")
        if output in tree.names():
            raise BuildError(f"{where}: output {output} feeds back into itself in {text!r}")
        return cls(text, output, tree)

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.tree.names()

    def evaluate(self, values: dict[str, bool]) -> bool:
        missing = [name for name in self.inputs if name not in values]
        if missing:
            raise BuildError(f"function {self.text!r}: no value for input {', '.join(missing)}")
        return self.tree.evaluate(values)

    def liberty(self) -> str:
        return self.tree.liberty()

    def verilog(self) -> str:
        return self.tree.verilog()
