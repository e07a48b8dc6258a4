import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


class GateError(Exception):
    pass


def _tokens(text):
    found, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise GateError(f"can't read the function {text!r} at {text[at:]!r}")
        found.append(match[1] or match[2])
        at = match.end()
    return found


def _parse(tokens, at, names):
    """(tree, next position) of an expression: | binds loosest, then ^, then &, then !."""
    def operand(at):
        if at >= len(tokens):
            raise GateError("a function ends where an operand is needed")
        token = tokens[at]
        if token == "!":
            tree, at = operand(at + 1)
            return ("!", tree), at
        if token == "(":
            tree, at = level(at + 1, 0)
            if tokens[at:at + 1] != [")"]:
                raise GateError("a function has an unclosed '('")
            return tree, at + 1
        if token not in names:
            raise GateError(f"a function names {token!r}, which is not an input")
        return token, at + 1

    operators = ("|", "^", "&")

    def level(at, depth):
        if depth == len(operators):
            return operand(at)
        tree, at = level(at, depth + 1)
        while tokens[at:at + 1] == [operators[depth]]:
            right, at = level(at + 1, depth + 1)
            tree = (operators[depth], tree, right)
        return tree, at

    return level(at, 0)


def _evaluate(tree, levels):
    if isinstance(tree, str):
        return levels[tree]
    if tree[0] == "!":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


@dataclasses.dataclass(frozen=True)
class Gate:
    """A combinational cell: each output's function of the inputs, written as Liberty writes it (! & ^ | and
    parentheses)."""

    name: str
    inputs: tuple
    functions: tuple

    def __post_init__(self):
        if not self.inputs or not self.functions:
            raise GateError(f"{self.name} needs inputs and outputs")
        names = [*self.inputs, *self.outputs]
        if len(set(names)) != len(names):
            raise GateError(f"{self.name} names a pin twice in {names}")
        trees = {}
        for output, text in self.functions:
            tokens = _tokens(text)
            tree, at = _parse(tokens, 0, set(self.inputs))
            if at != len(tokens):
                raise GateError(f"the function {text!r} of {self.name}.{output} goes on after {' '.join(tokens[:at])}")
            trees[output] = tree
        object.__setattr__(self, "_trees", trees)

    @property
    def outputs(self):
        return tuple(output for output, _ in self.functions)

    def function(self, output):
        return dict(self.functions)[output]

    def value(self, output, levels):
        missing = [pin for pin in self.inputs if pin not in levels]
        if missing:
            raise GateError(f"{self.name} needs a level on {' '.join(missing)}")
        return _evaluate(self._trees[output], levels)

    def states(self):
        """Every input vector, as {pin: level}, in binary order with the first input least significant."""
        return [dict(zip(self.inputs, reversed(bits))) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def sides(self, pin):
        """Every state of the inputs other than pin, as {input: level}, in binary order with the first least
        significant."""
        others = [name for name in self.inputs if name != pin]
        return [{name: (index >> at) & 1 for at, name in enumerate(others)} for index in range(2 ** len(others))]

    def moves(self, pin, side):
        """{output: its level with pin high} of the outputs that pin moves in the side state."""
        return {output: high for output in self.outputs
                if (high := self.value(output, {**side, pin: 1})) != self.value(output, {**side, pin: 0})}

    def sensitised(self, pin, output):
        """[(side levels, sense)] of every state of the other inputs in which the output follows pin: sense is 1 where
        it follows it and 0 where it takes its complement."""
        return [(side, moved[output]) for side in self.sides(pin) if output in (moved := self.moves(pin, side))]

    def arcs(self):
        """[(input, output)] of every pair in which some state lets the input move the output."""
        return [(pin, output) for output in self.outputs for pin in self.inputs if self.sensitised(pin, output)]


def _decoder(name):
    literals = {0: "!A1&!A0", 1: "!A1&A0", 2: "A1&!A0", 3: "A1&A0"}
    functions = tuple((f"RWL{word}", f"EN&{literal}") for word, literal in literals.items())
    functions += tuple((f"RWL{word}_N", f"!(EN&{literal})") for word, literal in literals.items())
    return Gate(name, ("A0", "A1", "EN"), functions)


GATES = {gate.name: gate for gate in [
    Gate("erbank__wwldrv_2", ("SEL", "WE"), (("WWL", "SEL&WE"), ("WWL_N", "!(SEL&WE)"))),
    Gate("erbank__wwldrv_4", ("SEL", "WE"), (("WWL", "SEL&WE"), ("WWL_N", "!(SEL&WE)"))),
    _decoder("erbank__rdsel4_1"),
]}


def gate_named(name):
    if name not in GATES:
        raise GateError(f"no gate {name}; the gates are {', '.join(GATES)}")
    return GATES[name]
